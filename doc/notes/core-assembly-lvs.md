# The first joined core failed LVS

## What happened

The four groups of `layout/sutarc_core.py` (pa_main, bpd, bias_d, bias_m)
each passed the kit's DRC and LVS on their own before they were joined. The
first `signoff run signoff/core.toml --only drc,lvs` on the joined core
(2026-12-21) was DRC clean and failed LVS three times in a row:

- RANGE was shorted to VDD.
- VBS was shorted to VSS.
- IN and FB were each split in two: the labelled pins held no device, and
  the driver's nets beside them held every device but no label.

## Cause

The bias groups return their rail as the widest Metal3 piece, and their rail
Metal3 has a gap around each pad. The core's VDD stub started at the right
end of that piece and the VSS stub ran to its left end, so each crossed a
pad in its path (RANGE in bias_m's VDD rail, VBS in bias_d's VSS rail).
The IN and FB runs end on Metal4 at the left edge, and the pin pads there
were drawn on Metal3 with no via between them.

## Fix

Every supply stub now ends at the group's edge, where the rail's Metal1 and
Metal2 run on under the pads, and each pin pad gets its Via3. The next run
matched. LVS on the joined core is the only check that sees such joins,
which is why `signoff/core.toml` draws the core as one cell (design review
finding C3); the planted layout fault swaps two of these joins.
