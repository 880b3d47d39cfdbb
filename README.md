# Sutarc

Sutarc is a broadband power amplifier macro for the transmit path of a
multi-band radio, covering 0.4 to 2.8 GHz on IHP SG13G2 with one 1.5 V
supply (1.35 to 1.65 V, -40 to 85 C). An inductor-less broadband
pre-distorter (BPD) drives a class-AB common-source main stage whose output
devices are split in two segments, so that the RANGE pin selects a high
range for full-power bands and a low range with less quiescent current, in
which segment B runs in class B. The BPD compresses and leads in phase, and is set against a main stage that
lags, so that their third-order terms cancel. In the present circuit the
main stage still compresses at its drain, so the AM-PM cancels and the AM-AM
does not (block sweeps below). Only sg13_hv MOS, rppd resistors and
cap_cmim capacitors are used. The inductors are lumped Q = 10 models outside
the core.

```
                   VDD              VDD                  VDD
                    |                |                    |
 IREF_D ------> bias_d   IREF_M -> bias_m <- RANGE      choke 3 nH
                    | VBP, VBS       | VBA, VBB, RANGE_B   |
                    v                v                    |
 RFIN --[in_match]--+-> bpd ----------> pa_main (A | B) --+--[out_match]-- RFOUT
   (pi ladder,          (RC feedback,   (3200 um,          (two-section
    inductive damping)   push-pull       25-finger cells)   low-pass ladder,
                         P/N load)                          18 ohm, DC block)
          |<------------------- sutarc_core ------------------>|
```

To run the sign-off (the main job) and the unit tests, from the project's
root:

    make test   # make layout, the unit tests, then signoff run signoff/core.toml and signoff/sutarc.toml
    make unit   # the unit tests alone (python3 -m pytest -q tests), no layout and no simulator

The core is drawn as one cell, clean in DRC and LVS, and every bench runs on
its extracted netlist. The macro meets the function, stability, quiescent,
AM-PM, PAE, peak-voltage and input-match rows and the low range's output
P1dB at every corner. The high range's output P1dB and band-edge gain are
not met at the slow, hot corner, and each stands on `signoff/pending` with
its recorded attempts (`doc/attempts/`), as does the low range's power
sweep, which is not yet settled within its steps. A behavioural model of the high range,
fitted to block sweeps of the extracted core at each corner, agrees with
the transistors' output P1dB within the specification's 1 dB at every
corner and puts two-tone IMD3 6 dB below P1dB at -38 dBc at tt, which a
two-tone run on the transistors confirms (-40.0 dBc). The datasheet is
`doc/datasheet.md`.

## Pins

| Pin | Type | Level | Notes |
|---|---|---|---|
| RFIN | RF input | 50 ohm | DC-blocked inside |
| RFOUT | RF output | 50 ohm | DC-blocked inside |
| VDD | supply | 1.35 to 1.65 V | every block |
| VSS | ground | 0 V | also substrate |
| IREF_D | current input | 200 uA into the pin | driver bias; pin at least 0.3 V below VDD |
| IREF_M | current input | 200 uA into the pin | main-stage bias; same compliance |
| RANGE | CMOS input | 0 or VDD | 1 selects the high range |

Power figures count the reference currents: P = VDD (I_VDD + I_IREF_D + I_IREF_M).

## Results

All figures are from the extracted core (the drawn sutarc_core, Magic's
netlist with its fingers joined back into the drawn cells, inside the
macro's passives), or from the model fitted to its sweeps where the row
says model, made by `signoff run signoff/sutarc.toml` on 2026-12-21 on the
circuit and layout of this commit, at the corners tt (1.5 V, 27 C), ss_hot
(1.35 V, 85 C), ss_cold (1.35 V, -40 C) and ff_cold (1.65 V, -40 C). Worst
is the worst corner's figure.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Function, 1.7 GHz gain at -15 dBm, high range (func) | at least 10 dB | 16.0 dB | 13.6 dB | ss_hot | met |
| High-range output P1dB, 1.7 GHz | at least 13 dBm | 13.68 dBm | 11.83 dBm | ss_hot | not met (pending) |
| Low-range output P1dB, 1.7 GHz | at least 8 dBm | 12.80 dBm | 9.71 dBm | ss_hot | met |
| High-range gain, least from 0.4 to 2.8 GHz | at least 10 dB | 10.5 dB | 8.22 dB | ss_hot | not met (pending) |
| High-range S11, greatest from 0.4 to 2.8 GHz | at most -7 dB | -8.04 dB | -7.75 dB | ss_hot | met |
| High-range AM-PM deviation to P1dB | at most 5 deg | 0.87 deg | 1.03 deg | ff_cold | met |
| High-range PAE at P1dB | at least 15% | 20.3% | 15.6% | ss_hot | met |
| K, high range, 0.1 to 10 GHz | above 1 | 12.0 | 11.1 | ff_cold | met |
| Delta, high range, 0.1 to 10 GHz | below 1 | 0.866 | 0.866 | ss_hot | met |
| K, low range | above 1 | 14.5 | 12.7 | ff_cold | met |
| Delta, low range | below 1 | 0.866 | 0.866 | ss_hot | met |
| Peak drain-source voltage at P1dB drive, 1.7 GHz, high range | at most 3.3 V | 2.46 V | 2.85 V | ff_cold | met |
| Peak drain-source voltage at P1dB drive, 1.7 GHz, low range | at most 3.3 V | 2.39 V | 2.57 V | ff_cold | met |
| Quiescent power, high range | at most 120 mW | 97.9 mW | 100.2 mW | tt, 10 mismatch samples | met |
| Quiescent power, low range | at most 30 mW | 27.4 mW | 28.6 mW | tt, 10 mismatch samples | met |
| BPD loop phase margin, worse range | at least 45 deg | 73.4 deg | 69.5 deg | ff_cold | met |
| Model P1dB against transistors, high range, 1.7 GHz | at most 1 dB | 0.22 dB | 0.48 dB | ss_cold | met |
| IMD3, two tones 6 dB below P1dB (model, stretch) | at most -30 dBc | -38.4 dBc | | tt only | met |
| Model's high-range output P1dB at tt | at least 13 dBm | 13.45 dBm | | tt only | met |
| Spurs up to the step past P1dB, high / low range | at most -40 dBc | -72.4 / -71.1 dBc | -72.4 / -66.8 dBc | tt / ss_hot | met |
| Output RMS after a 50 mV supply kick | at most 1 mV | 0.0015 mV | 0.0019 mV | ss_cold | met |
| VDD minus reference pin (idle, pin_hi, pin_lo) | at least 0.3 V | 0.71 V | 0.47 V | ss_cold | met |

Against the sign-off run of commit a8fdcc9, the low range now biases
segment B in class B from its own replica (0.17 uA/um at tt), gives the
driver 11 mA and segment A 46 uA a replica unit, and its sweep runs to
+9.5 dBm available. Its P1dB at ss_hot rises from 2.07 to 9.71 dBm, which
meets the row at every corner, while its quiescent power at tt falls from
28.1 to 27.4 mW (attempts record for p1db_lo, attempts 4 to 6). The board's
reference mirror now gives 200 uA at every corner instead of 180 uA at
ss_hot (design note "The board's reference mirror starved the bias pins"),
which moves the high range's P1dB at ss_hot from 11.73 to 11.83 dBm and its
PAE from 15.8 to 15.6 %. The AC benches' inductors keep their DC resistance
at every frequency (design note "Inductor DC resistance drifted in AC
runs"), which moves the band-edge gain from 8.28 to 8.22 dB, and the loop
bench's operating points now converge directly at every corner.

The high range's power sweep reads settled figures: with the main-stage and
load-pair bias lines held by ideal sources in a copy of pin_hi (`signoff sim
build/diag/held.toml pin_hi_held --corner tt,ss_hot`, extracted core of this
commit, a diagnostic deck that is not committed), P1dB moves by at most
0.021 dB, the small-signal gain by 0.006 dB and PAE by 0.014 dB (design
note "The power steps end before the main-stage bias lines settle"). The low range's does not: a
held copy of pin_lo reads 9.68 dBm at ss_hot against the bench's 9.71 dBm,
0.032 dB apart, because segment B's low-range VBB line is slower than a
step, and that item
is on the pending list (design note "The low range's power steps end before
VBB settles"). The planted faults, each made in the schematic and drawn the
same way, are all caught: a BPD wiring slip by the function row (1.34 dB at
tt), RANGE and RANGE_B swapped on the switches of bias_m's high-range mirror
sides by the low-range quiescent row (90.7 mW), and both high-range mirror
sides drawn at the low-range side's width by the model's P1dB at tt
(12.56 dBm against 13).

The model rows are on the behavioural model (section Behavioural model).
The last four rows are our own: the model's P1dB at tt, spurs, output after
a supply kick, and the reference-pin headroom. The reasons for each unmet
row are in `signoff/pending`, and its attempts with their figures in `doc/attempts/`.
The crossings document (Crossings) is written by `make crossings` from its
own runs on the extracted core, and names the run and commit that made it.
The copy in this commit is from `make crossings JOBS=5` on a clean clone of
commit ebc7b96 with an empty HOME on 2026-12-21, whose circuit and layout
are those of this commit (its pin_lo then stepped 23 times, from 0 dBm in
0.5 dB steps, to the same +9.5 dBm). It took about 17 minutes of wall time, layout
included, while `make datasheet` shared the 8 cores. At the crossings the
specification rows missed are gain_hi at x_ss_bcs and x_ff_hot_low and
p1db_hi at x_ss_bcs, both on the pending list, and pq_lo at x_ff_wcs
(32.2 mW), a row that the specification sets at the typical corner alone.
The low range's P1dB is 8.06 dBm at x_ss_bcs, just above its 8 dBm, and the
overdrive run's peak drain voltage is 3.08 V at ff_cold against 3.3 V.
The peak drain-voltage figures, this one and the table's, hold at 1.7 GHz.
At 0.4 GHz the drain's harmonics fall in the band, and the low range's main
drain exceeds 3.3 V at its own 1 dB compression drive at tt and at ff_cold
(extracted core).

### Stage gains

Voltage ratios from `make stages` (AC, high range, extracted core,
2026-12-21, this commit). Input is the driver gate against a matched
source's voltage, driver is the main gate over the driver gate, and main is
RFOUT over the main gate, so their product is |S21|.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Input at 0.4 / 1.7 / 2.8 GHz | 0.62 / 0.79 / 0.74 | 0.63 / 0.80 / 0.74 | 0.65 / 0.79 / 0.73 | 0.60 / 0.78 / 0.72 |
| Driver at 0.4 / 1.7 / 2.8 GHz | 5.99 / 1.14 / 0.69 | 5.21 / 1.07 / 0.63 | 6.59 / 1.25 / 0.73 | 6.76 / 1.20 / 0.75 |
| Main at 0.4 / 1.7 / 2.8 GHz | 2.44 / 7.04 / 6.58 | 2.03 / 5.69 / 5.50 | 2.72 / 7.35 / 6.97 | 3.02 / 8.92 / 8.08 |
| S21 at 0.4 / 1.7 / 2.8 GHz (dB) | 19.2 / 16.1 / 10.5 | 16.5 / 13.7 / 8.22 | 21.3 / 17.2 / 11.4 | 21.8 / 18.4 / 12.7 |

The drawing of commit df0e0f8 gave a driver gain of 0.60 at 2.8 GHz at
ss_hot; with the driver's drains turned away from its gate and the coupling
capacitors beside the cells it was 0.62, and with the corrected board
mirror and the fixed inductor ladder it is 0.63. The 3 nH choke takes 5 dB off the
gain at 0.4 GHz, where the band has it to spare.

The driver's gain into the main gate's Miller capacitance is what falls
across the band. The input ladder was within 0.05 of the bound that the
driver's input conductance sets at 2.8 GHz with the previous inductor model,
whose Q at 2.8 GHz was 10 against the ladder's 8.5 now.

## Behavioural model

The model (`sutarc/model.py`) is a complex-envelope model of the high range
at 1.7 GHz with one static law a block, cascaded. A block maps the envelope
v of its input to

    y = A(|v|) exp(j (arg v + Phi(|v|)))
    A(a)   = b1 a + b3 a^3 + b5 a^5 + b7 a^7        (AM-AM)
    Phi(a) = p0 + p2 a^2 + p4 a^4 + p6 a^6          (AM-PM)

The driver's law runs from the source EMF to the driver output X (so it
holds in_match and the driver's input too), the main stage's from X to
RFOUT. Each law is fitted by least squares to its own block sweep, with the
gain residuals weighted so that every step counts in dB, and holds only up
to the largest input of that sweep. Away from 1.7 GHz each stage's law is
fed through that stage's small-signal response at the frequency over its
response at 1.7 GHz, from the stages bench (AC), so each stage compresses
with its own output swing. The product of the two responses is the
amplifier's S21, and `sutarc/model_sweeps.py` checks it against the
stages bench's S21 within 0.5 dB at every point. The model's P1dB away
from 1.7 GHz is not confirmed on the transistors; at 0.4 GHz the transistors
compress 1 dB well below the model's curve (high range, tt, extracted
core), so the model's band P1dB is not to be used at the low band edge.
The model has no memory: two tones 1 MHz apart are far slower than the
gate feeds' 18 ns.

The model bench (`model` in `signoff/sutarc.toml`, `sutarc/model_bench.py`)
is a command bench on the core under test. It runs two decks through
signoff's header and netlist, with the core's node X opened as a ninth port:

- The whole high-range amplifier (`benches/model_amplifier.inc`), 10 steps
  of 50 ns at 1.7 GHz: -20 dBm, -5 dBm, then 1 dB steps from -3 to +4 dBm
  available. It gives the transistors' output P1dB, and the driver's block
  sweep in place, loaded by the main stage itself.
- The main stage alone (`benches/model_main.inc`), 8 steps of 35 ns: the
  driver biased with no RF, X driven through 1 kohm from a bench source,
  so the main stage sees the driver's own output impedance (design note
  "The main stage's model sweep pulled the driver off its bias").

It then fits both laws and prints p1db_err_db (the model's P1dB against the
transistors' of the same run), imd3_dbc (two tones, total output 6 dB below
the model's P1dB), the level a tone for that (imd3_pav_tone_dbm), and each
law's largest misfit against its sweep. The tests (`tests/test_model.py`,
`tests/test_model_bench.py`) give the fit a cubic law with known
coefficients, the P1dB and two-tone figures known closed forms, and the
bench synthetic sweeps of known laws, and a missing or garbled sweep fails.

Figures of the model bench in `signoff run signoff/sutarc.toml` on
2026-12-21 (extracted core, one run at each corner; the model's figures
are the model's, the P1dB and gain columns marked transistors are the same
run's whole-amplifier sweep):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Output P1dB, transistors | 13.67 dBm | 11.90 dBm | 13.32 dBm | 14.88 dBm |
| Output P1dB, model | 13.45 dBm | 11.52 dBm | 12.84 dBm | 14.68 dBm |
| Difference (p1db_err_db, at most 1 dB) | 0.22 dB | 0.39 dB | 0.48 dB | 0.19 dB |
| Gain at -20 dBm, transistors / model | 16.01 / 16.05 dB | 13.60 / 13.64 dB | 17.09 / 17.17 dB | 18.33 / 18.37 dB |
| IMD3, total output 6 dB below P1dB (model) | -38.4 dBc | -38.1 dBc | -38.1 dBc | -38.5 dBc |
| Level a tone for it | -11.32 dBm | -10.83 dBm | -13.03 dBm | -12.41 dBm |
| Largest misfit, driver / main law | 0.006 / 0.080 dB | 0.002 / 0.069 dB | 0.019 / 0.128 dB | 0.009 / 0.088 dB |
| Third-order term b3/b1 against the EMF, driver / main (1/V^2) | -0.09 / -0.29 | -0.12 / -0.23 | -0.05 / -0.56 | -0.11 / -0.35 |

Both third-order terms are negative at every corner: both stages compress,
so the AM-AM does not cancel. The condition A_v,bpd,3 = -A_v,main,3 ("An
0.4-2.8 GHz CMOS Power Amplifier With On-Chip Broadband-Pre-Distorter
(BPD) Achieving 36.1-38.6% PAE and 21 dBm Maximum Linear Output Power",
Section II.B) asks for terms of opposite sign, and this circuit does not
reach it, as the block sweeps above show. IMD3 is within the stretch row's -30 dBc at every corner.

The transistors' P1dB in this bench comes from 50 ns steps, against
pin_hi's 70 ns: 13.67 against 13.68 dBm at tt, and 11.90 against
11.83 dBm at ss_hot. The model is within 0.48 dB of this bench's transistor
figure at every corner (0.84 dB at ss_hot before the bias lines were made
fast, note "The model's P1dB is low at ss_hot").

The own row model_p1db_tt holds the model's P1dB at tt to the
specification's 13 dBm. Its planted fault gives both high-range mirror
sides of bias_m (Xhigh into the VBA replica, Xhigh_b into the VBB replica)
the low-range side's line (110.5 um, 34 fingers), in the schematic and in
the drawing, so both segments idle well below their high-range current;
the model's P1dB at tt falls to 12.56 dBm and the row fails (fault run of
`signoff run signoff/sutarc.toml`, 2026-12-21).

`make model_sweeps` runs the model bench and the stages bench at tt and
ss_hot and writes the model's power sweep and two-tone at 1.7 GHz and its
gain and P1dB from 0.4 to 2.8 GHz into `build/model/` as CSV files (the
band P1dB not for use at the low band edge, as above); the datasheet draws
them.

### Two tones

On this circuit `make two_tone` (extracted core at tt, 2026-12-21) took the
model's level of -11.31 dBm a tone and gave 7.46 dBm of total output,
15.76 dB of gain and an IMD3 of -39.96 dBc (worse product; -40.09 dBc for
the other), against the model's -38.35 dBc. The table below and the 3 dB lower run are on the drawing of
commit df0e0f8 (choke 6 nH, 14 ohm ladder) and were not made again.

The specification's stretch row on IMD3 is judged on the behavioural model,
and `make two_tone` checks that figure once on the transistors. It drives the
high-range amplifier on the extracted core at tt from a 50 ohm source with
two equal tones at 1699.5 and 1700.5 MHz into a 50 ohm load, lets it settle
for 100 ns, and takes one beat period (1 us) by a DFT at the exact carrier
and product frequencies. Each IM3 product (2 f1 - f2, 2 f2 - f1) is given
against its nearer carrier, and imd3_dbc is the worse of the two.

The level of each tone is the model bench's imd3_pav_tone_dbm at tt, at
which the model's total two-tone output is 6 dB below its P1dB, and the
model runs first; `TWO_TONE_DBM` gives a level by hand instead. A second
run 3 dB lower shows the order of the product.

| Figure | Model's level | 3 dB lower |
|---|---|---|
| Available power a tone, from the source EMF | -10.50 dBm | -13.51 dBm |
| Total output of both carriers | 7.22 dBm | 4.36 dBm |
| Gain | 14.71 dB | 14.86 dB |
| IMD3, lower / upper product | -38.53 / -38.45 dBc | -44.79 / -44.69 dBc |
| IMD3, worse product | -38.45 dBc | -44.69 dBc |
| Model at the same level: total output, IMD3 | 7.24 dBm, -38.41 dBc | |

Both runs are on the extracted core at tt (2026-12-21): `make two_tone`,
which took the level -10.49 dBm from its model run, and `signoff sim
benches/design.toml two_tone --corner tt -j 1 --at ptone_dbm=-13.5` for the
second column. Each took about 4 CPU minutes for 1.1 us of simulated time.
The transistors' IMD3 is within 0.04 dB of the model's, and 8.5 dB inside
the specification's -30 dBc. IMD3 falls 6.2 dB for 3 dB less drive, as a
third-order product should. Near 1.7 GHz the output over 10 ns from 20 ns
and the output one beat period later (sign reversed, as the carrier's is)
differ by 0.15 % of the carrier.

## Layout

The core (`sutarc_core`: both bias cells, the pre-distorter and the main
stage) is drawn as one cell by `layout/sutarc_core.py`, which places the
kit's SG13_dev PCells (nmosHV, pmosHV, rppd, cmim, ptap1, ntap1) by name and
draws the wiring between them. The inductors, the matching networks and the
output DC block stay outside the core. `make layout` runs the script in
KLayout's batch mode, writes `build/layout/sutarc_core.gds` and
`doc/layout.png` (drawn by the same script, and marked as generated in the
PNG's comment), extracts the core with `signoff extract` and joins Magic's
fingers back into the drawn cells with `sutarc/merge.py`.

![Layout of sutarc_core](doc/layout.png)

| Figure | Value | Source |
|---|---|---|
| Core size | 465.9 x 390.8 um (0.182 mm2) | GDS bounding box; signoff's sutarc_core.area_um2 = 182,050 |
| MOS fingers from Magic | 1,977 | `make layout` |
| MOS devices simulated | 35, one per schematic device with its m cells | `sutarc/merge.py` |
| Wiring capacitance | 5,013 fF in all | signoff's sutarc_core.wiring_fF (pex) |
| DRC (kit deck, main and extra rules) | no marker | `signoff run signoff/core.toml`, 2026-12-21, this commit |
| LVS (Magic and netgen) | 60 devices and 8 ports match | same run |

Every device size is read from `ip/*.spice` (`sutarc/schematic.py`), and
the drawing stops with an error that names the device when a schematic
device has no place in it or a size cannot be drawn (a finger outside the
kit's 0.3 to 10 um, a cmim above 8 pF, a resistor longer than its room,
segments A and B of different cells). The array's pattern comes from
`sutarc/floorplan.py` for any cell counts. A copy of the circuit with
pa_main at m=21 and m=27, four 66 um plates on GA and four 72 um and one
50 um plate on GB was drawn the same way and matched in LVS (59 devices and
8 ports, `signoff run signoff/core.toml --only drc,lvs` on that copy,
2026-12-21).

The main stage's cells sit in two columns with a dummy at both ends and in
the middle of every row. Rows go in pairs, the upper one mirrored, so that
both rows' gate straps face one channel with the GA and GB lines 2 um apart,
and the drains of two pairs face each other across a ptap row. Segments A
and B are interleaved point-symmetric about the array's centre, and the
replicas of bias_m (three units for VBA, five for VBB, each a copy of the
array's finger) sit in the middle column at the centre. Segment
A's coupling capacitors stand left of the array and B's right, each with its
feed resistor and trunk between them and the cells, and the driver's output
meets the capacitors' top plates on a TopMetal1 bar above. The driver is
mirrored so that its gate strap faces the VSS rail and its drains face the
load rows' drains under its output bus. The load replica of bias_d (Xrep)
abuts the last cell of the first load row (4.3 um away on the previous
drawing, 127 um before that). The NMOS mirrors of both bias cells are one-finger
units in common-centroid rows with a dummy at each end, and bias_m's PMOS
mirror has the diode in the middle, Xlow_b's fingers beside it, the
high-range and low-range sides split either side and a dummy at each end.
The main-stage replicas have the cells' 4 um finger and length but 12 and
20 fingers against a cell's 25. The kit's sg13_hv model cards set their
layout-stress parameters (kvtho, kuo, kvsat and their length and width
terms) to zero, so the simulator shows no stress difference between them,
and none was computed by other means. Every gate strap keeps 1 um from
the source and drain straps. Bias lines and RANGE run in the channel between
the driver and the bias cells, the three lines to the array down the left
side and under it. VSS comes down the left side, VDD down the right.

Couplings between nets, from the extracted netlists of `make layout`
(2026-12-21) on the drawing of commit df0e0f8 and on this one:

| Nets | Before | After |
|---|---|---|
| Driver gate IN to its drain X | 63.0 fF | 24.3 fF |
| GA to GB | 114.7 fF | 25.2 fF |
| D to GA, D to GB | 53.7, 84.3 fF | 47.9, 61.0 fF |
| X to GA, X to GB (besides the capacitors) | 36.6, 46.8 fF | 36.8, 49.6 fF |
| All wiring on X, GA, GB | 695, 612, 735 fF | 598, 468, 589 fF |

The couplings were read before bias_m's replicas, Xlow_b and the driver's
longer first load row were drawn, and were not read again. On this drawing
the function row of `signoff/core.toml` reads 16.6 dB at tt.

The drain bus and the source return are TopMetal1, sized for the main
stage's 200 mA design current at the kit's 15 mA/um (the sizing's 185 mA
peak at the knee at ss_hot, rounded up), with 39 Via1 and 10 TopVia1 cuts
on each cell's drain and source paths (52 Via1 before the 1 um gate
clearance shortened the straps). The driver's buses take
60 mA on Metal3 columns and the supply trunks 60 mA on Metal3 to Metal5, at
the kit's 2 mA/um.

| Pin | Layer | Edge |
|---|---|---|
| IN, FB | Metal3 | left |
| IREF_D, IREF_M, RANGE, VDD | Metal3 | top |
| D, VSS | TopMetal1 | bottom |

FB is the driver's feedback return, a pin of its own so that the loop bench
can break the loop; the macro joins it to IN.

`signoff/core.toml` signs off the core as one drawn cell: DRC, LVS,
extraction and the function row at tt on Magic's own netlist inside the
macro's passives (core_function_tt, 16.6 dB against 10 dB in `signoff run
signoff/core.toml` on this commit). Its planted fault swaps the bias lines of segments A and B
between bias_m and the array in the layout script; LVS catches it. `signoff/sutarc.toml` lists the core
alone, with its layout and the merged netlist (`extracted =`), so every
bench simulates the extracted core. Magic extracts one transistor a finger
(1,977 in all); at that count a pin run would take far over the CPU budget
(design note "Magic extracts one transistor a finger"), and the merged
netlist keeps each drawn cell as one instance because the kit's model adds a
gate resistance to each.

## Benches

Plain ngspice decks in `benches/`, each with a 50 ohm source and load, each
reference current from an hv PMOS mirror, and RANGE from an hv inverter. The
waveform and S-parameter measurements are in `sutarc/measure.py`.

| Bench | What it runs | CPU minutes at tt |
|---|---|---|
| func | 1.7 GHz at -15 dBm available, high range, 40 ns | 0.60 |
| idle | start-up from zero, both ranges, supply kicks, 4.5 us | 1.29 |
| sp_hi, sp_lo | S-parameters 0.1 to 10 GHz, 100 points a decade plus 0.4 and 2.8 GHz | 0.48, 0.47 |
| bpd_loop | driver loop broken at its gate, both ranges | 0.48 |
| pin_hi | 22 power steps of 70 ns at 1.7 GHz: -20 and -12 dBm available, then 0.5 dB steps from -6 to +3.5 dBm | 5.12 |
| pin_lo | 15 power steps of 70 ns at 1.7 GHz: -20, -12, -4 and +4 dBm available, then 0.5 dB steps from +4.5 to +9.5 dBm | 5.23 |
| model | the whole amplifier in 10 steps of 50 ns and the main stage alone in 8 steps of 35 ns at 1.7 GHz, then the fit and the model's figures | 3.9 at ss_cold |

The CPU minutes are from `make results` on 2026-12-21 on the extracted core
of this commit (the seven benches at once on the 8 cores, one thread a run,
no mismatch samples, with two block-sweep runs on the machine beside them),
except pin_lo's, which is from `make build/results/pin_lo.md` alone on a
quiet machine after its sweep was shortened to 15 steps. Both power sweeps
are within the architecture plan's 6 minutes a corner. The model bench's
figure is from `signoff sim signoff/sutarc.toml model --corner ss_cold -j 1`
on an earlier drawing, its slowest corner, within the plan's 4 minutes. The func row of `signoff/core.toml` runs on Magic's own netlist
(1,977 transistors on this drawing).

Design runs that gate nothing are make targets on the design configuration
`benches/design.toml`, which includes the sign-off configuration and adds
the crossing corners, and build the layout first. The block sweeps are on
`benches/blocks.toml`, which lists the four leaf blocks as schematics and
needs no layout. signoff sim exits 1 both on a missed row, which is a result
in these runs, and on a failed run, so `make crossings`, `make datasheet`,
`make model_sweeps` and `make two_tone` also read its summary lines and stop
with one line on a failed run; `make stages` and the block sweeps stop on any
exit above 0, and `make results` on a bench with no table or a row not
measured.

| Target | What it runs |
|---|---|
| `make stages` | AC at 0.4, 1.7 and 2.8 GHz at tt, ss_hot, ss_cold and ff_cold: input, driver and main-stage voltage gains (table above) |
| `make bpd_sweep`, `make main_sweep` | the block sweeps at the same corners on the leaf blocks' schematics (`benches/blocks.toml`), with their AM-AM and AM-PM tables |
| `make two_tone` | two tones 1 MHz apart about 1.7 GHz on the extracted core at tt, at the model's level a tone or at `TWO_TONE_DBM` (section Two tones) |
| `make crossings` | each block's shortest bench at the crossings, RANGE at VDD/2, RANGE switched under RF, and 3 dB of overdrive at ff_cold and x_ff_wcs, one simulator a run and at most `JOBS` runs at once, then the crossings document from the runs (`python3 -m sutarc.crossings build/crossings --out doc/crossings.md`) |

The block sweeps run each block alone at 1.7 GHz in 22 power steps of
100 ns (the earlier schedule of pin_hi, -20 to +8 dBm available, shifted by
drive_db in main_sweep), from `benches/blocks.toml`, and print one AM-AM and AM-PM table a
block (gain and phase against the first step) with a fitted third-order
term. bpd_sweep keeps the driver in the whole amplifier, from a 50 ohm source
through in_match into pa_main's own input, and also prints the main stage in
place (X to RFOUT) and the whole amplifier. main_sweep drives pa_main through
37 ohm in parallel with 1.8 pF, the driver's output impedance at 1.7 GHz
(rdrv, cdrv, drive_db), once into the choke and out_match and once with its
drain held at VDD, which parts the transfer
curve from the knee. The measurement is `sutarc/sweep.py`.

At tt and ss_hot on this circuit (`make bpd_sweep main_sweep
SWEEP_CORNERS=tt,ss_hot`, schematic, 2026-12-21) the fitted third-order
terms, out/in = g1 (1 + c3 |v_in|^2), are:

| Block | c3 at tt (1/V^2) | c3 at ss_hot (1/V^2) |
|---|---|---|
| Driver, gate to X | -0.58 + 0.72j | -0.76 + 0.39j |
| Main stage in place, X to RFOUT | -1.08 - 0.07j | -0.99 - 0.09j |
| Whole amplifier | -0.34 + 0.04j | -0.32 + 0.02j |
| Main stage alone into the choke and out_match | -1.05 - 0.04j | -1.00 - 0.07j |
| Main stage alone on a stiff drain | -0.02 - 0.02j | -0.03 - 0.02j |

Both stages compress (negative real parts), so their AM-PM cancels and their
AM-AM adds. The main stage's transfer curve alone is almost linear; its
compression comes from the drain side. No width, density or load line
within the quiescent row makes it expand in its load (design note "The high
range's output power against its quiescent budget").

The whole `signoff run`, run by `.ci/run`, prints its wall and CPU minutes
at the end; see the CI figure below.

## Tools and use

The project needs the sign-off command `signoff`, which is installed on the
design machines; its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout with the kit's PCells (and Magic and netgen, which
signoff runs), and Python 3 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make test` | the test command: `make layout`, the Python tests, then `signoff run signoff/core.toml` and `signoff run signoff/sutarc.toml` |
| `make unit` | the Python tests alone, without the layout or a simulator |
| `make layout` | the drawn core, its PNG, its extraction and the merged netlist |
| `make drawing` | the drawn core and its PNG alone |
| `make results` | `make layout`, then func, idle, sp_hi, sp_lo, bpd_loop, pin_hi and pin_lo at tt on the extracted core, their tables in `build/results.md`; fails on a bench with no table or a row not measured |
| `make sim BENCH=pin_hi CORNER=ss_hot` | `make layout`, then one bench at one corner |
| `make sizing` | the load line, output ladder, choke, widths and mirror ratios |
| `python3 -m sutarc.study` | the main stage alone at a grid of widths, densities and load lines at ss_hot (`--cells`, `--density`, `--load`), or with `amplifier CELLS:DENSITY:LOAD:K:Z28:CHOKE_NH ...` the whole amplifier at each point (pin_hi and sp_hi at ss_hot, idle at tt), on schematic copies in `build/study/` |
| `make stages`, `make bpd_sweep`, `make main_sweep`, `make two_tone`, `make crossings` | the design runs above (all but the block sweeps build the layout first) |
| `make model_sweeps` | the model bench and the stages bench at tt and ss_hot, then the model's power sweep, two-tone and band sweep as CSV files in `build/model/` |
| `make datasheet` | `make layout` and `make model_sweeps`, then sp_hi, sp_lo, pin_hi and pin_lo on the extracted core at tt and ss_hot, and the datasheet's plots in `doc/plots/` from them, the stages bench and the model's sweeps (`python3 -m sutarc.datasheet`) |

`.ci/run` installs what it uses, runs `make test`, prints the pending list
and ends with its own wall and CPU minutes. On a clean clone of commit
f19c480 in a `mktemp -d` folder with an empty HOME (no shared folder beside
it, so signoff's lock check was not applicable there; `signoff lock` passed
in the working tree), it ended with SIGNOFF PASS for `signoff/core.toml`
and SIGNOFF OPEN for `signoff/sutarc.toml` (25 of 27 spec items, the two
unmet rows and the low range's settling on the pending list, all three
faults caught, no gmin stepping in the loop bench at any corner), 196 unit
tests passed, exit 0, and took 20.4 minutes of wall time and 74.2 CPU
minutes on 8 cores. The commit after f19c480 only changes this paragraph.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs
  that cover them.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/attempts/`: one record for each missed row, with its budget and each
  attempt's figures before and after.
- `doc/crossings.md`: the crossing runs outside CI, generated by `make crossings`.
