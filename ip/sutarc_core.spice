.include ip/bias_d.spice
.include ip/bias_m.spice
.include ip/bpd.spice
.include ip/pa_main.spice

* FB is the driver's feedback return. sutarc joins it to IN, and bpd_loop
* breaks the loop there.
.subckt sutarc_core IN FB D IREF_D IREF_M RANGE VDD VSS
XBD IREF_D VBP VBS VDD VSS bias_d
XBM IREF_M RANGE RANGE_B VBA VBB VDD VSS bias_m
XBPD IN FB X VBP VBS RANGE RANGE_B VDD VSS bpd
XPA X D VBA VBB VSS pa_main

* WIRE LOADS
* Estimates for the drawn core: about 0.1 fF/um for each route, with
* the drain and driver buses counted over their whole run.
XWIN IN VSS cparasitic c=40f                                     ; gate feed, 300 um
XWX X VSS cparasitic c=120f                                      ; driver to both segments, 600 um
XWD D VSS cparasitic c=250f                                      ; drain bus along the array
XWBP VBP VSS cparasitic c=30f
XWBS VBS VSS cparasitic c=30f
XWBA VBA VSS cparasitic c=40f
XWBB VBB VSS cparasitic c=40f
XWRB RANGE_B VSS cparasitic c=30f
.ends sutarc_core
