* S-parameters from 0.1 to 10 GHz, 100 points a decade, and one more run
* at each band edge so that 0.4 and 2.8 GHz are exact points. The
* inductors hold Q = 10 at every point (fa = 0).
.include benches/board.spice
.include ip/sutarc.spice

VDD VDD 0 {vdd}
VBRD VBRD 0 {vdd}
XIRD IRD VBRD 0 iref_mirror
XIRM IRM VBRD 0 iref_mirror
XRD RANGE_N RANGE VBRD 0 range_driver
VRN RANGE_N 0 {range_n}

VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VP2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
XDUT RFIN RFOUT VDD 0 IRD IRM RANGE sutarc fa=0
.csparam Rbase=50

.control
set num_threads=1
sp dec 100 1e8 1e10
wrs2p sp.s2p
sp lin 1 4e8 4e8
wrs2p sp_band_low.s2p
sp lin 1 2.8e9 2.8e9
wrs2p sp_band_high.s2p
.endc
