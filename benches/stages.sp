Sutarc stages: stage voltage gains at 0.4, 1.7 and 2.8 GHz, high range
.include benches/board.spice
.include ip/sutarc.spice

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 0

VS EMF 0 dc 0 ac 1
RS EMF RFIN 50
RL RFOUT 0 50
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa=0

* Every figure is a voltage ratio. The driver gate is taken against half of
* the source EMF, which is what a matched load would see, so the product of
* input, driver and main is |S21|. Segment A's gate stands for both main
* gates, whose coupling ratios are about equal.
.control
set num_threads=1
op
foreach freq 0.4e9 1.7e9 2.8e9
  ac lin 1 $freq $freq
  let gate = v(xdut.in)
  let x = v(xdut.xcore.x)
  let main_gate = v(xdut.xcore.xpa_ga)                ; the extracted core's flat name of pa_main's GA
  let drain = v(xdut.d)
  let out = v(rfout)
  let input = mag(gate / 0.5)
  let driver = mag(main_gate / gate)
  let main = mag(out / main_gate)
  let driver_x = mag(x / gate)
  let coupling = mag(main_gate / x)
  let drain_gain = mag(drain / main_gate)
  let output = mag(out / drain)
  let s21_db = db(out / 0.5)
  let tag = $freq / 1e6
  set label = $&tag
  echo "input_{$label}mhz = $&input"
  echo "driver_{$label}mhz = $&driver"
  echo "main_{$label}mhz = $&main"
  echo "driver_x_{$label}mhz = $&driver_x"
  echo "coupling_{$label}mhz = $&coupling"
  echo "drain_{$label}mhz = $&drain_gain"
  echo "output_{$label}mhz = $&output"
  echo "s21_db_{$label}mhz = $&s21_db"
end

* STAGE RESPONSES ACROSS THE BAND
* The behavioural model's driver runs from the source EMF to X and its main
* stage from X to RFOUT.
ac lin 49 0.4e9 2.8e9
let x_re = real(v(xdut.xcore.x))
let x_im = imag(v(xdut.xcore.x))
let out_re = real(v(rfout))
let out_im = imag(v(rfout))
set wr_singlescale
set wr_vecnames
wrdata stages.txt x_re x_im out_re out_im
.endc
.end
