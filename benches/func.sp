Sutarc func: high range, 1.7 GHz CW at -15 dBm available
.include benches/board.spice
.include ip/sutarc.spice

.param f0=1.7e9 pav_dbm=-15 r0=50 tend=40e-9
.param vemf={2*sqrt(2*r0*1e-3*10**(pav_dbm/10))}
* The meta file is written from these parameters (ngspice echoes six
* significant digits, which hold every value here exactly).
.csparam f0={f0}
.csparam r0={r0}
.csparam tend={tend}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 0

VS EMF 0 dc 0 sin(0 {vemf} {f0})
RS EMF RFIN {r0}
RL RFOUT 0 {r0}
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa={f0}

.option method=gear reltol=1e-4 interp
.save v(emf) v(rfout)
.control
set num_threads=1
tran 9.19e-12 $&tend
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vout = v(rfout)
wrdata func.txt vemf vout
echo "f0 = $&f0" > func.meta
echo "r0 = $&r0" >> func.meta
echo "tend = $&tend" >> func.meta
.endc
.end
