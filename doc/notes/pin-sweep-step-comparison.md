# A power step out of order at the coarse-to-fine boundary

## What happened

With three coarse steps, the fourth step of a pin_lo copy came out at
+4 dBm (the next coarse level) instead of the first fine level, and the
post refused the sweep because the available power did not rise from step
to step.

## Cause

The step level is a B-source expression, `k < ncoarse ? coarse : fine`, of
the step index `k = floor(time/tstep)`. A one-node ngspice 45 deck showed
`3 < 3` taken as true in that expression at k = 3, while `2 < 2` was false
at k = 2.

## Fix

The comparison is `k < ncoarse - 0.5` in `benches/pin.inc`, which leaves
half a step of room either way. The same deck then gave every level in
order at two and at three coarse steps.
