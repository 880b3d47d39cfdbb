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

* OPERATING-POINT GUESSES
* Initial guesses on the bias mirrors and the signal path let every
* operating point converge directly, where the kit's PSP models otherwise
* need gmin stepping from a cold start at most corners. The bias_m mirror
* gate is guessed at 0.45 V, not its typical 0.58 V, because the typical
* value still steps at ss_cold. VBB is guessed between its two ranges'
* levels, because its low-range replica runs at about 8 uA.
.nodeset v(ird)=0.79 v(irm)=0.79 v(xird.diode)=0.56 v(xirm.diode)=0.56
.nodeset v(xcore.vbp)=0.41 v(xcore.vbs)=0.65
.nodeset v(xcore.xbd.gate)=0.41 v(xcore.xbd.drain)=0.89
.nodeset v(xcore.xbm.mirror_gate)=0.45 v(xcore.xbm.diode_drain)=0.92
.nodeset v(xcore.vbb)=0.6 v(xcore.xbm.replica_b)=0.6
.nodeset v(in)=1.01 v(fb)=1.01 v(xcore.x)=0.60 v(d)=1.47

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
