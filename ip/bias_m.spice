.subckt bias_m IREF_M RANGE RANGE_B VBA VBB VDD VSS
* Junction areas and perimeters are left out, so the kit subcircuits compute them from w, l and ng.

* RANGE INVERTER
Xinv_p RANGE_B RANGE VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2              ; 0.3 pF of BPD switch gates
Xinv_n RANGE_B RANGE VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1

* INPUT MIRROR
* The 10 um fingers are shared out 20 : 9 : 1.
Xin IREF_M IREF_M VSS VSS sg13_hv_nmos w=200u l=2u ng=20                 ; 1 uA/um keeps IREF_M at 0.88 V at ss_cold, long L against DIBL
Xout diode_drain IREF_M VSS VSS sg13_hv_nmos w=90u l=2u ng=9             ; 90 uA into the PMOS diode
Xsink mirror_gate IREF_M VSS VSS sg13_hv_nmos w=10u l=2u ng=1            ; 10 uA through Xshift

* PMOS MIRROR
* The 10 uA sink drops 0.35 V across Xshift, so the diode drain sits above its gate.
* Xout and Xdiode then see drain voltages close to those of Xin and Xlow, which keeps the ratio within 2 % over corners.
Xdiode diode_drain mirror_gate VDD VDD sg13_hv_pmos w=80u l=1u ng=16     ; 100 uA at 1.25 uA/um, low saturation voltage
Xshift diode_drain mirror_gate VSS rppd w=1u l=134u                      ; 35 kohm
Xbypass diode_drain mirror_gate cap_cmim w=36u l=36u                     ; 2 pF lifts the diode loop phase margin above 90 degrees

* Widths are 80 um per 100 uA of Xdiode's current: 65 uA (Xlow) in the low range,
* 200 uA with Xhigh in the high range. The low range's 65 uA idles segment A at
* 6 mA (ss_hot), which leaves room for a 10 mA driver within the low range's
* quiescent power. Literal widths, so that LVS reads them as drawn.
Xlow replica mirror_gate VDD VDD sg13_hv_pmos w=52u l=1u ng=16
Xhigh replica high_gate VDD VDD sg13_hv_pmos w=108u l=1u ng=16

* Xhigh is switched at its gate, so no switch sits in its current path and takes its drain headroom.
Xpass_n high_gate RANGE mirror_gate VSS sg13_hv_nmos w=2u l=0.45u ng=1   ; gate charge only
Xpass_p high_gate RANGE_B mirror_gate VDD sg13_hv_pmos w=2u l=0.4u ng=1
Xpullup high_gate RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* REPLICA
Xreplica replica replica VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4         ; pa_main unit finger

* VBA LINE
* pa_main hangs 24 pF (segment A) and 33 pF (segment B) of gate and coupling capacitance on these lines behind its feeds.
* The filter resistors are kept at 2 kohm so that both lines still settle within 1 us of a RANGE edge.
Xfilter_a replica VBA VSS rppd w=1u l=7.7u                               ; 2 kohm
Xcap_a VBA VSS cap_cmim w=52u l=52u                                      ; 4 pF

* VBB LINE
* The well of Xgate_p is tied to the replica node to remove its body effect.
* With the well at VDD the gate is too weak near 0.9 V, and VBB takes 1.5 us to settle at ss_cold.
Xgate_n vbb_feed RANGE replica VSS sg13_hv_nmos w=10u l=0.45u ng=2
Xgate_p vbb_feed RANGE_B replica replica sg13_hv_pmos w=80u l=0.4u ng=8  ; 0.5 kohm near 0.95 V at ss_cold
Xfilter_b vbb_feed VBB VSS rppd w=1u l=7.7u                              ; 2 kohm
Xcap_b VBB VSS cap_cmim w=52u l=52u                                      ; 4 pF
Xpulldown VBB RANGE_B VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2            ; discharges 33 pF of segment B gate in 0.2 us

.ends bias_m
