.subckt bias_d IREF_D VBP VBS VDD VSS
* Junction areas and perimeters are left out, so the kit subcircuits compute them from w, l and ng.

* INPUT MIRROR
* The 10 um fingers are shared out 20 : 19 : 1 : 2.
Xin IREF_D IREF_D VSS VSS sg13_hv_nmos w=200u l=2u ng=20  ; 1 uA/um keeps IREF_D at 0.88 V at ss_cold, long L against DIBL
Xout drain IREF_D VSS VSS sg13_hv_nmos w=190u l=2u ng=19  ; 190 uA into the replica drain
Xsink gate IREF_D VSS VSS sg13_hv_nmos w=10u l=2u ng=1    ; 10 uA through Xshift
Xsink_shift VBS IREF_D VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 20 uA into the level-shift diode

* PMOS REPLICA
* At ss_cold the replica needs 1.18 V of gate drive, which leaves VBP at 0.17 V and Xout at the edge of saturation.
* A plain diode there loses 8 % of the current, so the 10 uA sink drops 0.5 V across Xshift and lifts the replica drain above its gate.
Xrep drain gate VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4    ; BPD load finger, 10 uA/um at 200 uA
Xshift drain gate VSS rppd w=1u l=192u                    ; 50 kohm, replica keeps 0.26 V over its saturation voltage

* OUTPUT FILTER
* The BPD hangs about 10 pF of load gates and coupling capacitors on VBP behind its 5 kohm feeds.
* The filter is kept small, because the replica's own 4 kohm already sets how fast VBP returns when the drive moves the load gates.
Xfilter gate VBP VSS rppd w=2u l=0.5u                     ; 100 ohm
Xcap VBP VDD cap_cmim w=52u l=52u                         ; 4 pF to VDD holds the load gate drive at RF

* LEVEL-SHIFT DIODE
* The BPD's shift sources sit between VDD and the driver gate, which leaves
* them 0.27 V at ss_hot in the high range. The diode runs at 2 uA/um so that
* its copies stay in saturation there.
Xshift_diode VBS VBS VDD VDD sg13_hv_pmos w=10u l=0.5u ng=1
Xcap_shift VBS VDD cap_cmim w=36u l=36u                   ; 2 pF against the RF on the source gates

.ends bias_d
