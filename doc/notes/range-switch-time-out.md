# The RANGE switching bench timed out

## What happened

The first `make crossings` on 2026-12-20 ran range_switch at ss_cold and
ff_cold while a whole `signoff run` and `make results` shared the 8 cores
(load average about 20). Both runs stopped at signoff's 30-minute time-out
with no figure. The same deck had taken 20 CPU minutes alone at tt on the
first cut (`signoff sim benches/design.toml range_switch --corner tt`,
schematic).

## Cause

The deck runs 5.5 us of 1.7 GHz carrier at a 36.8 ps step, which is about
20 CPU minutes at best. Under that load the wall time passed 30 minutes.

## Fix

The bench's entry in `benches/design.toml` has `minutes = 60`, and it was run
again on a quieter machine. Both corners then gave figures
(`doc/crossings.md`).
