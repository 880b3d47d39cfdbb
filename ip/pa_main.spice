* Junction areas: as, ad, ps and pd are left at 0 on every MOS, so the kit's
* sg13_hv subcircuits compute them from w, l and ng.
.subckt pa_main IN D VBA VBB VSS

* The 3200 um array carries the 185 mA peak of a 9 ohm load line at the knee
* of ss_hot only with 0.56 V of gate swing (sutarc/sizing.py). The driver
* gives less, so this width is a compromise with the driver's load.

* SEGMENT A
XCA1 IN GA cap_cmim w=70u l=70u                                  ; 3 x 7.4 pF against 2.4 pF of gate
XCA2 IN GA cap_cmim w=70u l=70u
XCA3 IN GA cap_cmim w=70u l=70u
XRA VBA GA VSS rppd w=2u l=5.6u                                  ; 750 ohm feed, tau 18 ns with 24 pF
XMA D GA VSS VSS sg13_hv_nmos w=100u l=0.45u ng=25 m=14         ; 1400 um, 44%; 9 mA alone in low range

* SEGMENT B
XCB1 IN GB cap_cmim w=70u l=70u                                  ; 4 x 7.4 pF against 3.1 pF of gate
XCB2 IN GB cap_cmim w=70u l=70u
XCB3 IN GB cap_cmim w=70u l=70u
XCB4 IN GB cap_cmim w=70u l=70u
XRB VBB GB VSS rppd w=2u l=4.2u                                  ; 560 ohm feed, tau 18 ns with 33 pF
XMB D GB VSS VSS sg13_hv_nmos w=100u l=0.45u ng=25 m=18         ; 1800 um; 40 mA with A at 12.5 uA/um

.ends pa_main
