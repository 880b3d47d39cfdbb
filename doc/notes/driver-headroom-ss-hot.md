# Gain and compression fall away at ss_hot

## What happened

The first cut gives 13.2 dB of small-signal gain at 1.7 GHz and 10.9 dBm of
output P1dB at tt (pin_hi, schematic). A shortened copy of pin_hi (steps of
30 ns instead of 100 ns, hand runs) gives 8.6 dB and 6.4 dBm at ss_hot
against 13.2 dB and 10.6 dBm at tt on the same deck.

## Cause

At ss_hot the driver's self-bias puts its drain at the driver's own Vgs,
near 1.1 V at 22 uA/um, under a 1.35 V supply. The load PMOS then has about
0.25 V across it and leaves saturation, which takes the driver's gain and its
up-swing together. At tt the drive at P1dB is already split between the
driver (0.45 dB of compression at P1dB) and the main stage (0.85 dB, from
cut-off on the gate's down-swing).

## Fix

Not yet. In the same hand runs a wider driver (1200 to 2000 um) gained only
0.8 dB of gain and 0.5 to 1 dB of P1dB at ss_hot, and a main stage of twice
the width (the width that a 0.35 V drive would need) lost gain at tt without
raising P1dB. Removing the RF coupling to the load PMOS gates dropped P1dB at
tt from 10.6 to 7.4 dBm, so the push-pull load stays. The rows stay on the
pending list with their figures.
