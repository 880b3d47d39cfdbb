.subckt in_match RFIN OUT VSS fa=1.7e9
XRD RFIN DMP VSS rppd w=2u l=1.1u                                ; damping, about 150 ohm
XCD DMP VSS cap_cmim w=60u l=60u                                 ; keeps the damping off the gate bias
XL RFIN MID ind_q10 l=1n fa=fa
XCS MID VSS cap_cmim w=14u l=14u                                 ; 0.3 pF
XCB MID OUT cap_cmim w=70u l=70u                                 ; DC block next to the driver gate
.ends in_match
