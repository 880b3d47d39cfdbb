* Junction areas: as, ad, ps and pd are left at 0 on every MOS, so the kit's
* sg13_hv subcircuits compute them from w, l and ng.
.subckt bpd IN FB OUT VBP VBS RANGE RANGE_B VDD VSS

* DRIVER
* Eight 25-finger cells: the kit adds a fixed gate resistance to each
* instance, so a wide device is split the way it is drawn.
XMN OUT IN VSS VSS sg13_hv_nmos w=100u l=0.45u ng=25 m=8        ; 800 um, 22 uA/um at 18 mA
XRF OUT FB VSS rppd w=2u l=5.2u                                 ; feedback and self-bias, about 700 ohm
XCF OUT FB cap_cmim w=6u l=6u                                   ; feedback zero, 60 fF

* DRAIN LEVEL SHIFT
* A current from VDD into the gate drops across the feedback resistor, so the
* drain sits below the gate by I x R_F in both ranges (0.41 V high, 0.33 V
* low at tt). The sources mirror IREF_D, so the shift follows only R_F over
* corners and no longer grows with VDD - Vgs.
XSL IN VBS VDD VDD sg13_hv_pmos w=120u l=0.5u ng=12 m=2        ; 0.48 mA, both ranges
XSH IN SHG VDD VDD sg13_hv_pmos w=60u l=0.5u ng=6              ; 0.12 mA more in the high range, where Vgs is 0.18 V higher
XSN SHG RANGE VBS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSP SHG RANGE_B VBS VDD sg13_hv_pmos w=2u l=0.4u ng=1
XSU SHG RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1             ; holds XSH off in the low range

* LOAD PAIR
* Each PMOS gate sits at VBP through its feed and follows the input through
* its coupling capacitor, so the load pushes current on the up-swing.
XMP1 OUT PG1 VDD VDD sg13_hv_pmos w=50u l=0.4u ng=10 m=21      ; 1050 um, with the shift 11 mA in the low range
XRP1 VBP PG1 VSS rppd w=0.5u l=8u                                ; gate feed, about 4 kohm, tau 18 ns
XCP1 IN PG1 cap_cmim w=48.4u l=48.4u                             ; 3.5 pF, about 2 x the gate
XMP2 OUT PG2 VDD VDD sg13_hv_pmos w=100u l=0.4u ng=20 m=7      ; 700 um, off in low range
XRP2 PG2F PG2 VSS rppd w=0.5u l=10u
XCP2 IN PG2 cap_cmim w=40.2u l=40.2u                             ; 2.4 pF
XTN VBP RANGE PG2F VSS sg13_hv_nmos w=4u l=0.45u ng=1          ; feed gate, high range
XTP VBP RANGE_B PG2F VDD sg13_hv_pmos w=8u l=0.4u ng=2
XPU PG2 RANGE VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2              ; holds PG2 at VDD in low range
XMC VSS OUT VSS VSS sg13_hv_nmos w=40u l=0.45u ng=10             ; thick-oxide MOS load capacitor

.ends bpd
