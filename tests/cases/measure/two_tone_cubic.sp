Two tones of 0.2 and 0.25 V through 2 (v - 0.3 v^3), for the two-tone measurement test
* The meta file is written from these parameters (ngspice echoes six
* significant digits, which hold every value here exactly).
.param f0=1.7e9 spacing=100e6 r0=50 tstart=2e-9 twindow=10e-9
.csparam f0={f0}
.csparam spacing={spacing}
.csparam r0={r0}
.csparam tstart={tstart}
.csparam twindow={twindow}
.csparam tstop={tstart + twindow}
VS1 EMF TONE sin(0 0.2 {f0 - spacing/2})
VS2 TONE 0 sin(0 0.25 {f0 + spacing/2})
BOUT OUT 0 V = 2 * v(emf) * (1 - 0.3 * v(emf) * v(emf))
ROUT OUT 0 {r0}
.option interp
.control
set num_threads=1
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vout = v(out)
wrdata two_tone_cubic.txt vemf vout
echo "f0 = $&f0" > two_tone_cubic.meta
echo "spacing = $&spacing" >> two_tone_cubic.meta
echo "r0 = $&r0" >> two_tone_cubic.meta
echo "start = $&tstart" >> two_tone_cubic.meta
echo "window = $&twindow" >> two_tone_cubic.meta
.endc
.end
