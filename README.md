# Sutarc

Sutarc is a broadband power amplifier macro for the transmit path of a
multi-band radio, covering 0.4 to 2.8 GHz on IHP SG13G2 with one 1.5 V
supply (1.35 to 1.65 V, -40 to 85 C). An inductor-less broadband
pre-distorter (BPD) drives a class-AB common-source main stage whose output
devices are split in two segments, so that the RANGE pin selects a high
range for full-power bands and a low range with less quiescent current. The
BPD compresses and leads in phase where the main stage expands and lags,
which cancels third-order distortion. Only sg13_hv MOS, rppd resistors and
cap_cmim capacitors are used. The inductors are lumped Q = 10 models outside
the core.

```
                   VDD              VDD                  VDD
                    |                |                    |
 IREF_D ------> bias_d   IREF_M -> bias_m <- RANGE      choke 9 nH
                    | VBP            | VBA, VBB, RANGE_B   |
                    v                v                    |
 RFIN --[in_match]--+-> bpd ----------> pa_main (A | B) --+--[out_match]-- RFOUT
                        (RC feedback,   (3200 um,          (L-match to 9 ohm,
                         push-pull       25-finger cells)   2f0 trap, DC block)
                         P/N load)
          |<------------------- sutarc_core ------------------>|
```

This is the first cut at transistor level. It works at the typical corner
in both ranges. Most rows at the slow corner and the band-edge rows are not
met yet, and the layout, the behavioural model and the datasheet are not
built (see `signoff/pending`).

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

All figures are from the schematic (transistor level, with estimated wire
loads), made by `signoff run signoff/sutarc.toml` on 2026-12-20 at the
corners tt (1.5 V, 27 C), ss_hot (1.35 V, 85 C), ss_cold (1.35 V, -40 C) and
ff_cold (1.65 V, -40 C). Worst is the worst corner's figure.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Function, 1.7 GHz gain at -15 dBm, high range (func) | at least 10 dB | 13.7 dB | 10.6 dB | ss_hot | met |
| High-range output P1dB, 1.7 GHz | at least 13 dBm | 12.3 dBm | 9.2 dBm | ss_hot | not met (pending) |
| Low-range output P1dB, 1.7 GHz | at least 8 dBm | -0.3 dBm | -3.5 dBm | ss_hot | not met (pending) |
| High-range gain, least from 0.4 to 2.8 GHz | at least 10 dB | 3.2 dB | -0.8 dB | ss_hot | not met (pending) |
| High-range S11, greatest from 0.4 to 2.8 GHz | at most -7 dB | -1.6 dB | -1.6 dB | ss_hot | not met (pending) |
| High-range AM-PM deviation to P1dB | at most 5 deg | 0.5 deg | 3.0 deg | ff_cold | met |
| High-range PAE at P1dB | at least 15% | 13.3% | 8.3% | ss_hot | not met (pending) |
| K, high range, 0.1 to 10 GHz | above 1 | 4.9 | 4.4 | ss_cold | met |
| Delta, high range, 0.1 to 10 GHz | below 1 | 0.79 | 0.80 | ss_cold | met |
| K, low range | above 1 | 6.5 | 5.4 | ff_cold | met |
| Delta, low range | below 1 | 0.79 | 0.82 | ss_cold | met |
| Peak drain-source voltage at P1dB, high range | at most 3.3 V | 2.03 V | 2.43 V | ff_cold | met |
| Peak drain-source voltage at P1dB, low range | at most 3.3 V | 1.66 V | 1.83 V | ff_cold | met |
| Quiescent power, high range | at most 120 mW | 95.2 mW | 99.6 mW | tt, 10 mismatch samples | met |
| Quiescent power, low range | at most 30 mW | 28.0 mW | 29.3 mW | tt, 10 mismatch samples | met |
| BPD loop phase margin, worse range | at least 45 deg | 77.8 deg | 74.8 deg | ff_cold | met |
| Spurs up to the step past P1dB, high / low range | at most -40 dBc | -72.4 / -71.1 dBc | -72.3 / -68.5 dBc | ss_cold / ss_hot | met |
| Output RMS after a 50 mV supply kick | at most 1 mV | 0.027 mV | 0.028 mV | ss_cold | met |
| VDD minus reference pin (idle, pin_hi, pin_lo) | at least 0.3 V | 0.71 V | 0.48 V | ss_cold | met |
| Model P1dB against transistors | at most 1 dB | | | | not built (pending) |
| IMD3, two tones 6 dB below P1dB (model, stretch) | at most -30 dBc | | | | not built |

The last three rows are our own: spurs, output after a supply kick, and the
reference-pin headroom. The reasons for each unmet row are in
`signoff/pending` and in `doc/notes/`.

## Benches

Plain ngspice decks in `benches/`, each with a 50 ohm source and load, each
reference current from an hv PMOS mirror, and RANGE from an hv inverter. The
waveform and S-parameter measurements are in `sutarc/measure.py`.

| Bench | What it runs | CPU minutes at tt |
|---|---|---|
| func | 1.7 GHz at -15 dBm available, high range, 40 ns | 0.07 |
| idle | start-up from zero, both ranges, supply kicks, 4.5 us | 0.35 |
| sp_hi, sp_lo | S-parameters 0.1 to 10 GHz, 100 points a decade plus 0.4 and 2.8 GHz | 0.11, 0.11 |
| bpd_loop | driver loop broken at its gate, both ranges | 0.33 |
| pin_hi, pin_lo | 22 power steps of 100 ns at 1.7 GHz, -20 to +8 dBm available | 3.28, 2.96 |

The block sweeps run each block alone at 1.7 GHz in the power steps of
pin_hi, from `benches/design.toml`, and print one AM-AM and AM-PM table a
block (gain and phase against the first step) with a fitted third-order
term. bpd_sweep keeps the driver in the whole amplifier, from a 50 ohm source
through in_match into pa_main's own input, and also prints the main stage in
place (X to RFOUT) and the whole amplifier. main_sweep drives pa_main through
37 ohm, the driver's output resistance at 1.7 GHz, once into the choke and
out_match and once with its drain held at VDD, which parts the transfer
curve from the knee. The measurement is `sutarc/sweep.py`.

The CPU minutes are from `make results` (one thread a run, no mismatch
samples). The whole `signoff run` took 4.9 minutes on 8 cores (35 CPU
minutes).

## Tools and use

The project needs the sign-off command `signoff`, which is installed on the
design machines; its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make test` | the measurement tests, then `signoff run signoff/sutarc.toml` (the test command) |
| `make results` | every bench at tt and its table, in `build/results.md` |
| `make sim BENCH=pin_hi CORNER=ss_hot` | one bench at one corner |
| `make sizing` | the load line, match, choke, trap, widths and mirror ratios |
| `make bpd_sweep`, `make main_sweep` | the block sweeps at tt, ss_hot, ss_cold and ff_cold, with their AM-AM and AM-PM tables |

`.ci/run` installs what it uses, runs `make test` and prints the pending
list.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs
  that cover them.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/attempts/`: one record for each missed row, with its budget and each
  attempt's figures before and after.
