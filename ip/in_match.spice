.subckt in_match RFIN OUT VSS fa=1.7e9

* PI LADDER
* The driver's own input capacitance, about 3.3 pF at 2.8 GHz, is the last
* shunt arm behind XL.
XRS RFIN SH VSS rppd w=80u l=0.5u                                ; 2 ohm, keeps |S11 S22 - S12 S21| below 0.9 near 10 GHz
XCS SH VSS cap_cmim w=27.64u l=27.64u                            ; 1.15 pF
XL RFIN MID ind_q10 l=3.0n fa=fa

* DAMPING
* The series inductor confines the damping to the bottom of the band, where
* the gain is in surplus and the driver's input is high. At 2.8 GHz the arm
* is about 100 ohm of reactance and takes little of the driver's drive.
XRD MID DMP VSS rppd w=6u l=0.6u                                 ; 31 ohm
XLD DMP DMPL ind_q10 l=5.96n fa=fa
XCD DMPL VSS cap_cmim w=73u l=73u m=2                            ; 16 pF, keeps the damping off the driver's DC self-bias

* DC BLOCK
XCB MID OUT cap_cmim w=73u l=73u                                 ; 8 pF, next to the driver gate
.ends in_match
