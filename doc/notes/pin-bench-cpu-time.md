# The power sweeps took 9 CPU minutes against a budget of 6

## What happened

With the core drawn, pin_hi at tt took 9.0 CPU minutes on the extracted core
when run alone (`signoff sim signoff/sutarc.toml pin_hi --corner tt -j 1`,
2026-12-21, idle machine). The architecture plan's budget is 6 minutes a
pin run on the extracted core.

## Cause

The drawing is not the cause. The same bench on the schematic took 9.3 CPU
minutes (`--schematic`, run at the same time), and the extracted deck with
Magic's floating poly nodes taken out took 9.0 (hand ngspice run). The
circuit that closed the worst-corner rows runs slower than the first cut,
whose pin_hi took 3.3 minutes. The earlier README took the 9-minute figure
of a loaded machine to be three times the idle one, which was wrong.
Raising ngspice's largest step to two or three times the output step did
not help: both hand runs were still going after 11 minutes and were
stopped, so the step is set by the truncation error, not by the limit.
The CPU time follows the simulated time, which was 22 steps of 100 ns.

## Fix

The sweep now takes 22 steps of 70 ns (1.54 us instead of 2.2 us). Two
coarse steps at -20 and -12 dBm available are followed by 0.5 dB steps
from -6 to +3.5 dBm, so the crossing is interpolated between finer steps
than before. The steps could only be shortened once the main-stage bias
lines settled within them (design note "The power steps end before the
main-stage bias lines settle").

CPU time of one `signoff sim ... -j 1` run (user plus system from
`/usr/bin/time -v`), with one other run of ours and other work on the
machine:

| Run | Core | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pin_hi, old sweep, old bias blocks | extracted, old drawing | 6.25 min | | | |
| pin_hi, new sweep, old bias blocks | extracted, old drawing | 4.14 min | | | |
| pin_hi, old sweep, old bias blocks | schematic | 5.94 min | 7.38 min | | |
| pin_hi, new sweep, new bias blocks | schematic | 4.40 min | 3.76 min | 4.36 min | 4.27 min |
| pin_lo, new sweep, new bias blocks | schematic | 3.42 min | 3.40 min | 3.57 min | 3.78 min |

The extracted core is the old drawing, redrawn and extracted for this
comparison with `layout/sutarc_core.py` and `signoff extract` against the
old schematic, because the new bias blocks are not drawn yet. Its old sweep
gives 13.23 dBm at tt, as in the sign-off run. The two extracted runs ran
side by side, and the new sweep takes 0.66 of the old one's CPU time. The
old sweep's 9.0 minutes of 2026-12-21 would scale to 6.0 minutes, so the
machine's load moves these figures by as much as the budget's margin. The
ss_hot run of the old sweep on the schematic shared the machine with about
ten other runs.

On the drawn core with the new bias blocks, the held-lines copy of pin_hi
(the same 22 steps of 70 ns, with three ideal hold sources added) took
476 CPU seconds for tt and ss_hot together (`/usr/bin/time -v signoff sim
... --corner tt,ss_hot -j 2`, extracted, 2026-12-21), about 4.0 CPU
minutes a corner, within the budget of 6.
