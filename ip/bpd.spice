* Junction areas: as, ad, ps and pd are left at 0 on every MOS, so the kit's
* sg13_hv subcircuits compute them from w, l and ng.
.subckt bpd IN FB OUT VBP RANGE RANGE_B VDD VSS

* DRIVER
* Eight 25-finger cells: the kit adds a fixed gate resistance to each
* instance, so a wide device is split the way it is drawn.
XMN OUT IN VSS VSS sg13_hv_nmos w=100u l=0.45u ng=25 m=8        ; 800 um, 22 uA/um at 18 mA
XRF OUT FB VSS rppd w=2u l=5.2u                                 ; feedback and self-bias, about 700 ohm
XCF OUT FB cap_cmim w=6u l=6u                                   ; feedback zero, 60 fF

* DRAIN LEVEL SHIFT
* Current from VDD into the gate drops across the feedback resistor, so the
* drain sits below the gate: 0.48 V at tt (0.7 mA) and 0.25 V at ss_hot
* (0.3 mA). Without it the drain rests at the driver's own Vgs, near 1.1 V at
* ss_hot, and the load PMOS leaves saturation. The shift grows with VDD - Vgs,
* so it is largest at the fast, high-supply corner. Switched off in the low
* range, where the driver runs at 7 mA and its Vgs is lower.
XRUP IN UP VSS rppd w=2u l=2.9u                                 ; about 400 ohm, also damps the input
XSUP UP RANGE_B VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4          ; about 300 ohm on, part of the shift

* LOAD PAIR
* Each PMOS gate sits at VBP through its feed and follows the input through
* its coupling capacitor, so the load pushes current on the up-swing.
XMP1 OUT PG1 VDD VDD sg13_hv_pmos w=100u l=0.4u ng=20 m=7      ; 700 um, 7 mA in both ranges
XRP1 VBP PG1 VSS rppd w=0.5u l=10u                               ; gate feed, about 5 kohm
XCP1 IN PG1 cap_cmim w=40u l=40u                                 ; 2.4 pF, about 2 x the gate
XMP2 OUT PG2 VDD VDD sg13_hv_pmos w=100u l=0.4u ng=20 m=11     ; 1100 um, off in low range
XRP2 PG2F PG2 VSS rppd w=0.5u l=10u
XCP2 IN PG2 cap_cmim w=50u l=50u                                 ; 3.7 pF
XTN VBP RANGE PG2F VSS sg13_hv_nmos w=4u l=0.45u ng=1          ; feed gate, high range
XTP VBP RANGE_B PG2F VDD sg13_hv_pmos w=8u l=0.4u ng=2
XPU PG2 RANGE VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2              ; holds PG2 at VDD in low range
XMC VSS OUT VSS VSS sg13_hv_nmos w=40u l=0.45u ng=10             ; thick-oxide MOS load capacitor

.ends bpd
