# s11_hi: high-range S11 from 0.4 to 2.8 GHz

The row asks for S11 of at most -7 dB at every corner. We aim at -8 dB on
the schematic at ss_hot and ff_cold, so that the extracted core keeps the
limit. Every figure below is from the schematic.

The driver's input is about 57 ohm in parallel with 3.3 pF at 2.8 GHz at
ss_hot (Y11 of the core alone, hand S-parameter run of `sutarc_core` with
ideal bias feeds). The first cut's in_match (150 ohm shunt damping, 1 nH and
0.3 pF) left the driver's capacitance unmatched above 1 GHz.

## Attempt 1

Change: in_match became a damped pi ladder. A 0.96 pF shunt at RFIN (with
8 ohm of rppd in series), a 3.37 nH series inductor, and the driver's own
input capacitance as the last shunt arm. A 102 ohm rppd on its own 8 pF
cap_cmim damps the node beside the driver, and the 8 pF DC block sits next
to the driver gate, so the damping carries no DC (finding R5 holds).

| Figure (ss_hot) | Before | After |
|---|---|---|
| sp_hi.s11_max_db | -1.58 dB | -7.67 dB |
| sp_hi.gain_min_db | -0.83 dB | -1.51 dB |
| sp_hi.k_min | 5.65 | 7.52 |
| sp_hi.delta_max | 0.79 | 0.68 |
| stages, driver gate against a matched source at 2.8 GHz | 0.514 | 0.475 |

Runs: `signoff sim signoff/sutarc.toml sp_hi --corner ss_hot` and
`signoff sim benches/design.toml stages --corner ss_hot`, schematic.

The row is met at ss_hot, but the broadband damping takes more of the drive
at 2.8 GHz than the better match returns. The 8 ohm series resistor on the
RFIN shunt keeps |Delta| away from 1 near 10 GHz, where both ladders reflect
almost fully.

## Later changes that moved the row

The damping arm was given a series inductor (gain_hi, Attempt 2). With the
final networks:

| Corner | sp_hi.s11_max_db | sp_lo.s11_max_db |
|---|---|---|
| ss_hot | -7.99 dB | -8.15 dB |
| tt | -8.47 dB | -8.83 dB |
| ss_cold | -8.33 dB | not run |
| ff_cold | -8.54 dB | -9.55 dB |

Runs: `signoff sim signoff/sutarc.toml sp_hi --corner ss_hot`,
`--corner tt,ff_cold,ss_cold -j 2`, and the same for sp_lo at ss_hot, tt
and ff_cold, schematic.

The row is met on the schematic at every corner. At ss_hot it sits 0.01 dB
short of the -8 dB aim, so the extracted core has about 1 dB of margin
there. The driver's input capacitance and a Bode-Fano bound near -8 dB for
this band still set the limit (design note "S11 cannot reach -7 dB across
the band with this driver input").

## After the load line was raised

With the output ladder at 14 ohm (p1db_hi's attempt 5), the whole sign-off
run (`signoff run signoff/sutarc.toml`, schematic, 2026-12-20) gave s11_hi
of -7.47 dB at ss_hot, -7.78 at tt, -7.74 at ss_cold and -8.13 at ff_cold.
The row is met at every corner with 0.47 dB of margin at ss_hot, less than
the 1 dB that the extracted core was meant to have.

## After the core was drawn again

The core drawn from the schematic's sizes, with the driver's drains turned
away from its gate, has less wiring on the driver's output, so the driver's
gain and its Miller input conductance rise. On that core and the 18 ohm
ladder on a 3 nH choke, s11_hi fell to -6.99 dB at ss_hot (`signoff sim
signoff/sutarc.toml sp_hi --corner tt,ss_hot,ss_cold,ff_cold`, extracted,
2026-12-21), and -7.01 dB with the old ladder and choke on the same core,
so the drawing moved it. The input ladder's first shunt capacitor and
series inductor were swept on that core at ss_hot (0.9 to 1.4 pF, 2.5 to
3.2 nH, 16 runs, same command on copies): 1.15 pF and 3.0 nH (from 1.21 pF
and 2.83 nH) give -7.72 dB at ss_hot, -8.05 at tt, -7.97 at ss_cold and
-8.45 at ff_cold, for 0.11 dB of band-edge gain (8.28 against 8.39 dB at
ss_hot).
