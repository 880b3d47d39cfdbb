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

.ends sutarc_core
