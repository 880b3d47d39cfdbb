# gain_hi: least high-range S21 from 0.4 to 2.8 GHz

The row asks for at least 10 dB at every corner. We aim at 11 dB on the
schematic at ss_hot and ff_cold. Every figure below is from the schematic.
The stage figures are voltage ratios from the stages bench at 2.8 GHz,
where the least gain sits at every corner.

| Stage figure at 2.8 GHz | Meaning |
|---|---|
| input | driver gate against a matched source, \|v_gate / (V_s / 2)\| |
| driver | main gate over driver gate |
| main | RFOUT over main gate (pa_main with out_match) |

## Before

First cut, sp_hi at ss_hot: gain_min_db -0.83 dB. Stages at ss_hot at
2.8 GHz: input 0.514, driver 0.580, main 3.05 (drain over main gate 5.67,
RFOUT over drain 0.537). The input match and the output network lose most
of the band edge.

Runs: `signoff sim signoff/sutarc.toml sp_hi --corner ss_hot` and
`signoff sim benches/design.toml stages --corner ss_hot`, schematic, on the
first cut. The in_match change of s11_hi Attempt 1 came first and moved
gain_min_db to -1.51 dB (input 0.475 at 2.8 GHz).

## Attempt 1

Change: out_match became a two-section low-pass ladder (0.936 nH, 3.15 pF,
1.506 nH, 2.17 pF, DC block 19.6 pF on the 50 ohm side) with the drain
capacitance as its first shunt arm and the choke as its shunt inductance.
The first cut's 2f0 trap was removed and the choke went from 9 to 6 nH.
The ladder gives the drain about 9.5 ohm at 1.7 GHz and a resistance that
rises to about 24 ohm at 2.8 GHz.

| Figure (ss_hot) | Before | After |
|---|---|---|
| sp_hi.gain_min_db | -1.51 dB | 3.80 dB |
| sp_hi.s11_max_db | -7.67 dB | -7.62 dB |
| main at 2.8 GHz | 3.05 | 5.02 |
| RFOUT over drain at 2.8 GHz | 0.537 | 1.19 |

Runs: as above, schematic. A third section gave 0.13 dB more in the design
fit (Python, on the core's own S-parameters at three corners), so two
sections were kept.

## Attempt 2

Change: the damping arm of in_match got a series inductor (31 ohm rppd,
5.96 nH, 16 pF to VSS), and the ladder around it was refitted (1.21 pF with
2 ohm at RFIN, 2.83 nH). At 0.4 GHz the arm damps the driver's high input
resistance. At 2.8 GHz it is about 100 ohm of reactance and leaves the
drive to the driver.

| Figure (ss_hot) | Before | After |
|---|---|---|
| sp_hi.gain_min_db | 3.80 dB | 7.23 dB |
| sp_hi.s11_max_db | -7.62 dB | -7.98 dB |
| input at 2.8 GHz | 0.478 | 0.709 |
| S21 at 0.4 GHz | 24.5 dB | 21.3 dB |

Runs: as above, schematic. The input now reaches 0.71 of a matched source's
voltage, near the 0.76 that the driver's Miller input conductance allows
(finding R11). The output ladder was then refitted in sutarc/sizing.py to
9.15 - j1.0 ohm at 1.7 GHz (P1dB) and 24.7 ohm at 2.8 GHz, which gave
7.16 dB.

## Attempt 3

Change: an hv NMOS cascode (800 um, gate at VDD) on the driver, the driver
NMOS and everything else unchanged.

| Figure (ss_hot) | Before | After |
|---|---|---|
| sp_hi.gain_min_db | 7.16 dB | 2.68 dB |
| sp_hi.s11_max_db | -7.99 dB | -6.70 dB |
| driver gate to driver drain at 2.8 GHz | 0.737 | 0.464 |

Runs: as above, schematic. Not kept. With the cascode the driver's self-biased gate sits at 1.14 V at
ss_hot, and a cascode gate at 1.35 V leaves the node below it at 0.23 V
(operating point of a hand AC run of the core at ss_hot). The
driver NMOS goes into triode and loses more gain than the cascode removes
from its Miller input conductance. The core's maximum available gain at
2.8 GHz fell from 13.9 to 10.3 dB in the same hand run.

## Where it stands

| Corner | sp_hi.gain_min_db | At 0.4 GHz | At 1.7 GHz |
|---|---|---|---|
| ss_hot | 7.16 dB | 21.4 dB | 11.3 dB |
| tt | 9.67 dB | 24.1 dB | 14.3 dB |
| ss_cold | 10.40 dB | 26.0 dB | 15.2 dB |
| ff_cold | 9.46 dB | 17.7 dB | 13.9 dB |

The least gain sits at 2.8 GHz at every corner. The row stays unmet. At
ss_hot the 2.8 GHz line is input 0.71, driver 0.64 and main 5.04. The input
is near its bound and the output ladder is near what its order gives with
the load line held at 1.7 GHz, so what is left is the driver's gain into
the main gate. That node carries 7.5 pF of pa_main's input at 2.8 GHz
(with 22 mS of Miller conductance), most of it Cgd multiplied by the drain
gain. In a hand AC probe at ss_hot that took an ideal negative capacitor
off the main gate, 30% less of that capacitance gave 9.2 dB and 50% less
gave 10.7 dB, with the networks unchanged. The next attempt is therefore in
pa_main: a main stage whose gate presents about half the capacitance at
2.8 GHz for the same transconductance (a cascode on the main stage, or
a narrower array at a higher current density, each weighed against P1dB).

## Effect on the power rows

The output ladder also sets the 1.7 GHz load line, so pin_hi was run with
the final networks.

| Figure | First cut | Final networks | Corner |
|---|---|---|---|
| pin_hi.op1db_dbm | 9.2 dBm | 10.04 dBm | ss_hot |
| pin_hi.pae_p1db_pct | 8.3 % | 10.2 % | ss_hot |
| pin_hi.gain_ss_db | | 11.46 dB | ss_hot |
| pin_hi.vds_peak_v | 2.43 V | 2.38 V | ff_cold |
| pin_hi.ampm_dev_deg | 3.0 deg | 3.49 deg | ff_cold |
| pin_lo.vds_peak_v | 1.83 V | 1.81 V | ff_cold |

Runs: `signoff sim signoff/sutarc.toml pin_hi --corner ss_hot,ff_cold -j 2`
and `signoff sim signoff/sutarc.toml pin_lo --corner ff_cold,ss_hot -j 2`,
schematic. The first cut's figures are from its sign-off run.

In the sizing model the ladder loses 0.97 dB at 1.7 GHz with the choke at
ss_hot, against 1.26 dB for the first cut's L-match and trap, and the 6 nH
choke drops about 0.04 V less at the P1dB drive. The drain sees 9.15 ohm at
ss_hot instead of 8.4 ohm. Together they gave 0.8 dB more P1dB and 1.9
points of PAE. The 2f0 impedance at ff_cold rose from 13.6 to 23 ohm, and
the peak drain voltage still fell slightly, because the sizing model's
in-phase bound (3.65 V) overstates the waveform.

## After the load line was raised

p1db_hi's attempt 5 refitted the output ladder to 14 ohm at 1.7 GHz with
24.7 ohm kept at 2.8 GHz. The whole sign-off run on that circuit
(`signoff run signoff/sutarc.toml`, schematic, 2026-12-20) gave gain_hi of
7.49 dB at ss_hot, 9.82 at tt, 10.64 at ss_cold and 11.94 at ff_cold, so
the row stays unmet with 7.49 dB at ss_hot as its best figure.

## On the drawn core

With the core drawn and every bench on its extracted netlist, gain_hi at
ss_hot fell from 7.49 dB (schematic with estimated wire loads) to 6.99 dB
(`signoff sim signoff/sutarc.toml sp_hi --corner ss_hot`, extracted,
2026-12-21). To find where, the same deck was run by hand with groups of
Magic's wiring capacitors taken out of the extracted netlist (S21 at
2.8 GHz, high range, ss_hot, extracted):

| Wiring left out | S21 at 2.8 GHz |
|---|---|
| none | 6.88 dB |
| every wiring capacitor | 10.23 dB |
| those on the main gates (GA, GB) | 8.54 dB |
| those on the driver output (X) | 7.82 dB |
| drain to gate only (274 fF) | 7.95 dB |

The drain-to-gate part is multiplied by the main stage's gain at the gate,
and most of it was the main cells' drain strap lying 0.27 um below the gate
strap across every cell.

## Attempt 4

The one change: pa_main's cells (and the replica and dummies in the same
rows) are drawn with the source strap in the upper half, next to the gate
strap, and the drain strap in the lower half. The replica's diode join moves
to Metal3 over its source strap. DRC and LVS stayed clean
(`signoff run signoff/core.toml --only drc,lvs`).

| Figure | Before | After |
|---|---|---|
| Drain to GA and GB wiring | 274 fF | 138 fF |
| GA and GB to VSS wiring | 758 fF | 895 fF |
| sp_hi.gain_min_db, ss_hot | 6.99 dB | 7.42 dB |
| sp_hi.s11_max_db, ss_hot | -7.18 dB | -7.25 dB |

Runs: `make layout`, then `signoff sim signoff/sutarc.toml sp_hi --corner
ss_hot -j 1`, extracted, 2026-12-21. The change is kept.

In the whole sign-off run on the drawn core after this attempt (`signoff
run signoff/sutarc.toml`, extracted, 2026-12-21) gain_hi is 7.42 dB at
ss_hot, 9.81 at tt, 10.65 at ss_cold and 12.00 at ff_cold. The row stays
unmet, with 7.49 dB (schematic) as its best figure and 7.42 dB on the
netlist that signs it. The next attempt on the drawing would take the gate
wiring of the array down: the coupling capacitors' bottom plates and the
gate lines in the channels.

## Attempts 5 to 9

From the frontier study (design note "The high range's output power
against its quiescent budget"), schematic, sp_hi at ss_hot
(`python3 -m sutarc.study amplifier POINT`, 2026-12-21), one change each.
The least gain sits at 2.8 GHz in every run. The point before gives
7.66 dB.

## Attempt 5

Change: the array widened to 4000 um at 11 uA/um (44 mA), ladder refitted
(`40:11:14:1:24.7:6`). 7.66 to 6.45 dB. Not kept. 4800 um gave 5.2 to
5.6 dB and 6400 um 2.2 dB: a wider array loses more at the driver than it
gains at the main stage.

## Attempt 6

Change: the drain impedance at 2.8 GHz from 24.7 to 30 ohm
(`32:12.5:14:1:30:6`). 7.66 to 7.70 dB, with P1dB 0.06 dB lower. Not kept.

## Attempt 7

Change: the choke from 6 to 4 nH, ladder refitted (`32:12.5:14:1:24.7:4`).
7.66 to 7.91 dB. Kept.

## Attempt 8

Change: the load line from 14 to 18 ohm (`32:12.5:18:1:24.7:4`). 7.91 to
8.02 dB. Kept.

## Attempt 9

Change: the choke from 4 to 3 nH (`32:12.5:18:1:24.7:3`). 8.02 to
8.18 dB. Kept and built.

A larger driver loses too (7.43 dB at 1.25 times, `32:12.5:14:1.25:24.7:6`),
because the driver's Miller input conductance grows with it. On the
extracted core of the built point, with the input ladder moved for S11
(attempts record for s11_hi), `signoff run signoff/sutarc.toml` gives
8.28 dB at ss_hot, 10.69 at tt, 11.53 at ss_cold and 12.90 at ff_cold
(2026-12-21). The row stays unmet.

## With the fixed inductor ladder

The AC benches' inductor model now keeps its DC resistance at every
frequency, with Q between 8.5 and 11.5 across the band instead of exactly
10 (design note "Inductor DC resistance drifted in AC runs"), and the
board's reference mirror gives 200 uA at every corner. `signoff run
signoff/sutarc.toml` on 2026-12-21 (extracted core) gives gain_hi 8.22 dB at
ss_hot (10.50 at tt, 11.42 at ss_cold, 12.74 at ff_cold). No design change
was made for this row, so no attempt is counted.
