* BENCH-SIDE PARTS
* Reference current from a PMOS mirror output, as the board feeds it: a pin
* above about VDD - 0.3 V starves the bias.
.subckt iref_mirror OUT VDD VSS iref=200u
* The pair is eight times wider than a 40/2 diode, which would need its gate
* below ground to carry 200 uA and starves the pin at the slow corners.
IREF DIODE VSS {iref}
XPD DIODE DIODE VDD VDD sg13_hv_pmos w=320u l=2u ng=32
XPO OUT DIODE VDD VDD sg13_hv_pmos w=320u l=2u ng=32
.ends iref_mirror

* RANGE driver: the pin sees a real CMOS edge.
.subckt range_driver IN OUT VDD VSS
XP OUT IN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XN OUT IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
.ends range_driver
