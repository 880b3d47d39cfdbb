* Junction areas are left out.
.subckt leaf D G VSS
XM D G VSS VSS sg13_hv_nmos w=100u l=0.45u ng=25 m=14   ; fourteen cells
XR G N VSS rppd w=2u
+ l=5.6u
XCB N D cap_cmim w=70u l=70u
XCA D N cap_cmim w=52.5u l=52.5u
.ends leaf
