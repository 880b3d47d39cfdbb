Sutarc range_switch: RANGE switched with RF applied
.include benches/board.spice
.include ip/sutarc.spice

* 1.7 GHz at pav_dbm available throughout. High range to 1.5 us, low range
* to 3.5 us, high again to 5.5 us. Each edge is judged by the output RMS in
* the 50 ns window 1 us after it against the last 50 ns of the same range.
.param f0=1.7e9 pav_dbm=-10
.param vemf={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 pwl(0 0 1.5u 0 1.5002u {vdd} 3.5u {vdd} 3.5002u 0)

VS EMF 0 dc 0 sin(0 {vemf} {f0})
RS EMF RFIN 50
RL RFOUT 0 50
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa={f0}

.option method=gear reltol=1e-4 interp
.save v(rfout) v(xdut.d)
.control
set num_threads=1
tran 36.76e-12 5.5e-6
meas tran hi_first rms v(rfout) from=1.0e-6 to=1.05e-6
meas tran lo_settled rms v(rfout) from=2.5e-6 to=2.55e-6
meas tran lo_final rms v(rfout) from=3.45e-6 to=3.5e-6
meas tran hi_settled rms v(rfout) from=4.5e-6 to=4.55e-6
meas tran hi_final rms v(rfout) from=5.45e-6 to=5.5e-6
meas tran drain_max max v(xdut.d) from=1.5e-6 to=5.5e-6
let settle_lo_db = abs(20 * log10(lo_settled / lo_final))
let settle_hi_db = abs(20 * log10(hi_settled / hi_final))
let repeat_hi_db = abs(20 * log10(hi_first / hi_final))
let range_step_db = 20 * log10(hi_final / lo_final)
echo "settle_lo_db = $&settle_lo_db"
echo "settle_hi_db = $&settle_hi_db"
echo "repeat_hi_db = $&repeat_hi_db"
echo "range_step_db = $&range_step_db"
echo "drain_max_v = $&drain_max"
.endc
.end
