.subckt out_match D RFOUT VSS fa=1.7e9

* TWO-SECTION LOW-PASS LADDER
* The drain capacitance is the first shunt arm and the choke the shunt
* inductance. Fitted by sutarc/sizing.py at ss_hot, so the drain sees
* 18.0 - j1.3 ohm at 1.7 GHz and 24.7 ohm at 2.8 GHz, where the main stage
* needs the extra transfer. The load line is above the 9 ohm of the plan
* because the driver's swing, not the knee, limits the output power; 18 ohm
* is the best point of the frontier study within the S11 row.
* No trap: the ladder leaves 30 ohm at 3.4 GHz at ff_cold, and the first
* cut's trap cost 2.4 dB at 2.8 GHz.
XLS1 D M1 ind_q10 l=0.962n fa={fa}
XCP1 M1 VSS cap_cmim w=34.64u l=34.64u       $ 1.81 pF
XLS2 M1 M2 ind_q10 l=1.760n fa={fa}
XCP2 M2 VSS cap_cmim w=31.29u l=31.29u       $ 1.47 pF

* DC BLOCK
* Placed on the 50 ohm side, where its 4.8 ohm at 1.7 GHz costs little.
XCB M2 RFOUT cap_cmim w=66u l=66u m=3        $ 19.6 pF
.ends out_match
