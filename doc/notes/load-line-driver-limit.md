# Output power fell when the load line was lowered

## What happened

With the broadband networks in place, pin_hi at ss_hot gave 10.83 dBm of
output P1dB with 9.15 ohm at the drain. Lowering the load line to 8 and
7 ohm, to keep the drain above the hv device's soft knee, gave 10.47 and
10.08 dBm (`signoff sim signoff/sutarc.toml pin_hi --corner ss_hot`,
schematic, attempts record for p1db_hi).

## Cause

The block sweeps had shown that the main stage compresses at its drain, so
the knee looked like the limit. The driver's output, though, stops near
0.55 V pk at ss_hot, and a lower load line needs more drain current for the
same power, so more gate swing than the driver has. The knee and the driver
limit together, and at ss_hot the driver's swing is the larger of the two.

## Fix

The load line went the other way, to 14 ohm at 1.7 GHz with the ladder
refitted (P1dB 11.56 dBm, PAE 14.75 % at ss_hot, same command). That is
above the plan's 9 to 10 ohm, whose budget assumed a gate swing of 0.5 V pk
or more at the main stage.
