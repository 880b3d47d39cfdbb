* MODEL BENCH: THE WHOLE HIGH-RANGE AMPLIFIER
* Read by python3 -m sutarc.model_bench, which writes the deck around it: the
* corner's header, then the core under test as sutarc_core with its node X
* opened as a ninth port. The amplifier is built here from its parts as
* sutarc builds it. The sweep gives the transistors' output P1dB at 1.7 GHz
* (EMF to RFOUT) and the driver's block sweep, taken in place so that the
* driver sees the main stage's own input as its load (driver gate to X).
*
* Steps of 50 ns (85 periods): the last 16 periods are measured, after 2.2
* time constants of the 18 ns gate feeds. The first step, -20 dBm, is the
* small-signal reference. The rest runs from -5 dBm, then in 1 dB steps from
* -3 dBm, just below the high range's P1dB drive at the cold corners (about
* -2 dBm), to +4 dBm, about 4 dB past it at ss_hot.
.include benches/board.spice
.include ip/ind_q10.spice
.include ip/in_match.spice
.include ip/choke.spice
.include ip/out_match.spice

.param f0=1.7e9 tstep=50e-9 nstep=10 r0=50
.func pdbm(k) {k < 1 ? -20 : (k < 2 ? -5 : k - 5)}
.func vpeak(p) {2*sqrt(2*r0*1e-3*pow(10, p/10))}
* The meta file is written from these parameters (ngspice echoes six
* significant digits, which hold every value here exactly).
.csparam f0={f0}
.csparam r0={r0}
.csparam tstep={tstep}
.csparam nstep={nstep}
.csparam tstop={tstep*nstep}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 0

BS EMF 0 V = vpeak(pdbm(floor(time/tstep))) * sin(2*pi*f0*time)
RS EMF RFIN {r0}
XIN RFIN IN 0 in_match fa={f0}
XCORE IN IN D IRD IRM RANGE VDD 0 X sutarc_core
XCH VDD D choke fa={f0}
XOUT D RFOUT 0 out_match fa={f0}
RL RFOUT 0 {r0}

.option method=gear reltol=1e-4 interp
.save v(emf) v(in) v(x) v(rfout)
.control
set num_threads=1
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vgate = v(in)
let vx = v(x)
let vout = v(rfout)
wrdata sweep.txt vemf vgate vx vout
echo "f0 = $&f0" > sweep.meta
echo "r0 = $&r0" >> sweep.meta
echo "step = $&tstep" >> sweep.meta
echo "steps = $&nstep" >> sweep.meta
.endc
