* MODEL BENCH: THE MAIN STAGE ALONE
* Read by python3 -m sutarc.model_bench, which writes the deck around it (see
* model_amplifier.inc). The driver stays biased with its input terminated
* and no RF, and a bench source drives the core's node X through 1 kohm. At
* about 10 ohm of X, that source is a current source beside the driver's
* output, so X keeps the driver's DC level and the main stage sees the
* driver's own output impedance, as in the amplifier. The main stage drives
* the choke and out_match into 50 ohm. Block input is X, block output RFOUT.
*
* Steps of 35 ns: the main stage alone settles within 20 ns of a step. The
* first step is small-signal, the rest take X from about 0.14 V to past the
* 0.5 V that the driver gives it 4 dB beyond the amplifier's P1dB.
.include benches/board.spice
.include ip/ind_q10.spice
.include ip/in_match.spice
.include ip/choke.spice
.include ip/out_match.spice

.param f0=1.7e9 tstep=35e-9 nstep=8 rx=1000
.func vpeak(k) {k < 1 ? 2.5 : 15*pow(10, 2.2*(k - 1)/20)}
* The meta file is written from these parameters, r0 from the feed rx
* (ngspice echoes six significant digits, which hold every value here
* exactly).
.csparam f0={f0}
.csparam rx={rx}
.csparam tstep={tstep}
.csparam nstep={nstep}
.csparam tstop={tstep*nstep}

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
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vx = v(x)
let vout = v(rfout)
wrdata sweep.txt vemf vx vout
echo "f0 = $&f0" > sweep.meta
echo "r0 = $&rx" >> sweep.meta
echo "step = $&tstep" >> sweep.meta
echo "steps = $&nstep" >> sweep.meta
.endc
