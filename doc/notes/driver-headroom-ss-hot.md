# Gain and compression fall away at ss_hot

## What happened

The first cut gave 13.2 dB of small-signal gain at 1.7 GHz and 10.9 dBm of
output P1dB at tt (pin_hi, schematic). A shortened copy of pin_hi (steps of
30 ns instead of 100 ns, hand runs) gave 8.6 dB and 6.4 dBm at ss_hot on the
same deck, and the first whole sign-off run gave 7.5 dBm at ss_hot and a
func gain of 8.8 dB there (all schematic).

## Cause

The driver's self-bias put its drain at the driver's own Vgs, near 1.1 V at
22 uA/um at ss_hot, under a 1.35 V supply. The load PMOS then had about
0.25 V across it and left saturation, which took the driver's gain and its
up-swing together. Behind it, the main stage compresses from cut-off on the
gate's down-swing well before the knee (drain minimum 0.69 V at P1dB), since
3200 um needs 0.56 V of gate swing at ss_hot for its 185 mA peak
(sutarc/sizing.py).

## Fix

A switched resistor of about 400 ohm from VDD into the driver gate, with a
700 ohm feedback resistor, holds the driver's drain below its gate in the
high range: 0.25 V below at ss_hot (drain at 0.83 V) and 0.48 V at tt, from
the operating point of the func deck (schematic). The PMOS switch, 40 um
wide, adds about 300 ohm in series; in the shortened pin_hi, which had the
resistor without the switch, the drain sat at 0.65 V at ss_hot and P1dB was
9.4 dBm. The shift grows with VDD - Vgs, so a wider switch would push the
driver toward triode at the fast, high-supply corner. The resistor has
since been replaced by a shift current mirrored from IREF_D (design note
"Driver drain in triode at ff_cold"). The second sign-off run (schematic) gave 9.2 dBm at ss_hot and 12.3 dBm at tt, and func at ss_hot
rose to 10.6 dB, so the function row now holds at every corner. The
mid-band small-signal gain fell by about 1.7 dB at tt in a hand AC run.

Tried in the shortened pin_hi and not kept: a wider driver (1200 to 2000 um,
0.5 to 1 dB more P1dB at ss_hot before the level shift), a main stage of
twice the width (less gain at tt, no more P1dB), and 25% more main-stage
current (0.5 dB at ss_hot for 15 mW of quiescent power). Removing the RF
coupling to the load PMOS gates dropped P1dB at tt from 10.6 to 7.4 dBm, so
the push-pull load stays. p1db_hi stays on the pending list.
