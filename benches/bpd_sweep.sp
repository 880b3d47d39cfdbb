Sutarc bpd_sweep: driver AM-AM and AM-PM at 1.7 GHz
* The driver sits in the whole high-range amplifier, so it sees in_match from
* a 50 ohm source and pa_main's own input with the drain on the choke and
* out_match. Block input is the driver gate, block output the node X.
.include benches/board.spice
.include ip/sutarc.spice

.param f0=1.7e9 tstep=100e-9 nstep=22 r0=50
.func pdbm(k) {k < 8 ? -20 + 2*k : -5 + (k - 8)}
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
RL RFOUT 0 {r0}
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa={f0}

.option method=gear reltol=1e-4 interp
.save v(emf) v(rfout) v(xdut.in) v(xdut.xcore.x)
.control
set num_threads=1
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vgate = v(xdut.in)
let vx = v(xdut.xcore.x)
let vout = v(rfout)
wrdata sweep.txt vemf vgate vx vout
echo "f0 = $&f0" > sweep.meta
echo "r0 = $&r0" >> sweep.meta
echo "step = $&tstep" >> sweep.meta
echo "steps = $&nstep" >> sweep.meta
.endc
.end
