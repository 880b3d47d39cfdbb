# p1db_hi: high-range output P1dB at 1.7 GHz

The specification's limit is at least 13 dBm at every corner, and ss_hot
binds. Every figure below is from the schematic, made by `signoff sim
signoff/sutarc.toml pin_hi --corner ss_hot` unless its attempt says
otherwise. The starting point is the first cut, with pa_main at 12.5 uA/um
(replica at 200 uA) and an 800 um driver on an 1800 um PMOS load.

| Run | Gain (dB) | P1dB (dBm) | PAE (%) | AM-PM (deg) | Peak Vds (V) |
|---|---|---|---|---|---|
| First cut | 10.63 | 9.19 | 8.26 | 0.47 | 1.70 |
| Attempt 1 | 7.68 | 7.66 | 6.75 | 1.60 | 1.86 |
| Attempt 2 | 7.49 | 8.03 | 6.19 | 1.04 | 1.84 |
| Attempt 3 | 10.68 | 9.07 | 8.12 | 0.55 | 1.71 |

None of the attempts is kept. The branch holds the first cut's circuit.

## Where the power is lost

The block sweeps of the first cut at ss_hot (`signoff sim benches/design.toml
bpd_sweep --corner ss_hot` and `main_sweep`, schematic) show that both stages
compress, so their third-order terms add instead of cancelling as the
condition A_v,bpd,3 = -A_v,main,3 asks ("An 0.4-2.8 GHz CMOS Power Amplifier
With On-Chip Broadband-Pre-Distorter (BPD) Achieving 36.1-38.6% PAE and
21 dBm Maximum Linear Output Power", Section II.B). Fitted as
out/in = g1 (1 + c3 |v_in|^2) over the steps within 1 dB of small signal, the
driver gives c3 = -0.67 + 0.66j per V^2 and the main stage in the amplifier
gives -0.96 - 0.36j per V^2. The AM-PM cancels, the AM-AM does not. The same
holds at every sweep corner (`make bpd_sweep`, schematic, first cut):

| Corner | Driver c3 (1/V^2) | Main stage in place c3 (1/V^2) | Amplifier c3 (1/V^2 at the EMF) |
|---|---|---|---|
| tt | -1.17 + 1.46j | -0.57 - 0.39j | -0.31 + 0.02j |
| ss_hot | -0.67 + 0.66j | -0.96 - 0.36j | -0.31 - 0.02j |
| ss_cold | -0.81 + 1.41j | -1.59 - 0.56j | -0.59 - 0.08j |
| ff_cold | -0.74 + 0.73j | -0.28 - 0.11j | -0.09 + 0.05j |

The main stage's term varies by a factor of 5.7 over the corners and the
driver's by 1.7, so a balance set at one corner would not hold at the others
even with opposite signs.

The main stage's compression is at its drain, not its gate (design note "The
main stage compresses at its drain, not at its gate"). With its drain held
at VDD the stage stays within 0.5 dB over the whole drive, while with the
choke and out_match it is 1 dB down at 0.55 V pk of drain swing. The output
P1dB of pa_main alone at 12.5 uA/um is about 11.3 dBm at RFOUT.

## Attempt 1

Change: bias_m sets pa_main below its third-order zero with a bias law. The
replica takes a 72 uA share of IREF_M plus the current of a 45 kohm rppd from
VDD, switched on in the high range, which puts the replica at 5.2 uA/um at
ss_hot and ss_cold, 5.8 at tt and 6.6 at ff_cold (operating point of bias_m,
schematic). The law follows the density that keeps the unit finger's
third-order transconductance at the same value below its zero.

Result: P1dB 9.19 to 7.66 dBm, gain 10.63 to 7.68 dB. The stage's own
compression moved out as intended (a shortened main_sweep at 5 uA/um, hand
run, reached its own 1 dB point at 14.1 dBm at RFOUT), but in the amplifier
the stage from X to RFOUT was still 0.3 dB down at -5 dBm available and at
most 0.66 dB down, and never expanded. It needs 0.73 V pk at its input for
13.6 dBm, and the driver's output stopped near 0.57 V pk, 2.4 dB compressed,
at +7 dBm available (DFT of the pin.txt of this run). The 3 dB of gain that
the deeper bias gives up moves the 1 dB point down to where the driver is
already compressing.

## Attempt 2

Change: on top of attempt 1, the current that the deeper bias frees is spent
in the driver. The driver goes from 8 to 12 cells (1200 um), the switched
PMOS load from 11 to 20 cells (2700 um in all), its coupling capacitor from
3.7 to 6.7 pF and its feed from 5.2 to 1.3 kohm to keep the feed time
constant near 13 ns. This run was made with the same command on a copy of
the branch with both changes applied.

Result: P1dB 7.66 to 8.03 dBm, gain 7.68 to 7.49 dB. The driver's output
swing at each step was the same as in attempt 1 within 0.01 V (0.57 V pk at
+7 dBm available), so the driver is limited by the voltage room around its
0.80 V drain and not by its current. The larger input capacitance took the
small-signal gain that the extra current gave.

## Attempt 3

Change: from the first cut, pa_main's coupling capacitors go from 22 to
37 pF (segment A) and from 30 to 52 pF (segment B), with the gate feeds cut
to 450 and 330 ohm so that each feed stays at 18 ns. The aim was to take the
15 % of the driver's swing that the coupling divider loses.

Result: P1dB 9.19 to 9.07 dBm, gain 10.63 to 10.68 dB. The node X is driven
by a current into the main gate's capacitance, so the divider does not cost
swing, and the larger capacitors show the gate's nonlinear capacitance more
fully: the main stage's c3 in the amplifier went from -0.96 to -1.13 per V^2
(`signoff sim benches/design.toml bpd_sweep --corner ss_hot` with this
change, schematic).

## With the broadband networks and the level shift from IREF_D

The output ladder, the 6 nH choke (gain_hi's attempts) and the driver's level
shift from IREF_D (p1db_lo's attempt 1) were then merged. With nothing else
changed, pin_hi at ss_hot gave 10.83 dBm of P1dB, 11.74 dB of gain, 11.7 %
of PAE, 0.83 deg of AM-PM and 1.78 V of peak Vds (same command, schematic).
That is the starting point of the next attempt.

## Attempt 4

Change: the load line at the drain lowered from 9.15 to 8 and then 7 ohm at
1.7 GHz, with 24.7 ohm kept at 2.8 GHz (the ladder refitted by the sizing
model: 0.788 nH, 3.38 pF, 1.389 nH, 2.69 pF for 8 ohm; 0.678 nH, 3.55 pF,
1.299 nH, 3.06 pF for 7 ohm). The aim was to keep the drain above the soft
knee at the same output power.

| Load line | Gain (dB) | P1dB (dBm) | PAE (%) | AM-PM (deg) | Peak Vds (V) |
|---|---|---|---|---|---|
| 9.15 ohm (before) | 11.74 | 10.83 | 11.73 | 0.83 | 1.78 |
| 8 ohm | 11.37 | 10.47 | 10.59 | 0.97 | 1.73 |
| 7 ohm | 10.98 | 10.08 | 9.51 | 1.09 | 1.67 |

Not kept. A lower load line needs more drain current for the same power, so
more gate swing, and the driver is already the limit. The knee is not the
only cause, and P1dB falls with the load line.

## Attempt 5

Change: the load line at the drain raised from 9.15 to 10.5, 12 and 14 ohm
at 1.7 GHz, with 24.7 ohm kept at 2.8 GHz (the ladder refitted by the sizing
model each time; 14 ohm gives 1.412 nH, 2.88 pF, 1.974 nH and 1.43 pF).
With the driver's swing as the limit, a higher load line gives the same
output power for less drain current and so less gate swing.

| Load line | Gain (dB) | P1dB (dBm) | PAE (%) | AM-PM (deg) | Peak Vds (V) |
|---|---|---|---|---|---|
| 9.15 ohm (before) | 11.74 | 10.83 | 11.73 | 0.83 | 1.78 |
| 10.5 ohm | 12.08 | 11.15 | 12.88 | 0.68 | 1.83 |
| 12 ohm | 12.38 | 11.40 | 13.89 | 0.53 | 1.88 |
| 14 ohm | 12.65 | 11.56 | 14.75 | 0.38 | 1.87 |

Kept at 14 ohm. The step from 12 to 14 ohm gave only 0.16 dB, and S11 at
ss_hot moved from -7.63 to -7.47 dB over the same runs (sp_hi at ss_hot), so
the load line was not raised further.

## Status

The row stays unmet, with 11.56 dBm at ss_hot as its best figure (attempt 5,
schematic). The loss is now on the driver's side:

- The driver's output is voltage limited near 0.55 V pk at ss_hot, and the
  main stage at 12.5 uA/um needs more than that for 13 dBm at any load line
  that the ladder gives.
- pa_main compresses at its drain from the soft knee of the hv device, so it
  expands only when biased near 5 uA/um, where its gain falls by about
  3.7 dB and it needs 0.73 V pk of gate swing.
- Both stages compress, so the cancellation adds their AM-AM instead of
  cancelling it (block sweeps at four corners).

The next attempt would give the driver more swing at ss_hot: a driver drain
held near VDD / 2 with the PMOS load in saturation over 0.3 to 1.1 V, or a
main stage of less width at a higher density, so that the same gate swing
gives more current with less gate capacitance (which also helps gain_hi).

### As it stood after attempt 3

The row stays unmet, with 9.19 dBm at ss_hot as its best figure. The
cancellation cannot be set in this topology as it stands, for three reasons:

- pa_main compresses at its drain from the soft knee of the hv device, so it
  expands only when biased near 5 uA/um, where its gain falls by about 3.7 dB.
- The driver's output is voltage limited near 0.55 V pk at ss_hot, where a
  deeply biased main stage needs 0.73 V pk.
- The choke's DC resistance moves the drain's mean down by about 0.1 V at the
  P1dB drive, which is about 1 dB of saturated power.

The next attempt would lower the load line at the drain (from 9 toward
7 ohm, in out_match) with a lower DC resistance in the choke, so that the
stage at 12.5 uA/um reaches 13 dBm with its drain above 0.7 V. On the driver
side, more swing needs its drain held near VDD / 2 at ss_hot, which is the
drain level shift's job.

## On the drawn core

With the core drawn and every bench on its extracted netlist
(`signoff run signoff/sutarc.toml`, 2026-12-21, after gain_hi's attempt 4),
p1db_hi is 11.45 dBm at ss_hot, 13.23 at tt, 12.65 at ss_cold and 14.49 at
ff_cold. The drawn core's wiring costs 0.11 dB at ss_hot against the
schematic's 11.56 dBm, which stays the best figure; on the netlist that
signs the row it is 11.45 dBm.

## Settled figure

pin_hi's 100 ns steps end before the main stage's bias lines settle after
the driver's DC level kicks the main gates. Held 700 ns a level (hand runs
of the sign-off deck at ss_hot on the extracted core, 2026-12-21), the
output P1dB at ss_hot is 11.19 dBm, 0.26 dB below the sweep's 11.45 dBm, and
13.28 to 13.30 dBm at tt against 13.23 (design note "The power steps end
before the main-stage bias lines settle"). The row is further from 13 dBm
than the sweep shows.

## The frontier study

The main stage's array width, idle density and load line, and the driver's
size, were swept on the schematic before the next attempts (design note
"The high range's output power against its quiescent budget"). Within the
quiescent rows and the S11 row no point reaches 12.1 dBm. The attempts
below are points of that study, each one change from the one before, run by
`python3 -m sutarc.study amplifier CELLS:DENSITY:LOAD:K:Z28:CHOKE_NH`
(pin_hi and sp_hi at ss_hot, idle at tt, schematic, 2026-12-21). These
pin_hi runs use the 22 steps of 100 ns, which read about 0.26 dB high at
ss_hot for every point. The point before is 3200 um at 12.5 uA/um, 14 ohm,
the driver as drawn and a 6 nH choke: 11.56 dBm, 14.8 %, 7.66 dB least gain,
S11 -7.56 dB, 94.4 mW and 27.9 mW at tt.

## Attempt 6

Change: the array widened from 3200 to 4000 um at 11 uA/um (44 mA idle
against 40 mA), with the ladder refitted to 14 ohm for the larger drain
capacitance (`32:12.5:14:1:24.7:6` against `40:11:14:1:24.7:6`).

| Figure (ss_hot) | Before | After |
|---|---|---|
| P1dB (dBm) | 11.56 | 11.73 |
| PAE (%) | 14.8 | 14.2 |
| Least gain 0.4 to 2.8 GHz (dB) | 7.66 | 6.45 |
| S11 (dB) | -7.56 | -7.12 |
| pq_hi at tt (mW) | 94.4 | 101.8 |

Not kept. S11 at -7.12 dB would fail the row on the extracted core, and
the band-edge gain falls 1.2 dB with the larger gate.

## Attempt 7

Change: the driver scaled by 1.25 (every bpd instance's multiplier, so its
densities and level shift hold), array and ladder as before
(`32:12.5:14:1.25:24.7:6`).

| Figure (ss_hot) | Before | After |
|---|---|---|
| P1dB (dBm) | 11.56 | 11.75 |
| PAE (%) | 14.8 | 14.6 |
| Least gain 0.4 to 2.8 GHz (dB) | 7.66 | 7.43 |
| pq_hi / pq_lo at tt (mW) | 94.4 / 27.9 | 101.4 / 31.8 |

Not kept. The low range's quiescent row fails, and 1.5 times gave only
0.06 dB more (11.81 dBm).

## Attempt 8

Change: the choke from 6 to 4 nH (1.0 ohm DC against 1.5 ohm), with the
ladder refitted around it to the same 14 ohm (`32:12.5:14:1:24.7:4`).

| Figure (ss_hot) | Before | After |
|---|---|---|
| P1dB (dBm) | 11.56 | 11.73 |
| PAE (%) | 14.8 | 15.3 |
| Least gain 0.4 to 2.8 GHz (dB) | 7.66 | 7.91 |
| S11 (dB) | -7.56 | -7.59 |
| S21 at 0.4 GHz (dB) | 21.8 | 18.5 |

Kept. The drain's DC drop falls with the choke's resistance, and the
refitted ladder transfers more at 2.8 GHz.

## Attempt 9

Change: the load line from 14 to 18 ohm at 1.7 GHz on the 4 nH choke,
24.7 ohm kept at 2.8 GHz (`32:12.5:18:1:24.7:4`; 16 and 20 ohm were run
too).

| Load line | P1dB (dBm) | PAE (%) | Least gain (dB) | S11 (dB) |
|---|---|---|---|---|
| 14 ohm (before) | 11.73 | 15.3 | 7.91 | -7.59 |
| 16 ohm | 11.84 | 16.0 | 7.98 | -7.54 |
| 18 ohm | 11.87 | 16.4 | 8.02 | -7.49 |
| 20 ohm | 11.85 | 16.6 | 8.04 | -7.45 |

Kept at 18 ohm. The P1dB stops rising past 18 ohm and S11 keeps falling.

## Attempt 10

Change: the choke from 4 to 3 nH at 18 ohm (`32:12.5:18:1:24.7:3`; 2.5
and 2 nH were run at 16 ohm).

| Figure (ss_hot) | Before | After |
|---|---|---|
| P1dB (dBm) | 11.87 | 11.99 |
| PAE (%) | 16.4 | 16.8 |
| Least gain 0.4 to 2.8 GHz (dB) | 8.02 | 8.18 |
| S11 (dB) | -7.49 | -7.51 |
| S21 at 0.4 GHz (dB) | 18.3 | 15.6 |

Kept, and built. At 16 ohm, 2.5 and 2 nH gave 11.95 and 11.93 dBm against
11.92 dBm for 3 nH, so the choke is not lowered further. At the other
corners this point gives 13.63 dBm (tt), 13.15 (ss_cold) and 14.83
(ff_cold), with 2.72 V of peak Vds at ff_cold (16 ohm, 3 nH, same study
folder, `signoff sim config.toml pin_hi sp_hi --corner ff_cold,tt,ss_cold`).

## On the drawn core of the built point

With the settled power steps and the core drawn again, `signoff run
signoff/sutarc.toml` (extracted, 2026-12-21) gives 11.73 dBm at ss_hot,
13.65 at tt, 13.19 at ss_cold and 14.88 at ff_cold. The row stays unmet,
with 11.73 dBm on the netlist that signs it.

## With the corrected board mirror

The board's reference mirror gave only 180 uA at ss_hot (design note "The
board's reference mirror starved the bias pins"). With it corrected, and
with the low range's changes of the attempts record for p1db_lo, which keep
the high range's driver load at 1750 um and its main-stage replica at
480 um, `signoff run signoff/sutarc.toml` on 2026-12-21 (extracted core)
gives p1db_hi 11.83 dBm at ss_hot (13.68 at tt, 13.30 at ss_cold, 14.90 at
ff_cold) and pae_hi 15.59 % at ss_hot. A copy of pin_hi with the bias lines
held reads 11.81 dBm at ss_hot. No design change was made for this row, so
no attempt is counted.
