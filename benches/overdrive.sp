Sutarc overdrive: high range held at one drive level past P1dB
.include benches/board.spice
.include ip/sutarc.spice

* pav_dbm is set by the run: the available input at P1dB from pin_hi at the
* same corner, plus 3 dB.
.param f0=1.7e9 pav_dbm=8 range_n=0
.param vemf={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 {range_n}

VS EMF 0 dc 0 sin(0 {vemf} {f0})
RS EMF RFIN 50
RL RFOUT 0 50
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa={f0}

.option method=gear reltol=1e-4 interp
.save v(vdd) v(rfout) v(xdut.d) v(xdut.xcore.x)
.control
set num_threads=1
tran 9.19e-12 200e-9
let driver_p = v(vdd) - v(xdut.xcore.x)
meas tran main_max max v(xdut.d) from=100e-9 to=200e-9
meas tran driver_n_max max v(xdut.xcore.x) from=100e-9 to=200e-9
meas tran driver_p_max max driver_p from=100e-9 to=200e-9
meas tran vout_rms rms v(rfout) from=100e-9 to=200e-9
let vds_peak_v = main_max
if driver_n_max > vds_peak_v
  let vds_peak_v = driver_n_max
end
if driver_p_max > vds_peak_v
  let vds_peak_v = driver_p_max
end
let pout_dbm = 10 * log10(vout_rms * vout_rms / 50 / 1e-3)
echo "vds_peak_v = $&vds_peak_v"
echo "pout_dbm = $&pout_dbm"
.endc
.end
