.include ip/ind_q10.spice
.include ip/in_match.spice
.include ip/choke.spice
.include ip/out_match.spice
.include ip/sutarc_core.spice

* fa is the frequency at which the inductors hold Q = 10; 0 holds it at
* every point of an AC or S-parameter sweep.
.subckt sutarc RFIN RFOUT VDD VSS IREF_D IREF_M RANGE fa=1.7e9
XIN RFIN IN VSS in_match fa=fa
XCORE IN IN D IREF_D IREF_M RANGE VDD VSS sutarc_core
XCH VDD D choke fa=fa
XOUT D RFOUT VSS out_match fa=fa
.ends sutarc
