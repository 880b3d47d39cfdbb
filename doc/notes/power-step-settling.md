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

All figures below are from hand ngspice runs of the sign-off deck of pin_hi
(the extracted core, as in the README's results), one thread each, with only
the source, the saved nodes and the ideal hold sources changed. A hold source
is an ideal voltage source from the named net to ground at the level given,
placed in a diagnostic copy of the deck only. Gains are the bench's own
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

The other corners, pin_lo and the schematic were not run.

## Fix

Nothing is changed yet. There are two ways to get settled figures.

Longer steps. After a step of length T the slow part left is 0.10 to 0.13 dB
times exp(-T / 128 ns), plus what earlier steps leave. Near P1dB the gain
falls 0.23 to 0.29 dB per dB of drive, so the P1dB error is about four times
the gain error. The rows for 200 to 400 ns are estimates from the fitted
decay, not sweeps. At tt the lines are slower but the error is smaller, and
400 ns steps leave about 0.02 dB there as well.

| Step | Gain error near P1dB | P1dB error at ss_hot | pin_hi CPU at tt |
|---|---|---|---|
| 100 ns | 0.07 dB (run D) | 0.26 dB (run D) | 9 min |
| 200 ns | 0.03 dB | 0.12 dB | 18 min |
| 300 ns | 0.011 dB | 0.05 dB | 27 min |
| 400 ns | 0.005 dB | 0.02 dB | 36 min |

pin_hi and pin_lo share the step, so 400 ns steps at four corners would add
about 220 CPU minutes to the sign-off run, against the 103 CPU minutes that
the whole CI run takes now. Only the steps within a few dB of compression
need the dwell, but compression falls at a different step for each range
and corner.

A faster line. The time constant of VBA and VBB is set by the 2 kohm filter
(2.2 kohm at wcs), the replica's own impedance and the VBB switch, against
the 4 pF filter capacitor and the segments' 24 pF and 33 pF. In run A the
replica rises 7.2 mV for the 8.8 uA that the two lines return, so it looks
like about 0.8 kohm, shared by both lines, and the switch adds about
0.35 kohm. Settling a 100 ns step to 1 % needs about 20 ns, six times faster
than now. Smaller filter resistors alone cannot reach that, because the
replica's 0.8 kohm into both lines still gives about 55 ns. A stiffer source
is needed as well, for example a replica with five times the current at the
same density (about 1 mW more idle power at 1.35 V, where the high-range
quiescent row has 22 mW of margin) or a follower. Either lets more of the
replica's noise and RF ripple through to the gates, and the VBB switch and
the 1 us settling after a RANGE edge must be checked again. The VBP line
accounts for only 0.03 dB of the P1dB error (runs E and F) and can stay.
