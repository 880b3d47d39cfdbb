# The power steps end before the main-stage bias lines settle

## What happened

pin_hi steps the available power at 1.7 GHz in 22 steps of 100 ns and
measures each step over its last 16 carrier periods. On the extracted core at
ss_hot the gain is still falling at the end of the steps near compression,
by about 0.01 dB every 10 ns. In the sign-off run, step 16 (+3 dBm available)
loses 0.023 dB over its last 20 ns. The sweep therefore reads every step
near compression before it has settled, and its output P1dB of 11.45 dBm is
0.26 dB too high.

## Runs

The figures up to the section Fix are from hand ngspice runs of the
sign-off deck of pin_hi (the extracted core, as in the README's results),
one thread each, with only the source, the saved nodes and the ideal hold
sources changed. A hold source is an ideal voltage source from the named net
to ground at the level given, placed in a diagnostic copy of the deck only. Gains are the bench's own
(output power over available power, 16-period windows).

| Run | Corner | Drive | Held nets | Simulated | CPU |
|---|---|---|---|---|---|
| A | ss_hot | -20 dBm for 100 ns, then 0 dBm for 900 ns | none | 1.0 us | 205 s |
| B | ss_hot | -20 dBm for 100 ns, then 0 dBm for 400 ns | vba 0.95646 V, vbb 0.95647 V | 0.5 us | 100 s |
| C | ss_hot | as B | vbp 0.21917 V | 0.5 us | 102 s |
| D | ss_hot | -20 dBm for 100 ns, then -2, -1, 0 and +1 dBm for 700 ns each | none | 2.9 us | 578 s |
| E | ss_hot | pin_hi unchanged | vba, vbb 0.9566 V, vbp 0.21916 V | 2.2 us | 482 s |
| F | ss_hot | pin_hi unchanged | vba, vbb 0.9566 V | 2.2 us | 520 s |
| G | tt | pin_hi unchanged | vba, vbb 0.88902 V, vbp 0.41182 V | 2.2 us | 548 s |
| H | tt | -20 dBm for 100 ns, then -1 and 0 dBm for 700 ns each | none | 1.5 us | 309 s |

Runs B and C hold the nets at the settled levels of run A, and runs E, F
and G at the idle levels of their corner. Idle and settled levels differ by
less than 0.2 mV on every held net. The machine was shared, so the CPU
times are approximate.

## Cause

Under drive the DC level of the driver output X moves, and so does that of
the driver input IN. Both are tied to bias nodes through large capacitors:

- X drives the main-stage gates GA and GB through 22 pF and 30 pF of coupling
  capacitors against 2.4 pF and 3.1 pF of gate, so most of a step in X's DC
  level lands on the gates.
- IN drives the load-pair gates PG1 and PG2 through XCP1 and XCP2 (3.2 pF
  and 2.8 pF).

X moves within 20 ns, through the driver's own self-bias. The gates can only
return to their bias through the gate feeds and the bias lines behind them.
The feeds alone have 18 ns, but the lines are slower. In bias_m the 2 kohm
filter, the replica and, for VBB, the range switch drive the 4 pF filter
capacitor together with the whole of the segment's gate and coupling
capacitance. bias_d's VBP line is in the same position towards the load pair.

In run A, 20 ns after the step to 0 dBm, X is 27.6 mV above its idle level,
GA and GB are 19.7 mV and 20.5 mV above theirs, IN is 15.3 mV lower and PG1
6.8 mV lower. The supply current is 4.5 mA above its settled value and the
gain is up. The gates and lines then return to their idle levels, while X
keeps 19 mV of its shift. Fitted as single exponentials from 30 ns on:

| Net (extracted netlist) | At 20 ns, from idle | Time constant |
|---|---|---|
| vbb, xpa_gb (segment B) | +18.4 mV, +20.5 mV | 130 ns |
| vba, xpa_ga (segment A) | +16.7 mV, +19.7 mV | 107 ns |
| xbm_replica | +7.2 mV | 119 ns |
| vbp, xbpd_pg1 (load pair) | -4.4 mV, -6.8 mV | 150 ns |
| x (driver output, DC level) | +27.6 mV, settling at +19 mV | 143 ns |
| Gain | 0.34 dB above settled | 127 ns |

The reference pins, the bench's mirrors, bias_m's mirror gate, VBS and the
input match move by less than 0.4 mV. The drain follows the supply current
through the choke's DC resistance. A source at X with a fixed DC level gives
no kick, so the main stage driven alone settles with its gate feeds.

Holding the lines shows which one moves the gain. Runs B and C repeat the
0 dBm hold of run A with the main-stage lines or the VBP line held:

| Gain (dB), window ending after the step at | 20 ns | 50 ns | 100 ns | 200 ns | 400 ns |
|---|---|---|---|---|---|
| A, nothing held | 11.596 | 11.528 | 11.441 | 11.342 | 11.274 |
| B, VBA and VBB held | 11.525 | 11.351 | 11.287 | 11.273 | 11.266 |
| C, VBP held | 11.571 | 11.476 | 11.393 | 11.326 | 11.281 |

The settled gain at 0 dBm is 11.259 dB (run A at 900 ns). With VBA and VBB
held the gates settle through their feeds with about 19 ns, and the gain
falls only 0.021 dB between 100 and 400 ns, against 0.167 dB with nothing
held and 0.112 dB with VBP held. The main-stage lines carry most of the
drift and the VBP line the rest.

The same holds in the sweep itself:

| Figure | Sign-off run | F, VBA and VBB held | E, all three held |
|---|---|---|---|
| Gain change over the last 20 ns of step 16 | -0.023 dB | -0.004 dB | -0.002 dB |
| Small-signal gain | 12.280 dB | 12.285 dB | 12.285 dB |
| Output P1dB | 11.45 dBm | 11.22 dBm | 11.19 dBm |
| PAE at P1dB | 14.3 % | 13.8 % | 13.7 % |
| Worst spur up to the step past P1dB | -74.4 dBc | -85.1 dBc | -85.8 dBc |

The held sources raise the small-signal gain by 0.006 dB, most likely
because they also short the lines' RF ripple. With the lines held the spur
figure drops by 11 dB, so pin_hi's spur figure is mostly the gain drift
inside the window, which spreads the carrier into its neighbouring bins.

## Settled figures at ss_hot

Run D holds each level near compression for 700 ns, more than five time
constants, with nothing held:

| Available power | -2 dBm | -1 dBm | 0 dBm | +1 dBm |
|---|---|---|---|---|
| Settled gain, run D | 11.661 dB | 11.486 dB | 11.260 dB | 10.971 dB |
| pin_hi at the end of its step | 11.702 dB | 11.540 dB | 11.331 dB | 11.059 dB |
| pin_hi above settled | 0.041 dB | 0.054 dB | 0.071 dB | 0.088 dB |

Each 1 dB step near 0 dBm leaves a slow part of 0.10 to 0.13 dB that decays
with 126 to 129 ns. pin_hi's small-signal gain (12.28 dB) is settled, and
with it the settled gains of run D cross 1 dB of compression at -0.09 dBm
available. The settled output P1dB at ss_hot is therefore 11.19 dBm, 0.26 dB
below pin_hi's 11.45 dBm. Run E gives the same 11.19 dBm, and puts PAE at
P1dB at 13.7 % against pin_hi's 14.3 %. Both rows are unmet at ss_hot
already, and both move further from their limits.

At tt the effect is smaller and of the opposite sign. X's DC level falls
under drive there, the gates are kicked down by 4 to 5 mV, and the
main-stage lines return with 190 to 240 ns (run H). The settled output P1dB
at tt is 13.28 to 13.30 dBm (runs G and H) against 13.23 dBm from pin_hi.

These runs were made before the fix, on the extracted core. pin_lo and the
other corners were not run then.

## Fix

We now drive the main-stage lines from a low impedance and step the
sweeps faster (design note "The power sweeps took 9 CPU minutes against a
budget of 6").

bias_m gives each line its own replica, made of units. A unit is a 16 um
copy of pa_main's finger at pa_main's idle density (200 uA in the high
range, 65 uA in the low range), and is about 0.9 kohm at ss_hot. VBA has
three units in both ranges. VBB has five units of its own, fed in the high
range only, so VBB no longer passes through a range switch. Both filter
resistors fall from 2 kohm to 100 ohm. In bias_d the VBP filter falls from
2 kohm to 100 ohm as well, and the replica keeps its 200 uA.

| Line | Source before | Source now | Line capacitance | Time constant now |
|---|---|---|---|---|
| VBA, high range | 3.1 kohm, shared with VBB | 0.39 kohm | 31 pF | 12 ns |
| VBB, high range | 3.1 kohm and the range switch | 0.27 kohm | 40 pF | 11 ns |
| VBA, low range | 3.9 kohm | 0.64 kohm | 31 pF | 20 ns |
| VBP, both ranges | 6.5 kohm | 4.3 kohm | about 14 pF | 60 ns |

The sources are AC runs of the bias block alone at 100 kHz at ss_hot on the
schematic, filter included. The line capacitance is pa_main's gate and
coupling capacitance plus the filter capacitor at the wcs corner. pa_main's
own gate feeds are not part of a line and stay as they are.

The same step as run A (-20 dBm for 100 ns, then 0 dBm for 400 ns, hand
runs at ss_hot on the schematic, fits from 30 ns on) shows the gates
returning within about 26 ns in the high range:

| Figure | Old bias blocks | New bias blocks | New, VBA, VBB and VBP held |
|---|---|---|---|
| VBA 20 ns after the step, high range | +14.2 mV | +4.7 mV | 0 |
| GA and GB, decay, high range | 107 and 132 ns | 26 ns | 15 ns |
| Gain 100 ns after the step, above settled, high range | 0.147 dB | 0.022 dB | 0.001 dB |
| GA, decay, low range | 225 ns | 59 ns | 32 ns (VBA and VBP held) |
| Gain 100 ns after the step, below settled, low range | 0.375 dB | 0.037 dB | 0.009 dB (VBA and VBP held) |

In the low range the gates also follow X, whose DC level keeps drifting
with VBP (81 ns), so VBP is now the slowest line in both ranges.

pin_hi and pin_lo now take 22 steps of 70 ns (`benches/pin.inc`). A step
holds five of the main-stage lines' high-range time constants and the
16-period window. The levels are two coarse steps at -20 and -12 dBm
available, then 0.5 dB steps from -6 to +3.5 dBm. On the schematic the
sweeps cross 1 dB of compression at these available powers:

| Corner | pin_hi | pin_lo |
|---|---|---|
| tt | -1.09 dBm | +0.84 dBm |
| ss_hot | -0.42 dBm | +1.81 dBm |
| ss_cold | -2.64 dBm | -0.28 dBm |
| ff_cold | -2.25 dBm | -1.32 dBm |

The last step is therefore at least 1.7 dB past every crossing, and the
fine steps start 3.4 dB below the lowest one, which leaves room for a few
dB more gain.

The replica current is counted in both quiescent rows. The high range draws
1.4 mA more (2.1 mW at tt) and the low range 130 uA more (0.2 mW) for the
two extra VBA units. From the idle bench at tt with 10 mismatch samples on
the schematic:

| Figure | Old bias blocks | New bias blocks |
|---|---|---|
| pq_hi, nominal and worst sample | 94.41 and 98.07 mW | 96.51 and 98.78 mW |
| pq_lo, nominal and worst sample | 27.87 and 29.07 mW | 28.07 and 28.94 mW |
| Output RMS after the supply kick | 0.011 mV | 0.0024 mV |

The mismatch draws follow the netlist, so the worst samples of the two
runs are different draws. The low range keeps 0.06 mW of the 1 mW margin
on the schematic. With one VBA unit in the low range no current is added
there, but the VBA line then makes pin_lo read its P1dB 0.23 dB low at
ss_hot, against 0.09 dB with three units (next section).

The range switch still settles within 1 us (range_switch on the schematic):
within 0.0003 and 0.0026 dB of the final output 1 us after the edges at
ss_cold, 0.0038 and 0.0017 dB at ff_cold, and the high range returns within
0.003 dB.

## Check with the lines held

A diagnostic copy of pin_hi (kept under `build/`) ties VBA, VBB and VBP to
ideal sources through 1 mohm. The sources are set to each net's own
operating point in the same run, and the resistors are closed only for the
transient. All figures are from the schematic:

| Figure | ss_hot | ss_hot, held | tt | tt, held |
|---|---|---|---|---|
| Small-signal gain | 12.829 dB | 12.835 dB | 15.448 dB | 15.456 dB |
| Output P1dB | 11.410 dBm | 11.392 dBm | 13.361 dBm | 13.359 dBm |
| PAE at P1dB | 14.19 % | 14.15 % | 18.37 % | 18.37 % |
| Worst spur up to the step past P1dB | -72.6 dBc | -73.9 dBc | -73.1 dBc | -72.2 dBc |

The output P1dB is within 0.018 dB of the held run and the small-signal
gain within 0.008 dB. PAE is within 0.04 points, where 0.03 dB of output
power is worth 0.1 point. The held sources short the lines' RF ripple and
raise the small-signal gain by 0.006 dB at ss_hot, as in runs E and F, while
the gains of the steps around the crossing agree within 0.001 dB. The
higher threshold of the held run is therefore the whole 0.018 dB at ss_hot.
At tt every held step is 0.004 to 0.008 dB higher.

pin_lo at ss_hot gives 2.954 dBm unheld and 2.994 dBm held, 0.04 dB apart,
but this is two larger errors of opposite sign. With only VBA and VBB held it
gives 3.044 dBm, so the low range's VBA line still reads P1dB 0.09 dB low
(0.23 dB with one unit) and VBP's lag 0.05 dB high. The same split for
pin_hi at ss_hot gives 11.403 dBm with VBA and VBB held, so neither line
moves it by more than 0.02 dB there.

Against the old sweep (22 steps of 100 ns with the old bias blocks, same
schematic):

| Figure | ss_hot, old | ss_hot, new | tt, old | tt, new |
|---|---|---|---|---|
| Small-signal gain | 12.826 dB | 12.829 dB | 15.443 dB | 15.448 dB |
| Output P1dB | 11.566 dBm | 11.410 dBm | 13.306 dBm | 13.361 dBm |
| PAE at P1dB | 14.81 % | 14.19 % | 18.57 % | 18.37 % |

The settled P1dB is 0.16 dB lower at ss_hot and 0.05 dB higher at tt, with
the same signs as runs D, G and H on the extracted core. The 1.4 mA of
replica current costs about 0.3 points of PAE at both corners, because PDC
counts it. Settling takes another 0.3 points at ss_hot and gives back 0.15
at tt.

## What is left

- VBP is still driven from 4.3 kohm, because bias_d's PMOS replica sits
  behind its level shift. Its lag moves pin_lo's P1dB at ss_hot by +0.05 dB
  and pin_hi's by +0.01 dB. A faster VBP needs several times the replica's
  200 uA, in both ranges.
- The low range's VBA line has 20 ns, so a 70 ns step holds three of its
  time constants, not five, and pin_lo reads 0.09 dB low from it at ss_hot.
  More units there cost 65 uA each in the low range's quiescent row.
- pin_lo was checked with the lines held at ss_hot only, and pin_hi at
  ss_hot and tt.
- The extracted core of the new bias blocks is not drawn yet. The figures
  above are from the schematic.

## Check on the drawn core

With the new bias blocks drawn and the output ladder at 18 ohm on a 3 nH
choke, a diagnostic copy of pin_hi (in `build/`, not committed) holds VBA,
VBB and VBP by ideal sources at their operating-point levels and runs on
the extracted core (`signoff sim` of that copy, tt and ss_hot, 2026-12-21).
Against pin_hi in the sign-off run of the same circuit:

| Figure | tt, sign-off | tt, held | ss_hot, sign-off | ss_hot, held |
|---|---|---|---|---|
| Small-signal gain (dB) | 15.948 | 15.954 | 13.332 | 13.337 |
| Output P1dB (dBm) | 13.650 | 13.650 | 11.731 | 11.709 |
| PAE at P1dB (%) | 20.35 | 20.35 | 15.78 | 15.73 |

Every figure is within 0.03 dB (the PAE difference at ss_hot is 0.016 dB),
so the sweeps read settled figures on the extracted core as well.
