Sutarc two_tone: high range, two tones 1 MHz apart about 1.7 GHz
.include benches/board.spice
.include ip/sutarc.spice

* ptone_dbm is the available power of each tone, set by the run. Its default
* puts the total output about 6 dB below the high range's P1dB at tt.
.param f0=1.7e9 spacing=1e6 ptone_dbm=-10.5 r0=50
.param vtone={2*sqrt(2*r0*1e-3*10**(ptone_dbm/10))}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 0

* TWO-TONE SOURCE
VS1 EMF TONE sin(0 {vtone} {f0 - spacing/2})
VS2 TONE 0 sin(0 {vtone} {f0 + spacing/2})
RS EMF RFIN {r0}
RL RFOUT 0 {r0}
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa={f0}

* Exactly one beat period (1 us) is kept after 100 ns of settling. Over it
* the carriers and every odd-order product lie whole cycles apart, so a DFT
* at their exact frequencies parts them at half the CPU of a 2 us FFT window.
.param tsettle=100e-9 twindow={1/spacing}
* The meta file is written from these parameters (ngspice echoes six
* significant digits, which hold every value here exactly).
.csparam f0={f0}
.csparam spacing={spacing}
.csparam r0={r0}
.csparam tsettle={tsettle}
.csparam twindow={twindow}
.csparam tstop={tsettle + twindow}
.option method=gear reltol=1e-4 interp
.save v(emf) v(rfout)
.control
set num_threads=1
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vout = v(rfout)
wrdata two_tone.txt vemf vout
echo "f0 = $&f0" > two_tone.meta
echo "spacing = $&spacing" >> two_tone.meta
echo "r0 = $&r0" >> two_tone.meta
echo "start = $&tsettle" >> two_tone.meta
echo "window = $&twindow" >> two_tone.meta
.endc
.end
