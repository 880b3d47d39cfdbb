# Inductor DC resistance drifted in AC runs

## What happened

The inductor model ind_q10 (input ladder, choke and output ladder) gave the
AC and S-parameter benches a series loss of max(wL/10, rdc) written with
ngspice's `hertz`. ngspice solves the operating point again at every AC
point when an element depends on `hertz`, and it then uses that point's
resistance at DC as well. The choke carries the main stage's 60 to 100 mA,
so its DC resistance rose from 0.75 ohm to 5.3 ohm at 2.8 GHz and 19 ohm at
10 GHz, and the bias sagged along the sweep. The transient branch (fa > 0)
was not affected.

## Cause

A frequency-dependent resistor is not a fixed network in ngspice. Its value
at the swept frequency enters the DC solution as well as the small-signal
one, so the model's DC resistance was rdc only at and below 0.4 GHz.

## Fix

For fa = 0 the model is now a fixed ladder: rdc in series with two sections,
each an inductor across a resistor. The values are fixed multiples of l and
rdc, fitted once by `python3 -m sutarc.inductor_fit`, which holds the
reactance within 2 % of wL from 0.4 to 2.8 GHz and minimises the largest Q
error there. The DC resistance is exactly rdc.

A resistor-inductor network cannot hold Q within 10 % of 10 across the band
when its DC resistance is the 0.4 GHz loss, because each section's
resistance rises at most with the square of frequency. The fit spreads the
error evenly, so Q is 8.47 at both band edges and 11.5 near 1 GHz.

| f (GHz) | R old (ohm) | R new (ohm) | X old (ohm) | X new (ohm) | Q old | Q new |
|---|---|---|---|---|---|---|
| 0.1 | 0.754 | 0.764 | 1.88 | 1.93 | 2.50 | 2.52 |
| 0.4 | 0.754 | 0.908 | 7.54 | 7.69 | 10.00 | 8.47 |
| 1.0 | 1.885 | 1.655 | 18.85 | 19.07 | 10.00 | 11.52 |
| 1.7 | 3.204 | 3.083 | 32.04 | 32.00 | 10.00 | 10.38 |
| 2.8 | 5.278 | 6.107 | 52.78 | 51.72 | 10.00 | 8.47 |
| 5.0 | 9.425 | 14.76 | 94.25 | 89.92 | 10.00 | 6.09 |
| 10 | 18.85 | 47.95 | 188.5 | 169.6 | 10.00 | 3.54 |

The table is for l = 3 nH (the choke) from the fitting script. A hand
ngspice AC run of the subcircuit alone gave the same values to the printed
digits and 0.754 ohm at DC. Above 2.8 GHz the ladder is lossier than Q = 10,
which damps the K and Delta rows and the loop bench's upper decade more than
before.

The S-parameter benches were run before and after on 2026-12-21
(`signoff sim signoff/sutarc.toml sp_hi sp_lo --corner tt,ss_hot -j 2
--samples 0`, extracted core). The after run also has the board's wider
reference mirror (w=320u l=2u ng=32 in place of 40/2), so the table shows
both changes together.

| Figure | Corner | Before | After |
|---|---|---|---|
| sp_hi least gain (dB) | tt | 10.691 | 10.490 |
| sp_hi least gain (dB) | ss_hot | 8.279 | 8.208 |
| sp_hi greatest S11 (dB) | tt | -8.044 | -8.050 |
| sp_hi greatest S11 (dB) | ss_hot | -7.716 | -7.761 |
| sp_hi least K | tt | 11.98 | 11.96 |
| sp_hi least K | ss_hot | 13.48 | 13.26 |
| sp_lo least gain (dB) | tt | 1.945 | 1.516 |
| sp_lo least gain (dB) | ss_hot | -0.777 | -0.995 |
| sp_lo least K | tt | 14.40 | 14.47 |
| sp_lo least K | ss_hot | 17.30 | 17.00 |
| greatest Delta, both ranges | tt and ss_hot | 0.885 | 0.866 |

The correct DC bias raises the band-edge gain, but the ladder's Q of 8.47
at 2.8 GHz costs more than that, so the least high-range gain fell by 0.2 dB
at tt. The gain row's pending figures were not rerun at ss_cold and ff_cold.
