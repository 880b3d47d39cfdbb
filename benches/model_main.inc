* MODEL BENCH: THE MAIN STAGE ALONE
* Read by python3 -m sutarc.model_bench, which writes the deck around it (see
* model_amplifier.inc). The core's node X is driven from a bench source
* through 10 ohm while the driver stays biased with its input terminated and
* no RF, so X is loaded by the driver's output as in the amplifier and the
* main stage drives the choke and out_match into 50 ohm. Block input is X,
* block output RFOUT. X sits at about 10 ohm at 1.7 GHz (the main gates'
* Miller capacitance), so a 50 ohm source would not reach the swing that
* the driver gives it.
*
* Steps as in the amplifier bench: 50 ns, a small-signal first step, then
* EMF steps of 2 dB that take X from about 0.15 V to past the 0.5 V that
* the driver gives it 4 dB beyond the amplifier's P1dB.
.include benches/board.spice
.include ip/ind_q10.spice
.include ip/in_match.spice
.include ip/choke.spice
.include ip/out_match.spice

.param f0=1.7e9 tstep=50e-9 nstep=8 rx=10
.func vpeak(k) {k < 1 ? 0.05 : 0.3*pow(10, 2*(k - 1)/20)}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 0

RT RFIN 0 50
XIN RFIN IN 0 in_match fa={f0}
BS EMF 0 V = vpeak(floor(time/tstep)) * sin(2*pi*f0*time)
RX EMF X {rx}
XCORE IN IN D IRD IRM RANGE VDD 0 X sutarc_core
XCH VDD D choke fa={f0}
XOUT D RFOUT 0 out_match fa={f0}
RL RFOUT 0 50

.option method=gear reltol=1e-4 interp
.save v(emf) v(x) v(rfout)
.control
set num_threads=1
tran 9.19e-12 400e-9
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vx = v(x)
let vout = v(rfout)
wrdata sweep.txt vemf vx vout
echo "f0 = 1.7e9" > sweep.meta
echo "r0 = 10" >> sweep.meta
echo "step = 50e-9" >> sweep.meta
echo "steps = 8" >> sweep.meta
.endc
