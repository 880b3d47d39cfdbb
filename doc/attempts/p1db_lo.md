# p1db_lo: low-range output P1dB at 1.7 GHz

The row asks for at least 8 dBm of output P1dB in the low range at every
corner, and ss_hot binds. The low range must also stay within 30 mW of
quiescent power at tt, in each of the 10 mismatch samples. Attempts 1 to 3
are on the schematic, and each later section names the netlist it ran on.

## Budget

We wrote the budget before the first attempt, at ss_hot with the first cut's
output network (the L-match to 9 ohm with its trap, from the sizing model)
and the first cut's operating point (hand op and AC runs of the func deck at
ss_hot with RANGE low).

| Line | Value |
|---|---|
| Output power at RFOUT | 8 dBm (6.3 mW) |
| Output network loss, choke included | 1.2 dB, so 9.2 dBm (8.4 mW) at the drain |
| Load line at the drain | 8.4 + j1.3 ohm |
| Fundamental drain voltage and current | 0.38 V pk, 45 mA pk |
| Peak drain current | 87 mA, from a truncated cosine with 9 mA of idle |
| Segment A | 1400 um, 9.0 mA idle (6.4 uA/um); 62 uA/um at the peak |
| Segment A gate swing for the peak | 0.53 V pk with the drain at its 0.97 V minimum, 0.70 V pk at the knee density |
| Driver output load | 5.5 pF at 1.7 GHz, of which 1.7 pF is segment B's cut-off gate through its coupling capacitors |
| Driver swing and current | 0.58 to 0.77 V pk at its drain (coupling ratio 0.91), so 34 to 45 mA pk into 5.5 pF |
| Driver current | 7 mA idle, drain at 0.90 V, 0.45 V below VDD |
| Quiescent power at tt | 7.0 mA driver, 10.1 mA segment A, 0.4 mA bias cells, 0.4 mA references: 28.0 mW at 1.55 V, worst mismatch sample 29.3 mW |

The idle bench takes pq_lo with its 50 mV supply kick still applied, at
1.55 V. With the 1.3 mW spread of the mismatch samples, the nominal figure
must stay at or below 28.7 mW, which is 18.5 mA in all. The first cut uses
18.0 mA, so the low range has about 0.5 mA to give to any change.

The small-signal chain at ss_hot shows where the gain goes (AC at 1.7 GHz,
ratios of voltage amplitudes):

| Stage | Gain |
|---|---|
| Matched source to driver gate | 0.78 |
| Driver, gate to drain | 1.04 |
| Coupling to segment A's gate | 0.91 |
| Segment A into the drain load | 0.60 |
| Drain to RFOUT | 2.09 |
| Source to RFOUT | 0.93 (-0.7 dB) |

Two facts follow. The pin_lo sweep stops at +8 dBm of available power, so
the output P1dB can only be found if the small-signal gain is at least 1 dB,
and in practice a few dB more, because the gain falls gradually from the
first step. The first cut's chain has
-0.7 dB. Second, the 7 mA driver sits with its drain 0.45 V below VDD and
its PMOS load near the edge of saturation, so its up-swing stops near
1.08 V (pin_lo at ss_hot, step at +8 dBm), and the array's gate cannot get
the 0.53 to 0.70 V it needs.

## Options

- Driver current (RANGE switches the second PMOS load). About 10 mA in the
  low range costs 4.7 mW at 1.55 V, which must come out of segment A.
  With the driver at 10 mA and segment A at 70 % of its present idle, the
  small-signal chain stays at 0.94 (AC at ss_hot, with the level shift of
  attempt 1): the driver gains 1.9 dB and segment A loses 1.6 dB.
- Opening segment B's coupling path. With B's coupling removed outright,
  the driver's gain rises from 1.04 to 1.55 and the chain by 3.0 dB (AC at
  ss_hot). In the high range B's gate is about 14 ohm at 1.7 GHz, so a
  series switch needs 1 to 1.5 ohm. The hv NMOS gives 5.0 kohm um at
  ss_hot with the gate at VDD (hand op run of one 100 um cell), so the
  switch is 3300 to 5000 um wide and puts 1.3 to 1.9 pF of junction on
  each side of its island (0.38 fF/um). That loads the driver in the high
  range, where gain_hi is already short at 2.8 GHz.
- Raising the load line with a switched shunt capacitor. In the L-match a
  shunt capacitor on the 50 ohm side only lowers the drain's resistance,
  so the switch must hold part of the shunt arm in the high range and
  release it in the low range. Moving the arm from 4.45 to 2.0 pF gives the
  drain 15.3 - j10.1 ohm and 3.4 dB more output for the same drain current
  at ss_hot (sizing model). The peak drain current for 8 dBm falls from 87
  to 58 mA and segment A's gate swing from 0.53 to about 0.4 V. The
  switch's on-resistance sits in series with the arm in the high range:
  with the arm at RFOUT and out_match's arms refitted to 9 ohm, a 1500
  to 5000 um switch costs 0.15 to 0.6 dB at 1.7 GHz and 1.3 to 2.5 dB at
  2.8 GHz in the high range at ss_hot (sizing model with the switch's
  simulated on-resistance and off capacitance), and the off switch's capacitance
  leaves part of the arm in the low range.
- Segment B biased near cut-off in the low range. At the same total
  current this would raise the chain by 2.4 dB (AC at ss_hot, both
  segments at 3.4 uA/um), but the architecture keeps segment B idle in the
  low range, and finding R12 of the design review shows the driver's swing
  short for it.

We took the driver's level shift first, because the driver's drain sat
0.45 V below VDD, then the current split between the driver and segment A,
then the switched shunt. Each attempt below was run with
`signoff sim signoff/sutarc.toml pin_lo --corner ss_hot` on the schematic.
The stage figures come from a shortened hand copy of that deck (30 ns
steps, with the driver gate and segment A's gate saved), read as
fundamental ratios at each step.

## Attempt 1

Change: the driver's drain level shift is taken from IREF_D instead of a
resistor to VDD, and it is on in both ranges (0.48 mA, plus 0.12 mA in the
high range, through the 700 ohm feedback resistor). The first PMOS load was
narrowed from 700 to 650 um so that the driver still draws 7 mA in the low
range. The driver's drain at ss_hot in the low range moved from 0.90 to
0.57 V (hand op run of the func deck).

| Figure | Before (first cut) | After |
|---|---|---|
| op1db_dbm | -3.50 | -2.63 |
| gain_ss_db | -0.72 | -0.31 |
| vds_peak_v | 1.47 | 1.48 |
| spur_dbc | -68.5 | -73.9 |

The up-swing is no longer the limit. At 0 dBm of available power the
driver's drain swings only 0.24 V pk, but the driver's gain has already
fallen from 1.09 to 0.96, and its drain's mean has dropped from 0.574 to
0.532 V. This is the self-bias compressing: as the swing grows, the NMOS's
mean current rises and the feedback lowers its gate until the mean matches
the load again. Segment A's own gain falls from 0.60 to 0.54 by +4 dBm and
recovers to 0.61 only at +8 dBm, so nothing cancels the driver's
compression in the low range.

## Attempt 2

Change: the low range's current is moved from segment A to the driver. The
first PMOS load goes to 950 um (10 mA with the shift) and the second to
800 um, so that the high range keeps its 18 mA; the load gates' coupling
capacitors follow the widths. Segment A's low-range replica current
(`ilo` in bias_m) goes from 100 to 65 uA, which takes segment A from 9.0 to
6.1 mA at ss_hot. The low range draws 17.4 mA at tt, as the first cut did.

| Figure | Before (attempt 1) | After |
|---|---|---|
| op1db_dbm | -2.63 | +1.44 |
| gain_ss_db | -0.31 | -0.43 |
| vds_peak_v | 1.48 | 1.63 |
| spur_dbc | -73.9 | -72.2 |

The driver's small-signal gain rose from 1.09 to 1.39 and segment A's fell
from 0.60 to 0.49, so the small-signal chain hardly moved. The driver now
compresses more slowly (1.28 at 0 dBm) while segment A expands from
+1 dBm on (0.57 at +8 dBm). At the P1dB step the driver's drain swings from
0.16 to 0.97 V, which is the whole room between the NMOS's triode edge and
the PMOS load's at 1.35 V. Segment A's gate gets about 0.36 V pk of that,
against the 0.53 to 0.70 V that 87 mA at 9 ohm needs.

## Attempt 3

Change: the switched shunt of the options above, as its own block at RFOUT
(after out_match's DC block), with out_match refitted around it so that
the high range still sees 9 ohm at tt.

| Part | Value |
|---|---|
| out_match shunt arm | 4.45 pF to 2.0 pF |
| out_match series arm | 1.755 nH to 1.933 nH |
| Switched arm | 2.45 pF cap_cmim to an hv NMOS of 3000 um (30 cells of 100 um), source at VSS |
| Off-state bias | 100 kohm rppd from the switch's drain to VDD, so that the RF on the arm never forward-biases the junction |
| Gate drive | its own two hv inverters from RANGE, on in the high range |

| Figure | Before (attempt 2) | After |
|---|---|---|
| op1db_dbm | +1.44 | +2.76 |
| gain_ss_db | -0.43 | +1.61 |
| vds_peak_v | 1.63 | 1.74 |
| spur_dbc | -72.2 | -72.2 |

The low range gained 2.0 dB of small-signal gain, and the output reached
7.2 dBm at +8 dBm of available power. The gain still falls steadily from the
first step, as the driver's self-bias compresses. The high range paid for
it: func at ss_hot fell from 10.87 to 10.55 dB, and sp_hi's least gain from
0.4 to 2.8 GHz fell from -0.76 to -2.10 dB at ss_hot and from 3.10 to
1.99 dB at tt (signoff sim func and sp_hi, schematic). The sizing model
places most of that 2.8 GHz loss on the arm's position behind the DC
block, not on the switch. With the same switch at out_match's own shunt
node it costs 0.05 dB at 1.7 GHz and 0.65 dB at 2.8 GHz in the high range, for
2.9 dB in the low range (3000 um, 1.5 pF fixed and 2.95 pF switched, at
ss_hot).

We did not keep attempt 3. Its cost at 2.8 GHz falls on gain_hi, and its
values are tied to the present L-match. The circuit
stands as after attempt 2.

## Where it stood after attempt 3

p1db_lo stayed unmet. The best figure kept was +1.44 dBm at ss_hot (attempt
2); attempt 3 reached +2.76 dBm. The row is lost in two places:

- Small-signal gain. The pin_lo sweep ends at +8 dBm of available power,
  so 8 dBm of output P1dB needs at least 1 dB of small-signal gain, and a
  few dB more in practice. Within 30 mW the low range has -0.4 dB with the present
  output network, and a raised load line is the only change we found that
  adds gain at no current.
- The driver's swing. At 1.35 V the driver's drain has about 0.4 V pk
  each way, so segment A's gate gets about 0.36 V pk. At 9 ohm segment A
  needs 0.53 V or more for the peak current. A load line near 15 ohm
  brings that to about 0.4 V.

The next attempt would put the switched part of the shunt arm at the
output ladder's own shunt node on the 50 ohm side, refitted with the
ladder, and then set segment A's low-range bias from the low range's own
block sweep so that its expansion cancels the driver's compression, as the
high range does.

## Figures after attempt 3

Schematic, `signoff sim signoff/sutarc.toml BENCH --corner CORNER`, with
the circuit after attempt 2.

| Bench | Corner | Figures |
|---|---|---|
| pin_lo | ss_hot | P1dB +1.44 dBm, small-signal gain -0.43 dB, peak Vds 1.63 V, spur -72.2 dBc |
| pin_lo | tt | P1dB +4.66 dBm, small-signal gain 2.90 dB, peak Vds 1.85 V, spur -73.8 dBc |
| pin_lo | ff_cold | P1dB +6.21 dBm, small-signal gain 6.27 dB, peak Vds 1.91 V, spur -76.2 dBc |
| sp_lo | tt | K at least 5.98, delta at most 0.754 |
| sp_lo | ff_cold | K at least 5.50, delta at most 0.803 |
| idle | tt | pq_lo 27.85 mW (worst of 10 mismatch samples 28.96 mW), pq_hi 94.09 mW (97.91 mW), reference headroom 0.709 V |
| idle | ss_cold | pq_lo 23.43 mW, pq_hi 79.84 mW, reference headroom 0.477 V |

The first cut gave -3.5, -0.3 and 1.8 dBm of P1dB at ss_hot, tt and
ff_cold, and 28.0 mW (29.3 mW worst sample) of pq_lo at tt.

## After the broadband networks and the 14 ohm load line

The output ladder and p1db_hi's attempt 5 raised the load line for both
ranges. The whole sign-off run on that circuit (`signoff run
signoff/sutarc.toml`, schematic, 2026-12-20) gave p1db_lo of 2.13 dBm at
ss_hot, 4.55 at tt, 4.33 at ss_cold and 5.78 at ff_cold, so the row stays
unmet with 2.13 dBm at ss_hot as its best figure.

## On the drawn core

With the core drawn and every bench on its extracted netlist
(`signoff run signoff/sutarc.toml`, 2026-12-21, after gain_hi's attempt 4),
p1db_lo is 0.75 dBm at ss_hot, 3.32 at tt, 2.77 at ss_cold and 4.85 at
ff_cold. The low range lost more than the high range: at tt its 1.7 GHz
S21 fell from 5.38 dB on the schematic without wire loads to 4.25 dB on the
extracted core before the attempt, and hand runs of sp_lo with Magic's
wiring capacitors taken out by group (tt, extracted) gave:

| Wiring left out | S21 at 1.7 GHz |
|---|---|
| none | 4.25 dB |
| every wiring capacitor | 7.53 dB |
| those on the main gates (GA, GB) | 5.80 dB |
| main gates to VSS only | 5.10 dB |
| those on the driver output (X) | 5.40 dB |
| drain to gate only | 4.88 dB |

Segment B is off in the low range, but its gate line and coupling
capacitors still hang on the driver's output, so the whole gate wiring of
the array loads a driver that runs at 10 mA. The row stays unmet, with
2.13 dBm (schematic) as its best figure and 0.75 dBm on the netlist that
signs it.

## Budget at tt within 30 mW

The row's quiescent limit is judged at tt in 10 mismatch samples, and the
samples of the sign-off runs spread about 1.1 mW above the nominal figure
(the worst of 10 is sample 3 or sample 10, set mostly by the driver's load
mirror). With 1 mW of margin the nominal low range must therefore stay near
27.9 mW, or 18.0 mA at the 1.55 V that the idle bench holds after its
supply kick. The sum of the built point (hand op run of the idle deck at tt,
RANGE low, on the extracted core of the new drawing) is:

| Part | Current | Power at 1.55 V |
|---|---|---|
| Driver (load pair 10.9 mA, level shift 0.48 mA) | 11.34 mA | 17.6 mW |
| Segment A, 1400 um at 3.7 uA/um | 5.15 mA | 8.0 mW |
| Segment B, 1800 um at 0.17 uA/um (class B) | 0.30 mA | 0.5 mW |
| Bias cells (bias_m 0.25 mA with the VBA replica's 141 uA and Xlow_b's 8 uA, bias_d 0.22 mA) | 0.47 mA | 0.7 mW |
| References into IREF_D and IREF_M | 0.40 mA | 0.6 mW |
| Sum | 17.66 mA | 27.38 mW |

The worst of the 10 samples is 28.64 mW (`signoff sim signoff/sutarc.toml
idle --corner tt`, extracted core), so the 1 mW margin holds.

The driver's current follows from what it drives. At 1.7 GHz in the low
range at tt, the driver's output sees 5.52 pF and 7.1 mS (hand AC run on the
extracted core, with the coupling capacitors and the wiring of node X split
off behind probe sources): 2.50 pF through segment A's coupling capacitors,
2.50 pF through segment B's (its gate near cut-off and its gate lines
included) and 0.52 pF of wiring on X. At the 0.44 V pk that segment A's
gate needs at the low range's P1dB, w C V is 26 mA pk. The load pair pushes
on the up-swing through its coupling capacitors, so the driver carries that
swing from 11 mA of idle, but not from 10 mA with segment B's gate held off
and unused, which is where the earlier attempts stopped.

## Attempt 4

Change: segment B is biased in the low range by its own replica about
0.15 V under its threshold instead of being held off. Xlow_b feeds
replica_b about 10 uA from the PMOS mirror in both ranges, and the pull-down
on VBB is removed. The array's drain at VDD lifts the replica's 0.12 uA/um
to about 0.2 uA/um in segment B (0.3 mA at tt), so segment B conducts on
the peaks and shares the peak current with segment A (class B), as the
architecture allows.

Runs: `signoff sim signoff/sutarc.toml pin_lo --corner ss_hot` on the
extracted core of the previous drawing, then copies of that run's deck with
the change edited into the extracted netlist and the sweep carried on to
+6.5 dBm available (the sign-off deck stopped at +3.5 dBm, where this
change no longer compresses by 1 dB). Quiescent power from a hand op run of
the idle deck at tt with RANGE low.

| Figure | Before | After |
|---|---|---|
| op1db_dbm, ss_hot | 2.07 | 6.01 |
| gain_ss_db, ss_hot | 2.56 | 3.22 |
| quiescent power at tt, nominal | 28.07 mW | 28.68 mW |

Per-step fundamentals of the driver's input and output and of both
segments' gates (a copy of the deck with those nodes saved) show where the
row was lost. Before the change the driver's gain fell from 1.19 to 0.83
over the sweep while the main stage stayed flat at 1.00 to 1.05, so nothing
cancelled the driver's self-bias compression. With segment B in class B the
main stage's gain rises from 1.08 to 1.33, which cancels part of it. The
nominal power leaves no room for the 1.1 mW spread of the samples, so the
change cannot stand alone.

## Attempt 5

Change: segment A's low-range replica current from 65 to 60 uA a unit
(Xlow from 156 to 143 um), on top of attempt 4. Same runs.

| Figure | Before | After |
|---|---|---|
| op1db_dbm, ss_hot | 6.01 | 6.43 |
| gain_ss_db, ss_hot | 3.22 | 2.93 |
| quiescent power at tt, nominal | 28.68 mW | 27.83 mW |
| quiescent power at tt, mismatch sample 3 | | 28.92 mW |

A lower segment A lets the main stage expand more, which lifts the P1dB
while the small-signal gain falls.

We then found that the board's reference mirror in `benches/board.spice`
gave only 180 uA at ss_hot and 196 uA at tt with the pin at 0.88 V, because
its 40/2 diode needed its gate below ground for 200 uA. The mirror was
widened to 320/2 (199 uA at every corner, hand op runs), a correction of
the bench and not an attempt. With it, the same copies read 2.45 dBm before
attempt 4 and 6.63 dBm after attempt 5 at ss_hot, and 28.33 and 27.95 mW
at tt.

## Attempt 6

Change: low-range current moves from segment A to the driver. The first
load of the driver grows from 19 to 21 cells of 50 um (XMP1, 11 mA with the
shift in the low range) and the second shrinks from 8 to 7 cells of 100 um
(XMP2), so the high range keeps 1750 um of load. The coupling capacitors
follow the widths (3.5 and 2.4 pF). Segment A's low-range replica current
goes from 60 to 46 uA a unit (Xlow 110.5 um, Xhigh 369.6 um, which keeps
480 um for the high range).

The split was taken from a frontier table of design points, each a copy of
the sign-off decks on the extracted core of the previous drawing with the
corrected board mirror, pin_lo at ss_hot with the sweep carried to
+9.5 dBm, and a hand op run of the idle deck at tt:

| Segment A (uA a unit) | Driver's first load | pq_lo at tt | op1db_dbm at ss_hot | gain_ss_db at ss_hot |
|---|---|---|---|---|
| 60 | 950 um | 27.95 mW | 6.63 | 3.21 |
| 52 | 950 um | 26.66 mW | 7.66 (8.04 with VBB held) | 2.71 |
| 52 | 1050 um | 28.25 mW | above 8.7, no crossing by +6.5 dBm | 3.12 |
| 46 | 1050 um | 27.38 mW | 9.70 | 2.74 |
| 39 | 1050 um | 26.28 mW | 10.60 (10.37 with VBB held) | 2.20 |
| 39 | 1100 um | 27.07 mW | 10.62 | 2.42 |

The fourth step of those copies came out at +4 dBm instead of 0 dBm,
because ngspice 45 took the coarse-step comparison as true at the boundary.
Their crossings were read from the other steps, and the bench now keeps
half a step of room in that comparison. A larger driver share raises both
the P1dB and the gain, and a smaller segment A trades gain for P1dB. We
built the 46 uA and 1050 um point: it keeps about 2.7 dB of small-signal
gain at ss_hot, and its 27.38 mW at tt leaves 1.6 mW below 29 mW for the
spread of the mismatch samples (1.1 to 1.3 mW in the sign-off runs).
The same copies gave 12.70, 12.44 and 13.24 dBm at tt, ss_cold and ff_cold,
and sp_lo's least K of 14.5 (tt) and 12.6 (ff_cold) with |Delta| at most
0.886.

## The built point on the drawn core

Attempt 6 was drawn again (1,977 fingers in 35 devices, DRC and LVS clean
in `signoff run signoff/core.toml`) and signed with `signoff run
signoff/sutarc.toml` on 2026-12-21, extracted core:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| op1db_dbm (pin_lo) | 12.80 | 9.71 | 12.25 | 13.13 |
| vds_peak_v (pin_lo) | 2.39 | 1.86 | 2.11 | 2.57 |
| spur_dbc (pin_lo) | -71.1 | -66.8 | -68.5 | -69.6 |
| k_min (sp_lo) | 14.5 | 16.9 | 13.1 | 12.7 |

pq_lo is 27.38 mW at tt, and 28.64 mW in the worst of the 10 mismatch
samples (sample 10). p1db_lo is met at every corner, and the row leaves the
pending list. The gain rises by 0.2 to 0.3 dB before it falls, and the
AM-PM of the low range (no row) reaches 6.6 deg at ss_hot and 12.1 deg at
tt.

pin_lo's sweep now takes 15 steps (-20, -12, -4 and +4 dBm, then 0.5 dB
steps to +9.5 dBm), 5.23 CPU minutes at tt. A copy of pin_lo with VBA, VBB
and VBP held reads 9.68 dBm at ss_hot, so the bench reads 0.032 dB high
(0.16 dB with the 23-step sweep the first run of this point used).
Segment B's low-range line is slower than a 70 ns step, and that item stays
on the pending list (design note "The low range's power steps end before
VBB settles").
