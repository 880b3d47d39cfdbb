# The loop bench's operating point

The loop bench (bpd_loop) breaks the driver's feedback at its gate and makes
four AC sweeps, two per range, with an `op` before them. Every one of these
five analyses solves the operating point again from a cold start, and RANGE
is switched to the low range by `alter vrn` before the last two.

## What happened

The whole sign-off run of 2026-12-20 (`signoff run signoff/sutarc.toml`,
schematic) passed bpd_loop at every corner (least 74.3 deg at ff_cold) but
noted that an operating point of bpd_loop converged only by ngspice's
transient fallback. Its logs show hundreds of gmin-stepping passes and
singular-matrix warnings on the bias line VBA and segment A's gate. A run of
the same bench on the first cut (`signoff sim signoff/sutarc.toml bpd_loop
--corner ff_cold`, schematic) shows the same gmin stepping, so it is not new
with this circuit.

## Cause

The inductor model gave the AC benches a series loss written with `hertz`,
and ngspice solves the operating point again at every AC point for such an
element. The bench makes four AC sweeps of 201 points, so each corner made
804 operating-point solves from cold, each with the choke's DC resistance at
the swept frequency's value. Most of the gmin stepping, every
singular-matrix warning and the transient fallback came from those solves.
The design note "Inductor DC resistance drifted in AC runs" gives the model's
side.

What remained was the cold start of the bench's own five solves. ngspice
starts each of them from zero, and the kit's PSP103 models have no voltage
limiting, so Newton's method does not find the bias mirrors' diode-connected
nodes unaided (the board mirrors, bias_d and bias_m, and the replicas behind
VBA, VBB, VBP and VBS, all fed by current sources). At ff_cold every solve
needed gmin stepping, at tt and ss_cold the two low-range solves did, and at
ss_hot none did. sp_hi, which has no probe sources, needed the same stepping
at tt (three solves), so the probe sources were not the cause.

## Fix

The inductor model's AC branch is now a fixed ladder without `hertz`, and
the board's reference mirror is eight times wider (w=320u l=2u ng=32), so
the pin is no longer starved at the slow corners.

The bench now gives ngspice initial guesses (`.nodeset`) on the board
mirrors, the bias_d and bias_m mirrors, VBP, VBS and the signal path (IN,
FB, the driver output and the drain). A nodeset only holds the node during
the first iterations and is then released, so the circuit and the converged
operating point are unchanged. The guesses are the typical high-range
values, one set for every corner, except the bias_m mirror gate:

| Node | Guess (V) | Typical value at tt (V) |
|---|---|---|
| IRD, IRM | 0.79 | 0.792 |
| board mirror gates | 0.56 | 0.560 |
| VBP, bias_d gate | 0.41 | 0.409 |
| bias_d drain | 0.89 | 0.887 |
| VBS | 0.65 | 0.646 |
| bias_m mirror gate | 0.45 | 0.579 |
| bias_m diode drain | 0.92 | 0.918 |
| IN, FB | 1.01 | 1.008 (0.903 in the low range) |
| driver output | 0.60 | 0.597 (0.572 in the low range) |
| D | 1.47 | 1.467 (1.495 in the low range) |
| VBB, bias_m replica_b | 0.6 | 0.81 (0.56 in the low range) |

The bench names the nodes as in the schematic (for example
xcore.xbm.mirror_gate), and signoff writes the extracted core's names
(xcore.xbm_mirror_gate) into the configured deck, so both views get every
guess without a warning.

We tried other aids first, all in hand runs of the configured extracted
decks with two `op` solves (high range, then low range), where each
stepped solve writes two lines:

- Guesses at the typical tt values on every node, the mirror gate included,
  clear tt, ff_cold and ss_hot but the low-range solve at ss_cold still
  steps. With every other node at its exact ss_cold value, a mirror-gate
  guess of 0.55 V or more still steps there, 0.50 V or less does not.
- `.option itl1` of 200, 500 and 1000 without guesses still steps at ff_cold
  (4, 2 and 2 lines) and at ss_cold (2 lines each).

The chosen guesses were also run over a grid of the tt, ff_cold and ss_cold
decks' model corners at vdd 1.35, 1.5 and 1.65 V and -40, 27 and 85 C (27
decks, the same two-solve form). None stepped, against 23 of 27 without
guesses, and mirror-gate guesses of 0.40 and 0.50 V also gave none.

## Runs

The runs are `signoff sim signoff/sutarc.toml bpd_loop --corner
tt,ff_cold,ss_hot,ss_cold -j 2 --samples 0` of 2026-12-21. The counts are
lines of each corner's run.log. Each gmin-stepping pass writes two lines
(start and completed), and each transient fallback two (started and
finished).

The inductor and mirror change, on the extracted core, before and after:

| Corner | gmin stepping before | after | singular matrix before | after | transient op before | after | phase margin before (deg) | after (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 1216 | 4 | 12 | 0 | 0 | 0 | 73.24 | 73.37 |
| ff_cold | 1580 | 10 | 24 | 0 | 0 | 0 | 69.57 | 69.54 |
| ss_hot | 154 | 0 | 5 | 0 | 0 | 0 | 76.49 | 77.17 |
| ss_cold | 1582 | 4 | 23 | 0 | 4 | 0 | 73.21 | 73.63 |

The extracted core shows the fallback only at ss_cold before this change.

The nodesets, on the extracted core and (with `--schematic`) on the
schematic, before and after. No run shows a singular matrix or a transient
fallback.

| Corner | View | gmin stepping before | after | phase margin before (deg) | after (deg) |
|---|---|---|---|---|---|
| tt | extracted | 4 | 0 | 73.3733 | 73.3733 |
| ff_cold | extracted | 10 | 0 | 69.5439 | 69.5415 |
| ss_hot | extracted | 0 | 0 | 77.1645 | 77.1645 |
| ss_cold | extracted | 4 | 0 | 73.6263 | 73.6470 |
| tt | schematic | 4 | 0 | 80.3017 | 80.3017 |
| ff_cold | schematic | 10 | 0 | 78.2702 | 78.2686 |
| ss_hot | schematic | 6 | 0 | 82.8057 | 82.8057 |
| ss_cold | schematic | 10 | 0 | 81.1072 | 81.1111 |

The largest change in phase margin is 0.021 deg (extracted, ss_cold). In
hand runs of the configured extracted decks, the operating points with and
without guesses differ by at most 0.55 mV at ss_cold (IN, high range) and
0.22 mV at ff_cold, which is within ngspice's default tolerances, and that
difference is what moves the margin.

These four are every corner of the specification, and the loop row has no
mismatch samples. The whole `signoff run` was not repeated. The other AC
benches (sp_hi among them) still start cold and were not changed.

## With segment B in class B

The runs above are on the circuit before the low range's changes, when
bias_m pulled VBB to VSS in the low range. With segment B biased in class B,
VBB in the low range comes from replica_b at about 8 uA, and the CI run of
commit dc9fef8 showed the two low-range solves stepping again at ss_cold
(4 lines). A guess of 0.6 V on VBB and replica_b, between the two ranges'
levels, clears it. `signoff sim signoff/sutarc.toml bpd_loop --corner
tt,ss_hot,ss_cold,ff_cold -j 4 --samples 0`, with and without
`--schematic`, and `signoff sim benches/design.toml bpd_loop` at the five
crossings (2026-12-21) show no gmin-stepping line in any run:

| Corner | Extracted, phase margin (deg) | Schematic, phase margin (deg) |
|---|---|---|
| tt | 73.35 | 79.89 |
| ss_hot | 77.87 | 83.24 |
| ss_cold | 73.60 (73.62 in the CI run) | 80.84 |
| ff_cold | 69.51 | 77.95 |

At the crossings the extracted core's margins are 72.8 to 76.2 deg.
