Two tones of 0.2 and 0.25 V through 2 (v - 0.3 v^3), for the two-tone measurement test
VS1 EMF TONE sin(0 0.2 1.65e9)
VS2 TONE 0 sin(0 0.25 1.75e9)
BOUT OUT 0 V = 2 * v(emf) * (1 - 0.3 * v(emf) * v(emf))
ROUT OUT 0 50
.option interp
.control
set num_threads=1
tran 9.19e-12 12e-9
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vout = v(out)
wrdata two_tone_cubic.txt vemf vout
echo "f0 = 1.7e9" > two_tone_cubic.meta
echo "spacing = 100e6" >> two_tone_cubic.meta
echo "r0 = 50" >> two_tone_cubic.meta
echo "start = 2e-9" >> two_tone_cubic.meta
echo "window = 10e-9" >> two_tone_cubic.meta
.endc
.end
