* Input-power sweep at 1.7 GHz: 22 steps of 100 ns (170 periods), so every
* step starts on a zero crossing of the carrier. Available power runs from
* -20 dBm in 2 dB steps to -6 dBm, then in 1 dB steps to +8 dBm.
.include benches/board.spice
.include ip/sutarc.spice

.param f0=1.7e9 tstep=100e-9 nstep=22
.func pdbm(k) {k < 8 ? -20 + 2*k : -5 + (k - 8)}
.func vpeak(p) {2*sqrt(2*50*1e-3*pow(10, p/10))}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRDO VBRD 0 iref_mirror
XIRM IRMO VBRD 0 iref_mirror
VAMD IRDO IRD 0
VAMM IRMO IRM 0
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 {range_n}

BS EMF 0 V = vpeak(pdbm(floor(time/tstep))) * sin(2*pi*f0*time)
RS EMF RFIN 50
RL RFOUT 0 50
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa={f0}

.option method=gear reltol=1e-4 interp
.save v(vdd) v(emf) v(rfout) v(xdut.d) v(xdut.xcore.x) v(ird) v(irm) i(vdd) i(vamd) i(vamm)
.control
set num_threads=1
tran 9.19e-12 2.2e-6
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
echo "f0 = 1.7e9" > pin.meta
echo "r0 = 50" >> pin.meta
echo "step = 100e-9" >> pin.meta
echo "steps = 22" >> pin.meta
.endc
