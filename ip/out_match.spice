.subckt out_match D RFOUT VSS fa=1.7e9

* TWO-SECTION LOW-PASS LADDER
* The drain capacitance is the first shunt arm and the choke the shunt
* inductance. Fitted by sutarc/sizing.py so the drain sees 9.5 ohm at
* 1.7 GHz and a resistance that rises toward 2.8 GHz, where the gain of the
* main stage is short. The ladder leaves 24 ohm at 3.4 GHz at ff_cold.
XLS1 D M1 ind_q10 l=0.936n fa={fa}
XCP1 M1 VSS cap_cmim w=45.8u l=45.8u         $ 3.15 pF
XLS2 M1 M2 ind_q10 l=1.506n fa={fa}
XCP2 M2 VSS cap_cmim w=38u l=38u             $ 2.17 pF

* DC BLOCK
* Placed on the 50 ohm side, where its 4.8 ohm at 1.7 GHz costs little.
XCB M2 RFOUT cap_cmim w=66u l=66u m=3        $ 19.6 pF
.ends out_match
