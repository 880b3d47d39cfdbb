.subckt out_match D RFOUT VSS fa=1.7e9

* L-MATCH, 50 OHM TO 9 OHM AT 1.7 GHZ
* Fitted by sutarc/sizing.py together with the 2.02 pF drain capacitance of
* the 3200 um main stage at tt, the 9 nH choke and the trap below, so the
* drain sees 9 ohm. Without them the lossless values are 1.80 nH and 4.0 pF.
XLS D M ind_q10 l=1.755n fa={fa}             $ series arm, Q of 2.13
XCP M VSS cap_cmim w=54.4u l=54.4u           $ 4.45 pF shunt arm

* DC BLOCK
* Placed on the 50 ohm side, where its 4.8 ohm at 1.7 GHz adds no loss in
* the series inductor.
XCB M RFOUT cap_cmim w=66u l=66u m=3         $ 19.6 pF, 20 ohm at 0.4 GHz

* SECOND-HARMONIC TERMINATION
* A trap of moderate impedance rather than one of 0.3 R_L at 3.4 GHz,
* because the low-impedance trap takes about 14 dB off the 2.8 GHz transfer.
* At ff_cold it holds the drain to 13.6 ohm at 3.4 GHz, which bounds the peak
* drain voltage at 3.27 V with the second harmonic taken in phase.
XLT D T ind_q10 l=6.5n fa={fa}               $ resonant at 3.3 GHz
XCT T VSS cap_cmim w=15.39u l=15.39u         $ 0.358 pF
.ends out_match
