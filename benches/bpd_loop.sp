Sutarc bpd_loop: pre-distorter feedback loop broken at the driver gate
.include benches/board.spice
.include ip/sutarc.spice

* The macro's parts wired as in sutarc, with the core's feedback return FB
* brought out to the probe instead of joined to the gate. Source, match,
* main stage and load stay in place, so the loop sees its real impedances.
VDD VDD 0 {vdd}
XIRD IRD VDD 0 iref_mirror
XIRM IRM VDD 0 iref_mirror
XRD RANGE_N RANGE VDD 0 range_driver
VRN RANGE_N 0 dc 0

RS RFIN 0 50
XIN RFIN IN 0 in_match fa=0
XCORE IN FB D IRD IRM RANGE VDD 0 sutarc_core
XCH VDD D choke fa=0
XOUT D RFOUT 0 out_match fa=0
RL RFOUT 0 50

* Double injection at the break: T = (Tv Ti - 1) / (Tv + Ti + 2), with
* Tv = -v(FB)/v(IN) and Ti = i(into FB side)/i(into IN side).
VINJ IN FB dc 0 ac 1
IINJ 0 IN dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd_v = v(vdd)
set vdd_high = $&vdd_v

ac dec 50 1e6 1e10
let tv = -v(fb) / v(in)
set pv = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1e6 1e10
let ti = i(vinj) / (1 - i(vinj))
let lg = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
wrdata loop_hi.txt lg

alter vrn dc = $vdd_high
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 50 1e6 1e10
let tv = -v(fb) / v(in)
set pv = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1e6 1e10
let ti = i(vinj) / (1 - i(vinj))
let lg = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
wrdata loop_lo.txt lg
.endc
.end
