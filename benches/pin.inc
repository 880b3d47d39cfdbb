* Input-power sweep at 1.7 GHz in steps of 70 ns (119 periods), so every
* step starts on a zero crossing of the carrier. Two coarse steps at -20 and
* -12 dBm available, then 0.5 dB steps from -6 to +3.5 dBm.
* A step holds five of the main-stage lines' high-range time constants
* (12 ns at ss_hot) and the 16-period window. The last step is 1.7 dB past
* the latest crossing on the schematic (pin_lo at ss_hot).
.include benches/board.spice
.include ip/sutarc.spice

.param f0=1.7e9 r0=50 tstep=70e-9 ncoarse=2 nfine=20
.param nstep={ncoarse + nfine}
.func pdbm(k) {k < ncoarse ? -20 + 8*k : -6 + 0.5*(k - ncoarse)}
.func vpeak(p) {2*sqrt(2*r0*1e-3*pow(10, p/10))}
.csparam f0={f0}
.csparam r0={r0}
.csparam step={tstep}
.csparam steps={nstep}
.csparam tstop={tstep*nstep}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRDO VBRD 0 iref_mirror
XIRM IRMO VBRD 0 iref_mirror
VAMD IRDO IRD 0
VAMM IRMO IRM 0
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 {range_n}

BS EMF 0 V = vpeak(pdbm(floor(time/tstep))) * sin(2*pi*f0*time)
RS EMF RFIN {r0}
RL RFOUT 0 {r0}
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa={f0}

.option method=gear reltol=1e-4 interp
.save v(vdd) v(emf) v(rfout) v(xdut.d) v(xdut.xcore.x) v(ird) v(irm) i(vdd) i(vamd) i(vamm)
.control
set num_threads=1
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vout = v(rfout)
let pdc = v(vdd) * (i(vamd) + i(vamm) - i(vdd))
let vds_main = v(xdut.d)
let vds_driver_n = v(xdut.xcore.x)
let vds_driver_p = v(xdut.xcore.x) - v(vdd)
let hr_d = v(vdd) - v(ird)
let hr_m = v(vdd) - v(irm)
wrdata pin.txt vemf vout pdc vds_main vds_driver_n vds_driver_p hr_d hr_m
echo "f0 = $&f0" > pin.meta
echo "r0 = $&r0" >> pin.meta
echo "step = $&step" >> pin.meta
echo "steps = $&steps" >> pin.meta
.endc
