# The loop bench's operating point falls back to a transient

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

What remains is the cold start of the bench's own operating points. ngspice
starts every `op` and every AC sweep's operating point from zero, and at
ff_cold each of the five solves needs gmin stepping. At tt and ss_cold only
the two low-range solves (after RANGE is switched) need it, and at ss_hot
none does. sp_hi, which has no probe sources, needs the same stepping at tt
(three solves), so the probe sources are not the cause.

## Fix

The inductor model's AC branch is now a fixed ladder without `hertz`, and
the board's reference mirror is eight times wider (w=320u l=2u ng=32), so
the pin is no longer starved at the slow corners. The bench itself was not
changed.

Both runs are `signoff sim signoff/sutarc.toml bpd_loop --corner
tt,ff_cold,ss_hot,ss_cold -j 2 --samples 0` on the extracted core of
2026-12-21, before and after the change. The counts are lines of each
corner's run.log.

| Corner | gmin stepping before | after | singular matrix before | after | transient op before | after | phase margin before (deg) | after (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 1216 | 4 | 12 | 0 | 0 | 0 | 73.24 | 73.37 |
| ff_cold | 1580 | 10 | 24 | 0 | 0 | 0 | 69.57 | 69.54 |
| ss_hot | 154 | 0 | 5 | 0 | 0 | 0 | 76.49 | 77.17 |
| ss_cold | 1582 | 4 | 23 | 0 | 4 | 0 | 73.21 | 73.63 |

Each gmin-stepping pass writes two lines (start and completed), and each
transient fallback two (started and finished). The extracted core shows the
fallback only at ss_cold before the change.

The operating point still needs dynamic gmin stepping at tt, ff_cold and
ss_cold, so the pending entry stays. No `.nodeset` was tried.
