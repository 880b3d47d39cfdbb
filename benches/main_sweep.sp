Sutarc main_sweep: main-stage AM-AM and AM-PM at 1.7 GHz
* Two copies of pa_main, each with its own bias_m, are driven from the same
* EMF through the driver's output impedance (rdrv in parallel with cdrv).
* The first drives the choke and out_match into 50 ohm as in the amplifier.
* The second has its drain held at VDD through an ammeter, so its drain
* current shows the transfer curve without the knee or the Miller part of
* its input capacitance.
.include benches/board.spice
.include ip/ind_q10.spice
.include ip/out_match.spice
.include ip/choke.spice

* The driver's output at 1.7 GHz is 37 ohm in parallel with 1.8 pF at ss_hot
* (AC current into X, main stage removed, schematic). drive_db lifts the
* available power of every step, so the main gate reaches compression.
.param f0=1.7e9 tstep=100e-9 nstep=22 rdrv=37 cdrv=1.8p drive_db=6
.func pdbm(k) {k < 8 ? -20 + 2*k : -5 + (k - 8)}
.func vpeak(p) {2*sqrt(2*rdrv*1e-3*pow(10, p/10))}
.csparam f0={f0}
.csparam rdrv={rdrv}
.csparam tstep={tstep}
.csparam nstep={nstep}
.csparam tstop={tstep*nstep}
.csparam drive_db={drive_db}

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRM IRM VBRD 0 iref_mirror
XIRS IRS VBRD 0 iref_mirror
VRNG RANGE 0 {vdd}

BS EMF 0 V = vpeak(pdbm(floor(time/tstep)) + drive_db) * sin(2*pi*f0*time)

* STAGE IN THE AMPLIFIER'S LOAD
XBM IRM RANGE RANGE_B VBA VBB VDD 0 bias_m
RDRV EMF X {rdrv}
CDRV X 0 {cdrv}
XPA X D VBA VBB 0 pa_main
XCH VDD D choke fa={f0}
XOUT D RFOUT 0 out_match fa={f0}
RL RFOUT 0 50

* STAGE ON A STIFF DRAIN
XBS IRS RANGE RANGE_BS VBAS VBBS VDD 0 bias_m
RDRVS EMF XS {rdrv}
CDRVS XS 0 {cdrv}
XPS XS DS VBAS VBBS 0 pa_main
VAM VDD DS 0

.option method=gear reltol=1e-4 interp
.save v(emf) v(x) v(rfout) v(d) v(xs) i(vam) i(vdd)
.control
set num_threads=1
tran 9.19e-12 $&tstop
set wr_singlescale
set wr_vecnames
let vemf = v(emf)
let vgate = v(x)
let vout = v(rfout)
let vdrain = v(d)
let vgate_stiff = v(xs)
let idrain_stiff = i(vam)
wrdata sweep.txt vemf vgate vout vdrain vgate_stiff idrain_stiff
echo "f0 = $&f0" > sweep.meta
echo "r0 = $&rdrv" >> sweep.meta
echo "step = $&tstep" >> sweep.meta
echo "steps = $&nstep" >> sweep.meta
.endc
.end
