Sutarc main_sweep: main-stage AM-AM and AM-PM at 1.7 GHz in the steps of pin_hi
* Two copies of pa_main, each with its own bias_m, are driven from the same
* EMF through the driver's output resistance. The first drives the choke and
* out_match into 50 ohm as in the amplifier. The second has its drain held at
* VDD through an ammeter, so its drain current shows the transfer curve
* without the knee or the Miller part of its input capacitance.
.include benches/board.spice
.include ip/ind_q10.spice
.include ip/out_match.spice
.include ip/choke.spice

* The driver's output at 1.7 GHz is 37 ohm in parallel with 1.8 pF at ss_hot
* and 36 ohm with 1.9 pF at tt (AC current into X, main stage removed,
* schematic). drive_db lifts the EMF so that the main gate swings about as
* far as in the amplifier at the same available input.
.param f0=1.7e9 tstep=100e-9 nstep=22 rdrv=37 drive_db=6
.func pdbm(k) {k < 8 ? -20 + 2*k : -5 + (k - 8)}
.func vpeak(p) {2*sqrt(2*rdrv*1e-3*pow(10, p/10))}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRM IRM VBRD 0 iref_mirror
XIRS IRS VBRD 0 iref_mirror
VRNG RANGE 0 {vdd}

BS EMF 0 V = vpeak(pdbm(floor(time/tstep)) + drive_db) * sin(2*pi*f0*time)

* STAGE IN THE AMPLIFIER'S LOAD
XBM IRM RANGE RANGE_B VBA VBB VDD 0 bias_m
RDRV EMF X {rdrv}
XPA X D VBA VBB 0 pa_main
XWX X 0 cparasitic c=120f
XWD D 0 cparasitic c=250f
XCH VDD D choke fa={f0}
XOUT D RFOUT 0 out_match fa={f0}
RL RFOUT 0 50

* STAGE ON A STIFF DRAIN
XBS IRS RANGE RANGE_BS VBAS VBBS VDD 0 bias_m
RDRVS EMF XS {rdrv}
XPS XS DS VBAS VBBS 0 pa_main
XWXS XS 0 cparasitic c=120f
VAM VDD DS 0

.option method=gear reltol=1e-4 interp
.save v(emf) v(x) v(rfout) v(d) v(xs) i(vam)
.control
set num_threads=1
tran 9.19e-12 2.2e-6
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vgate = v(x)
let vout = v(rfout)
let vdrain = v(d)
let vgate_stiff = v(xs)
let idrain_stiff = i(vam)
wrdata sweep.txt vemf vgate vout vdrain vgate_stiff idrain_stiff
echo "f0 = 1.7e9" > sweep.meta
echo "r0 = 37" >> sweep.meta
echo "step = 100e-9" >> sweep.meta
echo "steps = 22" >> sweep.meta
.endc
.end
