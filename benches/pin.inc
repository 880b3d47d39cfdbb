* Input-power sweep at 1.7 GHz in steps of 70 ns (119 periods), so every
* step starts on a zero crossing of the carrier. Coarse steps of 8 dB from
* -20 dBm available, then nfine steps of 0.5 dB from pfine, all set by the
* deck that includes this file. A step holds five of the main-stage lines'
* high-range time constants (12 ns at ss_hot) and the 16-period window.
.include benches/board.spice
.include ip/sutarc.spice

.param f0=1.7e9 r0=50 tstep=70e-9
.param nstep={ncoarse + nfine}
* ngspice 45 took k < 3 as true at k = 3 in this B source, so the
* comparison keeps half a step of room.
.func pdbm(k) {k < ncoarse - 0.5 ? -20 + 8*k : pfine + 0.5*(k - ncoarse)}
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
