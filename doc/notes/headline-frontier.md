# The high range's output power against its quiescent budget

## What we asked

The high range misses its output P1dB at ss_hot (11.45 dBm on the extracted
core against the specification's 13 dBm), and pa_main driven alone from a
stiff source compresses at 12.9 dBm. We swept the main stage's array width,
idle density and load line, and then the whole amplifier with the driver's
size as a further axis, to find the point that gives the most output power
within the other rows, or to show that none reaches 13 dBm.

Every figure in this note is from the schematic (no wire loads), made on
2026-12-21 by `python3 -m sutarc.study` on copies of `ip/` in `build/study/`.
The runs were made on bias_m as it was then, with one 16 um replica unit
for both lines; the study now scales the mirrors of the present bias_m
(three units for VBA, five for VBB) by the same rule.

## The main stage alone

`python3 -m sutarc.study --cells 32,48,64 --density 12.5,9,6 --load 14,11,8 --drive-db 11`
and `--cells 56 --density 9,7.5 --load 11,8`
runs pa_main with its own bias_m (replica ratio set for the density) into
the choke (6 nH in these runs) and out_match refitted by `sutarc/sizing.py`
for each load line (24.7 ohm kept at 2.8 GHz), at ss_hot. The stage is
driven through 37 ohm in parallel with 1.8 pF, the driver's output
impedance at 1.7 GHz, in 22 steps of 60 ns. P1dB is read on the gain from
the EMF to RFOUT. The gate swing is at X (the coupling capacitors are
about 3.3 times the gate's input capacitance), C_in is from an AC run at
the idle point, and w C_in V_g is the driver's RF current at the P1dB.

| Width (um) | Density (uA/um) | Load (ohm) | Idle (mA) | P1dB (dBm) | Gate (V pk) | C_in 1.7 / 2.8 GHz (pF) | w C_in V_g (mA pk) | RFOUT / X at 2.8 GHz |
|---|---|---|---|---|---|---|---|---|
| 3200 | 12.5 | 14 | 40.0 | 13.20 | 0.384 | 6.55 / 7.57 | 26.9 | 4.97 |
| 3200 | 12.5 | 8 | 40.2 | 13.21 | 0.489 | 5.83 / 7.70 | 30.5 | 4.87 |
| 3200 | 9 | 11 | 29.8 | 13.47 | 0.510 | 5.91 / 7.20 | 32.2 | 4.40 |
| 3200 | 6 | 11 | 20.8 | 14.57 | 0.697 | 5.58 / 6.69 | 41.5 | 3.75 |
| 3200 | 6 | 8 | 20.9 | 15.15 | 0.861 | 5.30 / 6.74 | 48.7 | 3.69 |
| 4800 | 12.5 | 11 | 59.5 | 14.08 | 0.336 | 10.24 / 12.61 | 36.7 | 6.20 |
| 4800 | 12.5 | 8 | 59.5 | 14.25 | 0.386 | 9.48 / 12.82 | 39.1 | 6.34 |
| 4800 | 9 | 14 | 44.1 | 13.34 | 0.329 | 10.33 / 11.72 | 36.3 | 5.33 |
| 4800 | 9 | 11 | 44.1 | 13.51 | 0.365 | 9.70 / 11.86 | 37.8 | 5.55 |
| 4800 | 9 | 8 | 44.2 | 14.02 | 0.441 | 9.03 / 12.06 | 42.5 | 5.68 |
| 4800 | 6 | 8 | 30.7 | 14.82 | 0.588 | 8.50 / 11.14 | 53.3 | 4.88 |
| 5600 | 9 | 11 | 51.3 | 13.82 | 0.336 | 11.78 / 14.29 | 42.2 | 5.76 |
| 5600 | 9 | 8 | 51.3 | 13.93 | 0.383 | 10.89 / 14.54 | 44.6 | 6.08 |
| 5600 | 7.5 | 8 | 43.5 | 13.83 | 0.414 | 10.58 / 14.03 | 46.8 | 5.70 |
| 6400 | 12.5 | 14 | 78.8 | 14.54 | 0.270 | 15.89 / 17.99 | 45.8 | 6.11 |
| 6400 | 12.5 | 11 | 78.8 | 14.87 | 0.297 | 14.79 / 18.02 | 46.9 | 6.47 |
| 6400 | 9 | 11 | 58.4 | 14.29 | 0.320 | 13.96 / 16.89 | 47.7 | 5.81 |
| 6400 | 6 | 11 | 40.5 | 13.59 | 0.358 | 12.98 / 15.53 | 49.7 | 5.00 |

The grid is 31 points (the table lists 18 of them, the rest are in the
study's output); two (3200 um at 12.5 uA/um on 11 ohm, 3200 um at 9 uA/um
on 14 ohm) stopped with "timestep too small" and were not run
again. No point's gain rises above its first step, so the stage never
expands in its load at any density tried.

Only 6400 um at 12.5 uA/um reaches 14.5 dBm at about 0.3 V pk of gate, and
it idles 79 mA, which is 118 mW at tt for the main stage alone against the
120 mW row. At a given idle current the width barely matters: 3200 um at
12.5 uA/um and 4800 um at 9 uA/um (40 and 44 mA) are both about 1.2 dB
compressed at 13.0 dBm on RFOUT over X. The current sets the stage's
linearity on the hv device's soft knee, and the width only moves the
drive it needs. Every wider array also needs 1.6 to 2.4 times the gate
capacitance at 2.8 GHz.

## The whole amplifier

`python3 -m sutarc.study amplifier CELLS:DENSITY:LOAD:K[:Z28:CHOKE_NH]`
writes the point into a copy of the project (pa_main, bias_m, out_match,
choke, and every bpd instance's multiplier times K) and runs pin_hi and
sp_hi at ss_hot and idle at tt, as the sign-off benches run, on the
schematic. The pin_hi of these runs is the 22-step sweep of 100 ns, which
reads P1dB about 0.26 dB high at ss_hot (note on power-step settling), the
same for every point. Quiescent power is the nominal idle run; the worst of
10 mismatch samples was 3.0 mW above it in the last sign-off run. Runs of
4800 and 6400 um with K = 1 kept Xlow at 52 um, so their low-range figure
is 5 to 10 mW high; the other runs scale Xlow with segment A.

| Point (width, density, load, K, choke) | P1dB (dBm) | Gain (dB) | PAE (%) | Least gain 0.4 to 2.8 GHz (dB) | S11 (dB) | pq_hi / pq_lo at tt (mW) |
|---|---|---|---|---|---|---|
| 3200, 12.5, 14, 1, 6 nH (before) | 11.56 | 12.83 | 14.8 | 7.66 | -7.56 | 94.4 / 27.9 |
| 3200, 10, 14, 1, 6 nH | 11.14 | 12.26 | 14.6 | 7.31 | -7.63 | 82.5 / 27.9 |
| 3200, 12.5, 14, 1.25, 6 nH | 11.75 | 13.23 | 14.6 | 7.43 | -7.68 | 101.4 / 31.8 |
| 3200, 12.5, 14, 1.5, 6 nH | 11.81 | 13.34 | 14.0 | 7.06 | -7.48 | 108.4 / 35.8 |
| 4000, 11, 14, 1, 6 nH | 11.73 | 12.22 | 14.2 | 6.45 | -7.12 | 101.8 / 28.2 |
| 4000, 11, 14, 1.25, 6 nH | 12.04 | 12.74 | 14.5 | 6.29 | -7.22 | 108.8 / 32.2 |
| 4800, 9, 11, 1, 6 nH | 11.45 | 11.11 | 12.4 | 5.31 | -6.91 | 101.9 / (33.3) |
| 4800, 9, 8, 1, 6 nH | 11.14 | 10.56 | 10.9 | 5.56 | -7.01 | 101.9 / (33.3) |
| 4800, 9, 11, 1.25, 6 nH | 11.88 | 11.68 | 13.0 | 5.21 | -7.00 | 109.2 / (37.2) |
| 4800, 6, 8, 1, 6 nH | 10.47 | 9.39 | 10.3 | 4.97 | -7.11 | 79.9 / (33.3) |
| 6400, 6, 11, 1, 6 nH | 11.10 | 9.46 | 10.9 | 2.24 | -6.55 | 96.2 / (38.6) |
| 3200, 12.5, 14, 1, 6 nH, 30 ohm at 2.8 GHz | 11.50 | 12.87 | 14.6 | 7.70 | -7.56 | 94.4 / 27.9 |
| 3200, 12.5, 16, 1, 6 nH | 11.61 | 13.02 | 15.3 | 7.62 | -7.51 | 94.4 / 27.9 |
| 3200, 12.5, 14, 1, 4 nH | 11.73 | 12.88 | 15.3 | 7.91 | -7.59 | 94.6 / 27.9 |
| 3200, 12.5, 16, 1, 4 nH | 11.84 | 13.10 | 16.0 | 7.98 | -7.54 | 94.6 / 27.9 |
| 3200, 11, 16, 1, 4 nH | 11.60 | 12.79 | 15.9 | 7.76 | -7.57 | 87.4 / 27.9 |
| 3200, 12.5, 18, 1, 4 nH | 11.87 | 13.25 | 16.4 | 8.02 | -7.49 | 94.6 / 27.9 |
| 3200, 12.5, 20, 1, 4 nH | 11.85 | 13.37 | 16.6 | 8.04 | -7.45 | 94.6 / 27.9 |
| 3200, 12.5, 16, 1, 3 nH | 11.92 | 13.12 | 16.3 | 8.08 | -7.56 | 94.7 / 27.9 |
| 3200, 12.5, 16, 1, 2.5 nH | 11.95 | 13.12 | 16.4 | 8.04 | -7.57 | 94.8 / 27.9 |
| 3200, 12.5, 16, 1, 2 nH | 11.93 | 13.09 | 16.3 | 7.91 | -7.58 | 94.8 / 27.9 |
| 3200, 12.5, 18, 1, 3 nH (built) | 11.99 | 13.30 | 16.8 | 8.18 | -7.51 | 94.7 / 27.9 |

The extracted core loses about 0.36 dB of S11 against the schematic
(-7.56 against -7.20 dB at ss_hot in the last sign-off run), so a point
needs about -7.4 dB here to keep the row. With that, the 120 mW and 30 mW
rows and the peak Vds row (2.72 V at ff_cold for 16 ohm on 3 nH), no point
reaches 12.1 dBm, 0.9 dB short of 13 dBm before the settling and wiring
losses. The wider arrays lose in the amplifier what
they gain alone, because the driver swings less into their larger gate
capacitance, and they cost 2 to 5 dB of band-edge gain and the S11 row.
A larger driver lifts P1dB by 0.2 to 0.3 dB, but costs PAE, band-edge
gain and the low range's quiescent row.

## Where the power is lost

In the 22-step sweep of the point before (ss_hot, schematic, the reference
row above), at the step nearest P1dB (0 dBm available, 11.75 dBm out) the
main stage from X to RFOUT is 0.64 dB compressed with 0.30 V pk at X and
its drain down to 0.54 V, and the driver from the EMF to X is 0.42 dB
compressed. The main stage is already 0.30 dB down at 9.3 dBm, where its
drain reaches 0.72 V. Both stages compress, so neither can be set against
the other as the pre-distorter's cancellation asks ("An 0.4-2.8 GHz CMOS
Power Amplifier With On-Chip Broadband-Pre-Distorter (BPD) Achieving
36.1-38.6% PAE and 21 dBm Maximum Linear Output Power", Section II.B).

## What we built

The array stays at 3200 um and 12.5 uA/um. out_match is refitted to
18 - j1.3 ohm at 1.7 GHz (24.7 ohm kept at 2.8 GHz) on a 3 nH choke. The
smaller choke halves the DC drop at the drain (0.75 ohm) and, with the
ladder refitted around it, gives 0.2 dB more band-edge gain. The higher
load line needs less drain current for the same power. S21 at 0.4 GHz
falls from 21.8 to 15.6 dB, which the band still carries. Against
the point before, the study gives 0.43 dB more P1dB, 2.0 points more PAE
and 0.52 dB more band-edge gain, with S11 0.05 dB worse. The headline stays
about 1 dB short, and p1db_hi and gain_hi stay on the pending list.

## The cancellation on the built point

`make bpd_sweep main_sweep SWEEP_CORNERS=tt,ss_hot` on the built point
(`benches/blocks.toml`, leaves as schematics, 2026-12-21), with out/in fitted
as g1 (1 + c3 |v_in|^2) over the steps within 1 dB of small signal:

| c3 (1/V^2) | tt | ss_hot |
|---|---|---|
| Driver, gate to X, in the amplifier | -0.59 + 0.71j | -0.77 + 0.36j |
| Main stage, X to RFOUT, in the amplifier | -1.09 - 0.07j | -0.93 - 0.10j |
| Main stage alone from the driver's impedance | -1.06 - 0.04j | -0.98 - 0.07j |
| Main stage alone on a stiff drain | -0.02 - 0.02j | -0.02 - 0.02j |
| Whole amplifier, at the EMF | -0.34 + 0.04j | -0.29 + 0.02j |

The AM-PM terms still cancel (the amplifier's imaginary part is within
0.04 of zero at both corners), and the AM-AM terms still add. The main
stage's own transfer curve is flat on a stiff drain, so its compression is
the drain's, and no bias within the quiescent row makes it expand in its
load (stage table above).
