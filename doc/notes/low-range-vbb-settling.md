# The low range's power steps end before VBB settles

## What happened

In the low range segment B is biased in class B from its own replica, fed
by Xlow_b with about 8 uA. A copy of pin_lo with VBA, VBB and VBP held by
ideal sources at their operating-point levels (`signoff sim
build/diag/held.toml pin_lo_held --corner ss_hot`, extracted core,
2026-12-21, a diagnostic deck made from `benches/pin.inc` and not
committed) reads a different P1dB from the bench itself (`signoff sim
signoff/sutarc.toml pin_lo --corner ss_hot`, same core and date), for both
step schedules that pin_lo has had:

| Figure at ss_hot | 23 steps (0.5 dB from 0 dBm) | held | 15 steps (0.5 dB from +4.5 dBm) | held |
|---|---|---|---|---|
| op1db_dbm | 9.84 | 9.68 | 9.71 | 9.68 |
| gain_ss_db | 2.794 | 2.805 | 2.794 | 2.805 |
| ampm_dev_deg | 6.79 | 6.53 | 6.62 | 6.53 |

With 23 steps the bench read the P1dB 0.16 dB high. The 15-step schedule,
which jumps to +4 dBm and then takes eleven 0.5 dB steps, leaves less of
the shift of earlier steps in the line at the crossing and reads 0.032 dB
high, still above the 0.03 dB that the architecture allows a power sweep.

## Cause

Under drive the DC level of the driver output X falls (about 80 mV over
the sweep at ss_hot), and each step couples its share onto segment B's gate
through the 30 pF of coupling capacitors. The gate recovers through its
560 ohm feed and the VBB line. In the high range VBB comes from five
replica units at 1 mA and recovers in about 12 ns. In the low range the
replica runs at about 0.12 uA/um, which leaves it near 3.3 kohm, so the
line and segment B's 33 pF recover with about 130 ns, longer than a 70 ns
step. Holding VBB alone at its level in a hand run of the previous drawing
moved the P1dB by 0.39 dB (attempts record for p1db_lo, attempt 6), so
VBB is the line that matters.

## Fix

Not fixed. A line near 400 ohm needs about 90 uA in the replica at the same
density, which means a low-range replica of about 700 um switched onto
replica_b, or a source follower with a stacked replica and switches to
take it out of the high range. Either costs about 0.15 mW of the low
range's 1.1 mW of margin and new devices in bias_m's drawing. Longer steps
do not help within the CPU budget, because the step would have to last
about 0.5 us. The settled figure (9.68 dBm) meets the row with 1.7 dB to
spare, and the item stays on the pending list.
