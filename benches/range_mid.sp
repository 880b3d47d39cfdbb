Sutarc range_mid: RANGE held at half the supply, no RF
.include benches/board.spice
.include ip/sutarc.spice

* The pin is held by the bench at VDD/2, the worst level a slow or floating
* driver can leave it at. Both the inverter in bias_m and the switches see it.
VDD VDD 0 pwl(0 0 1u {vdd})
VBRD VBRD 0 pwl(0 0 1u {vdd})
XIRD IRDO VBRD 0 iref_mirror
XIRM IRMO VBRD 0 iref_mirror
VAMD IRDO IRD 0
VAMM IRMO IRM 0
VRANGE RANGE 0 pwl(0 0 1u {vdd/2})

RS RFIN 0 50
RL RFOUT 0 50
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa=1.7e9

.option method=gear reltol=1e-4
.save v(vdd) v(rfout) i(vdd) i(vamd) i(vamm) i(vrange)
.control
set num_threads=1
tran 100e-12 2.5e-6 uic
let pdc = v(vdd) * (i(vamd) + i(vamm) - i(vdd))
meas tran pq_mid_w avg pdc from=2.3e-6 to=2.5e-6
meas tran i_range_a avg i(vrange) from=2.3e-6 to=2.5e-6
meas tran vout_mid_v rms v(rfout) from=2.3e-6 to=2.5e-6
let pq_mid_mw = 1e3 * pq_mid_w
let i_range_ua = 1e6 * abs(i_range_a)
let vout_mid_mv = 1e3 * vout_mid_v
echo "pq_mid_mw = $&pq_mid_mw"
echo "i_range_ua = $&i_range_ua"
echo "vout_mid_mv = $&vout_mid_mv"
.endc
.end
