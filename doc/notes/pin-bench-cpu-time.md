# The power sweeps take 9 CPU minutes against a budget of 6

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

## What stands

The bench is kept as it is. Shortening the 100 ns steps would cut into the
settling of the 18 ns gate feeds, and fewer steps would coarsen the P1dB
search. CI stays within its 30 minutes on 8 cores (README). The budget miss
is on `signoff/pending` as an own row.
