Sutarc idle: start-up from zero, both ranges, supply kicks
.include benches/board.spice
.include ip/sutarc.spice

* Supply ramps from zero in 1 us. High range until 2.5 us, with a 50 mV
* supply kick at 2.2 us; low range after, with the kick undone at 4.2 us.
VDD VDD 0 pwl(0 0 1u {vdd} 2.2u {vdd} 2.2001u {vdd + 0.05} 4.2u {vdd + 0.05} 4.2001u {vdd})
VBRD VBRD 0 pwl(0 0 1u {vdd})
XIRD IRDO VBRD 0 iref_mirror
XIRM IRMO VBRD 0 iref_mirror
VAMD IRDO IRD 0
VAMM IRMO IRM 0
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 pwl(0 0 2.5u 0 2.5001u {vdd})

RS RFIN 0 50
RL RFOUT 0 50
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa=1.7e9

.option method=gear reltol=1e-4
.save v(vdd) v(rfout) v(ird) v(irm) i(vdd) i(vamd) i(vamm)
.control
set num_threads=1
tran 100e-12 4.5e-6 uic
let pdc = v(vdd) * (i(vamd) + i(vamm) - i(vdd))
let hr_d = v(vdd) - v(ird)
let hr_m = v(vdd) - v(irm)
meas tran pq_hi_w avg pdc from=1.9e-6 to=2.1e-6
meas tran pq_lo_w avg pdc from=3.9e-6 to=4.1e-6
meas tran vout_hi_v rms v(rfout) from=2.25e-6 to=2.5e-6
meas tran vout_lo_v rms v(rfout) from=4.25e-6 to=4.5e-6
meas tran hr_d_v min hr_d from=1.5e-6 to=4.5e-6
meas tran hr_m_v min hr_m from=1.5e-6 to=4.5e-6
let pq_hi_mw = 1e3 * pq_hi_w
let pq_lo_mw = 1e3 * pq_lo_w
let vout_rms_mv = 1e3 * vout_hi_v
if vout_lo_v > vout_hi_v
  let vout_rms_mv = 1e3 * vout_lo_v
end
let iref_headroom_v = hr_d_v
if hr_m_v < hr_d_v
  let iref_headroom_v = hr_m_v
end
echo "pq_hi_mw = $&pq_hi_mw"
echo "pq_lo_mw = $&pq_lo_mw"
echo "vout_rms_mv = $&vout_rms_mv"
echo "iref_headroom_v = $&iref_headroom_v"
.endc
.end
