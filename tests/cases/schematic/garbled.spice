.subckt garbled D G VSS
XM D G VSS VSS sg13_hv_nmos w=10x l=0.45u
.ends garbled

.subckt resistor A B
R1 A B 1k
.ends resistor

.subckt foreign A B
XQ A B A npn13G2
.ends foreign

.subckt halfcell D G VSS
XM D G VSS VSS sg13_hv_nmos w=4u l=0.45u m=2.5
.ends halfcell
