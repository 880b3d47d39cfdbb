.subckt out_match D RFOUT VSS fa=1.7e9

* TWO-SECTION LOW-PASS LADDER
* The drain capacitance is the first shunt arm and the choke the shunt
* inductance. Fitted by sutarc/sizing.py at ss_hot, so the drain sees
* 9.15 - j1.0 ohm at 1.7 GHz and 24.7 ohm at 2.8 GHz, where the main stage
* needs the extra transfer. No trap: the ladder leaves 23 ohm at 3.4 GHz at
* ff_cold, and the first cut's trap cost 2.4 dB at 2.8 GHz.
XLS1 D M1 ind_q10 l=0.912n fa={fa}
XCP1 M1 VSS cap_cmim w=46.3u l=46.3u         $ 3.22 pF
XLS2 M1 M2 ind_q10 l=1.489n fa={fa}
XCP2 M2 VSS cap_cmim w=39.4u l=39.4u         $ 2.34 pF

* DC BLOCK
* Placed on the 50 ohm side, where its 4.8 ohm at 1.7 GHz costs little.
XCB M2 RFOUT cap_cmim w=66u l=66u m=3        $ 19.6 pF
.ends out_match
