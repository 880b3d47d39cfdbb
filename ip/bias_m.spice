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

* Xhigh and Xhigh_b are switched at their gate, so no switch sits in their current path and takes its drain headroom.
Xpass_n high_gate RANGE mirror_gate VSS sg13_hv_nmos w=2u l=0.45u ng=1   ; gate charge only
Xpass_p high_gate RANGE_B mirror_gate VDD sg13_hv_pmos w=2u l=0.4u ng=1
Xpullup high_gate RANGE VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* REPLICAS
* pa_main hangs 24 pF (segment A) and 33 pF (segment B) of gate and coupling capacitance on these lines behind its feeds.
* Each line has its own replica of 16 um units, each a copy of pa_main's finger at its idle current:
* 200 uA in the high range and 46 uA in the low range (segment A at 4.7 mA at ss_hot, which leaves the
* low range's current to an 11 mA driver). The PMOS sources take 80 um per 100 uA, so a unit needs
* 37 um of Xlow, 160 um of Xlow and Xhigh together, or 160 um of Xhigh_b.
* A unit is about 0.9 kohm at ss_hot in the high range, and with the 100 ohm filters both lines settle with about 12 ns.
* Literal widths, so that LVS reads them as drawn.

* VBA LINE
* Three units in both ranges. One unit would leave the low range's line at about 56 ns, which the
* 70 ns power steps do not settle; the other two cost 92 uA there.
Xlow replica mirror_gate VDD VDD sg13_hv_pmos w=110.5u l=1u ng=34        ; 3.25 um fingers
Xhigh replica high_gate VDD VDD sg13_hv_pmos w=369.6u l=1u ng=66        ; 5.6 um fingers, so Xlow and Xhigh keep 480 um together
Xreplica replica replica VSS VSS sg13_hv_nmos w=48u l=0.45u ng=12        ; three units
Xfilter_a replica VBA VSS rppd w=2u l=0.5u                               ; 100 ohm
Xcap_a VBA VSS cap_cmim w=52u l=52u                                      ; 4 pF

* VBB LINE
* Five units in the high range. In the low range Xlow_b alone feeds the
* replica at 0.1 uA/um, and the array's drain at VDD lifts that to about
* 0.17 uA/um in segment B at tt, 0.15 V under its threshold, so segment B
* conducts on the peaks only (class B). Xlow_b stays on in the high range,
* where it adds 1 %. Its 4 um length gives the fingers room for their straps.
Xhigh_b replica_b high_gate VDD VDD sg13_hv_pmos w=400u l=1u ng=80 m=2
Xlow_b replica_b mirror_gate VDD VDD sg13_hv_pmos w=30u l=4u ng=12     ; 8 uA at tt
Xreplica_b replica_b replica_b VSS VSS sg13_hv_nmos w=80u l=0.45u ng=20  ; five units
Xfilter_b replica_b VBB VSS rppd w=2u l=0.5u                             ; 100 ohm
Xcap_b VBB VSS cap_cmim w=52u l=52u                                      ; 4 pF

.ends bias_m
