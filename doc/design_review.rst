Design review
=============

The plan was reviewed before circuit design by reviewers who had no part in
it and worked concrete cases by hand. The plan was then fixed. A second
reading of the plan and the specification added cases C1 to C4. This table
keeps each finding, what was done about it and the test or run that covers
it. Figures are from the schematic (``signoff run signoff/sutarc.toml`` on
2026-12-20) unless a row says otherwise; the README's results table gives
the same rows on the extracted core.

R16 to R20 come from a review of the plan as revised after the whole
amplifier was built, drawn and modelled (main-stage ceiling study, headline
precedence, low-range options, settled power steps). Their figures are
from the design notes named in each row and the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A choke whose Q = 10 loss at 1.7 GHz is also its DC resistance must
       stay near 3 nH for its DC drop, and then shunts the drain at 0.4 GHz
       (gain about 1 dB there).
     - blocker
     - ind_q10 holds Q = 10 at the transient benches' frequency and takes
       its 0.4 GHz loss as DC resistance. For AC it is a fixed ladder with
       that DC resistance and Q from 8.5 to 11.5 across the band (design
       note "Inductor DC resistance drifted in AC runs"). The choke is 3 nH (7.5 ohm at 0.4 GHz,
       0.75 ohm DC) and is the output ladder's shunt inductance; it was
       6 nH until the frontier study showed that a smaller choke gives more
       output power and band-edge gain (attempts record for p1db_hi,
       attempts 8 and 10).
     - sp_hi with exact points at 0.4 and 2.8 GHz at every corner. gain_hi
       is unmet (pending, 8.22 dB at ss_hot in the README's run); the
       shortfall is at 2.8 GHz, and 0.4 GHz has more than 15 dB at ss_hot
       (stages bench, README).
   * - R2
     - A quarter-width segment A cannot carry the low range's peak current on
       the fixed load line.
     - blocker
     - Segment A is 44% of the width with a RANGE-switched mirror ratio
       (replica at 200 uA high, 100 uA low). Sizing shows that A still needs
       0.69 V of gate swing for 85 mA at ss_hot, which the driver does not
       give.
     - pin_lo at every corner, idle in mismatch. p1db_lo is unmet (pending).
   * - R3
     - The knee and the Q = 10 match loss leave the high-range P1dB near
       11 to 12 dBm at ss_hot.
     - blocker
     - A 3200 um array in 25-finger cells, and the P1dB chain counts
       1.5 dB of compression and the output ladder's loss (0.92 dB with the
       choke in the sizing model). The load line ended at 14 ohm, not
       9 ohm: pin_hi at ss_hot gave 10.1, 10.5, 10.8, 11.2, 11.4 and
       11.6 dBm at 7, 8, 9.15, 10.5, 12 and 14 ohm, because the driver's
       swing limits before the knee (attempts record for p1db_hi).
     - pin_hi at every corner. p1db_hi (11.6 dBm at ss_hot) and pae_hi
       (14.7 %) are unmet (pending).
   * - R4
     - A self-biased driver under a PMOS current source cannot swing the
       main gate far enough, nor feed its capacitance on the up-swing.
     - blocker
     - The load PMOS gates follow the input through cap_cmim (push-pull),
       and a current mirrored from IREF_D into the gate shifts the driver's
       drain below its gate by I x R_F (0.41 V at ss_hot, tt and 0.38 V at
       ff_cold in the high range, operating point of the schematic).
       Without the coupling, P1dB at tt
       fell from 10.6 to 7.4 dBm in a shortened pin_hi (hand run).
     - pin_hi at ss_hot and ss_cold, sp_hi at 2.8 GHz (pending).
   * - R5
     - With the only DC block at RFIN, the damping resistor and the feedback
       resistor set the driver's drain near 1.7 V.
     - major
     - The damping rppd has its own cap_cmim and the DC block sits next to
       the driver gate.
     - idle (transient from zero) and func at every corner: least func gain
       10.6 dB at ss_hot (met).
   * - R6
     - A reference diode at the main stage's density puts IREF_M above
       VDD - 0.3 V at ss_cold.
     - major
     - Both reference pins go into 1 uA/um diodes (L = 2 um) and are mirrored
       inside. Benches feed them from an hv PMOS mirror.
     - iref_headroom_idle, iref_headroom_hi and iref_headroom_lo at every
       corner: least 0.48 V at ss_cold (met).
   * - R7
     - The second harmonic sees about 3 R_L at 3.4 GHz and deepens the
       drain trough.
     - major
     - The first cut's trap was replaced by the output ladder, which leaves
       25 ohm at 3.4 GHz at ff_cold (sizing model) and bounds the peak
       drain voltage without a trap. See C4.
     - pin_hi at ss_hot (p1db_hi), vds_hi at ff_cold: 2.85 V (met, README),
       and 3.08 V at 3 dB of overdrive (crossings document, extracted
       core).
   * - R8
     - An oscillation of the driver's loop, a spur under drive or a narrow
       dip between sweep points fails no row.
     - major
     - Loop break at the driver gate (bpd_loop), own rows for the output
       after a supply kick and for spurs, S-parameters at 100 points a
       decade.
     - bpd_loop_pm at every corner in both ranges (least 74.8 deg at
       ff_cold), vout_rms (at most 0.028 mV against 1 mV), spur_hi and
       spur_lo (at most -68 dBc), all met.
   * - R9
     - Long sweeps on an extracted array would take about 40 minutes a run.
     - blocker from the layout step
     - Gate-feed time constants of 18 ns, 22 steps of 70 ns, faults aimed
       at func, idle and LVS, and the extracted core simulated as its 35
       drawn devices with Magic's wiring capacitance (README, section
       Layout).
     - CPU minutes of each bench at tt on the extracted core in the README.
       pin_hi and pin_lo took about 9 minutes against the plan's 6 in 22
       steps of 100 ns; in 22 steps of 70 ns on settled lines pin_hi takes
       about 4 (R20). CI stays within 30 minutes.
   * - R10
     - The PAE line did not follow from the plan's own efficiency.
     - minor
     - The line was recomputed by the plan (109 mW at 1.35 V, 22%).
     - pin_hi (pae_hi), unmet (pending).
   * - C1
     - The driver cannot swing the main gate 0.6 V from a 1.35 V supply,
       and the gain lines disagree with that drive.
     - blocker
     - Held. At tt the first cut's driver drain moved 0.33 V at P1dB. The
       drain level shift of R4 and the push-pull load are the first fixes
       (P1dB at ss_hot from 7.5 to 9.2 dBm); the main stage still needs
       0.56 V of swing at ss_hot for its peak current.
     - pin_hi at ss_hot (pending).
   * - C2
     - The low range cannot reach 8 dBm with a current-source driver load
       inside 30 mW.
     - blocker
     - Held. The driver's level shift is taken from IREF_D in both ranges
       and the low range runs the driver at 10 mA with segment A at 6 mA.
       P1dB is +1.4 dBm at ss_hot (6.2 at best) with -0.4 dB of
       small-signal gain; the attempts record for p1db_lo gives the budget
       and what is left.
     - pin_lo at ss_hot (pending).
   * - C3
     - Leaves that are each clean in DRC and LVS can still be joined wrongly
       in the core, and the decks would not see it.
     - major
     - signoff/core.toml signs off sutarc_core as one drawn cell with its
       own DRC, LVS and extraction, and every binding row runs on the
       extracted core. The first joined core failed LVS three times on such
       joins (design note "The first joined core failed LVS").
     - LVS in signoff/core.toml (matched), and its planted fault
       gate_feeds_swapped (bias lines of segments A and B swapped between
       bias_m and the array in the drawing), caught by LVS.
   * - C4
     - A trap of 0.3 R_L at 3.4 GHz shunts the drain at 2.8 GHz.
     - major
     - Held in the sizing model: that trap takes 14.5 dB off the 2.8 GHz
       transfer at ss_hot, and the first cut's milder trap still cost
       2.4 dB there. The two-section ladder has no trap; its own 2f0
       impedance keeps the peak drain voltage at 2.49 V at ff_cold.
     - vds_hi at ff_cold (met); gain_hi (pending).
   * - R11
     - With its load capacitive, the driver's Cgd puts w Cgd \|Av\| of input
       conductance on its gate, so a matched source reaches the gate with
       at most -2.4 dB at 2.8 GHz and the chain falls short of 10 dB.
     - blocker
     - Held. in_match is a pi ladder whose last shunt arm is the driver's
       input, with its damping behind a series inductor so that it acts
       only at the bottom of the band. The stages bench shows the driver
       gate at 0.71 of a matched source's voltage at 2.8 GHz at ss_hot,
       against about 0.76 that the input conductance allows. The output
       ladder rises to 24.7 ohm at 2.8 GHz. An hv cascode on the driver
       pushed the driver into triode at ss_hot and was not kept (design
       note "A cascode on the driver has no headroom at ss_hot"). What is
       left is the main gate's Miller capacitance, 7.5 pF at 2.8 GHz.
     - stages and sp_hi at ss_hot. gain_hi is unmet (pending, attempts
       record for gain_hi).
   * - R12
     - The driver is not switched by RANGE, and a 10 mA driver cannot swing
       the whole array's gate in the low range.
     - major
     - The driver's PMOS load is split (950 um always on, 800 um switched
       off by RANGE) and its level shift is a current from IREF_D with a
       RANGE-switched share, so the driver runs at 10 mA in the low range
       and segment A at 6.1 mA. The low range's budget opens the attempts
       record for p1db_lo. Segment B's coupling switch on a DC island was
       not built, because 3300 to 5000 um of switch puts 1.3 to 1.9 pF on
       the driver's output in the high range. A switched shunt capacitor
       behind the output DC block gave 1.3 dB more P1dB and cost 1.1 dB of
       gain_hi, and was not kept.
     - pin_lo at ss_hot (pending), idle at tt with 10 mismatch samples
       (pq_lo met).
   * - R13
     - A cancellation set at ss_hot does not hold at tt or ff_cold, because
       the main stage's third-order term grows with falling temperature.
     - major
     - Held. The block sweeps at four corners show that both stages
       compress at every corner, so no balance is set yet. The main stage
       compresses at its drain (the hv device's soft knee): with its drain
       held at VDD its transfer curve stays within 0.5 dB. The unit
       finger's third-order zero lies at 7.3 uA/um at ss_hot, 7.5 at tt,
       5.7 at ss_cold and 7.6 at ff_cold. A bias law below that zero was
       built and run, and lowered P1dB because the driver cannot give the
       0.73 V pk that it needs (design note "The main stage compresses at
       its drain, not at its gate"). The main stage stays at a fixed
       12.5 uA/um.
     - bpd_sweep and main_sweep at four corners (make targets); ampm_hi at
       every corner (met); p1db_hi (pending).
   * - R14
     - An extracted array of one device a finger would hold about 1,600
       instances and take about 17 minutes a pin run.
     - major
     - One 25-finger cell was drawn and extracted first: Magic gave 25
       instances, and the func deck with pa_main as 800 single-finger
       instances took 162 s against 6.5 s (design note "Magic extracts one
       transistor a finger"). The fingers are drawn as in the schematic, and
       `sutarc/merge.py` joins Magic's 1,589 fingers back into the 35 drawn
       devices, each with its m cells, for `extracted =`.
     - signoff extract (1,589 fingers), the merged netlist (35 devices)
       matched by LVS in every run of signoff/sutarc.toml, and each bench's
       CPU minutes on the extracted core in the README.
   * - R15
     - One L-section from 9.5 to 50 ohm loses about 1 dB and covers only
       1.4 to 2.0 GHz.
     - minor
     - out_match is a two-section low-pass ladder with the drain
       capacitance as its first shunt arm and the 6 nH choke as its shunt
       inductance. The sizing model gives 0.92 dB of loss at 1.7 GHz at
       ss_hot with the choke, and carries a 1.3 dB loss budget into the
       P1dB line.
     - stages at 1.7 GHz, pin_hi at ss_hot (pending).
   * - R16
     - The ceiling study could pick an array that the driver cannot drive.
       Its first candidates for 14.9 to 15.4 dBm (4800 to 6400 um on
       10 ohm) need 0.50 to 0.55 V pk on the gate, 10 to 14 pF of input
       capacitance and 70 to 100 mA pk of RF current from the driver,
       against a driver linear to about 0.45 V pk at its drain (0.35 V pk
       at the gate through the coupling) and about 37 mA pk today. On the
       measured soft knee a driver 0.3 dB compressed at the P1dB drive
       costs 0.7 to 0.8 dB of P1dB, not 0.3.
     - blocker
     - main_sweep drives the stage through the driver's output impedance
       (rdrv, cdrv, drive_db), and the frontier study (``python3 -m
       sutarc.study``) prints each point's P1dB, gate swing, C_in at 1.7
       and 2.8 GHz and w C_in V_g, with the coupling capacitors at about
       3.3 times the gate's input capacitance. Of 29 stage points (3200 to
       6400 um, 6 to 12.5 uA/um, 8 to 14 ohm) only 6400 um at 12.5 uA/um
       reaches 14.5 dBm at about 0.3 V pk, and it idles 79 mA, 118 mW at
       tt for the main stage alone. The array stays at 3200 um.
     - The study's tables in the design note "The high range's output
       power against its quiescent budget" (schematic, ss_hot). p1db_hi on
       the built point: see the README's results (pending).
   * - R17
     - The band-edge gain falls with a wider array, and the precedence
       rule could hide it. At the same total current the main stage's gm
       barely moves while its input capacitance grows from 7.5 pF to 11 to
       14 pF and its wiring from 1.65 to 2.3 to 2.9 pF, so with the driver
       unchanged gain_hi falls from 7.4 dB to 2 to 5 dB.
     - major
     - The driver's size is an axis of the same study (every bpd
       instance scaled by 1 to 1.5), and each whole-amplifier point prints
       P1dB, PAE, least gain from 0.4 to 2.8 GHz, S11 and both quiescent
       powers. No point meets p1db_hi within the other rows. Wider arrays
       lose 1.2 to 5.4 dB of band-edge gain and the S11 row, and a larger
       driver costs gain, PAE and the low range's 30 mW. The point built
       keeps the array and driver and moves the output ladder to 18 ohm on
       a 3 nH choke, which raises P1dB, PAE and band-edge gain together.
     - The frontier table in the same note (22 whole-amplifier points,
       schematic, pin_hi and sp_hi at ss_hot, idle at tt). gain_hi and
       pae_hi on the built point: see the README's results.
   * - R18
     - Segment B at its threshold in the low range breaks the 30 mW row.
       At ss_hot the threshold is about 0.75 V, where the device runs
       2 uA/um (3.5 uA/um at tt), so an 1800 to 4800 um segment B idles 4
       to 14 mA; with a 10 mA driver and 1 mA of bias cells that is 24 to
       31 mW before segment A idles at all.
     - major
     - Any low-range bias of segment B comes from a replica about 0.15 V
       under threshold (at most 0.2 uA/um, under 1 mA), the low range's
       budget is written as a sum at tt with 1 mW of margin, and the
       driver's current is taken from w C_in V_g. Segment B is now biased
       so in the low range: Xlow_b feeds its replica about 8 uA, which puts
       segment B at 0.17 uA/um (0.30 mA) at tt. The budget as a sum and
       the driver's load of 5.5 pF at 1.7 GHz are in the attempts record
       for p1db_lo.
     - ``signoff run signoff/sutarc.toml`` (extracted core, 2026-12-21):
       pq_lo 27.4 mW at tt and 28.6 mW in the worst of 10 samples against
       30 mW (met), p1db_lo 9.71 dBm at ss_hot (met at every corner).
   * - R19
     - A bias line settled to 0.02 dB in 30 ns needs a source near
       250 ohm. 0.02 dB is about 0.5 mV of gate bias at 40 to 48 dB/V; the
       line carries 41 to 55 pF of coupling and gate capacitance; a
       unit-finger replica at 200 uA has about 510 ohm, and with a 1 kohm
       feed the time constant is 62 to 83 ns, so 100 ns steps leave a
       quarter of the shift.
     - major
     - Each line is driven from its own replica of pa_main's finger at
       pa_main's idle density behind a 100 ohm filter: three units for VBA
       (both ranges) and five for VBB (fed in the high range, so VBB has
       no range switch), 1.4 mA more in the high range and 92 uA more in
       the low range, counted in both quiescent rows. VBA and VBB settle
       with 11 to 12 ns at ss_hot in the high range (design note "The
       power steps end before the main-stage bias lines settle"). In the
       low range VBB comes from the same replica at about 8 uA for segment
       B's class-B bias, and that line recovers with about 130 ns.
     - A copy of pin_hi with VBA, VBB and VBP held, on the extracted core
       at tt and ss_hot (2026-12-21, the README's circuit): P1dB within
       0.021 dB, small-signal gain within 0.006 dB and PAE within
       0.014 dB of the sign-off run's pin_hi. The quiescent rows stay met (100.2 and 28.6 mW in the worst
       of 10 samples, README). A held copy of pin_lo at ss_hot reads
       9.68 dBm against the bench's 9.71 dBm, so the low range's sweep is
       not settled (pending, design note "The low range's power steps end
       before VBB settles").
   * - R20
     - The power sweeps move away from their CPU budget. pin_hi takes
       9 CPU minutes on the extracted 3200 um core; a 4800 to 6400 um
       array and longer settled steps would take 13 to 27 minutes a
       corner, and eight such runs alone would fill CI's 30 minutes.
     - minor
     - Fewer steps (a few coarse ones, then 0.5 dB steps through
       compression, P1dB interpolated), the extracted fingers merged into
       drawn cells as now, and each bench's CPU time in the README. The
       pin measurement takes each step's available power from the EMF, so
       any schedule of levels reads alike; it refuses a sweep with fewer
       than five steps, fewer than four below the crossing, no
       small-signal first step, or a meta whose steps disagree with the
       table (tests/test_measure.py). pin_hi takes 22 steps of 70 ns:
       -20 and -12 dBm, then 0.5 dB steps from -6 to +3.5 dBm, each step
       five of the lines' time constants and the 16-period window. pin_lo
       takes 15: -20, -12, -4 and +4 dBm, then 0.5 dB steps from +4.5 to
       +9.5 dBm.
     - ``make results`` on the README's commit: pin_hi 5.12 and pin_lo
       5.23 CPU minutes at tt on the extracted core (README, section
       Benches). The whole CI run's time is printed by
       ``.ci/run`` and given in the README.
   * - R21
     - At 0.4 GHz the drain's harmonics are in band: the low range's drain
       passes 3.3 V at compression; the model's band P1dB reads high.
     - minor
     - None; no row binds there. README and datasheet say so.
     - None run here.
