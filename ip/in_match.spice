.subckt in_match RFIN OUT VSS fa=1.7e9

* PI LADDER
* The driver's own input capacitance, about 3.3 pF at 2.8 GHz, is the last
* shunt arm behind XL.
XRS RFIN SH VSS rppd w=24u l=0.5u                                ; 8 ohm, keeps |S11 S22| off 1 near 10 GHz
XCS SH VSS cap_cmim w=25.2u l=25.2u                              ; 0.96 pF
XL RFIN MID ind_q10 l=3.37n fa=fa

* DAMPING
* The resistor sits beside the driver and takes the input power that the
* driver's capacitance would reflect. Its own capacitor keeps it off the
* driver's DC self-bias.
XRD MID DMP VSS rppd w=4u l=1.3u                                 ; 102 ohm
XCD DMP VSS cap_cmim w=73u l=73u                                 ; 8 pF

* DC BLOCK
XCB MID OUT cap_cmim w=73u l=73u                                 ; 8 pF, next to the driver gate
.ends in_match
