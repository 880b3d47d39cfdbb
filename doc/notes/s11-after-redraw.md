# S11 fell past -7 dB when the core was drawn again

## What happened

After the core was drawn again from the schematic's sizes and the output
ladder moved to 18 ohm on a 3 nH choke, sp_hi gave s11_max_db = -6.99 dB
at ss_hot on the extracted core (`signoff sim signoff/sutarc.toml sp_hi
sp_lo func bpd_loop --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-21),
against the specification's -7 dB. The schematic of the same point gave
-7.51 dB, and the earlier drawing -7.20 dB.

## Cause

The new drawing, not the ladder. With the old ladder and choke on the new
drawing S11 was -7.01 dB at ss_hot (same command on a copy). The new
drawing has less wiring on the driver's output, so the band-edge gain rose
by 0.45 dB, and with it the driver's Miller input conductance, which
detunes the input ladder near 2 GHz, where S11 peaks.

## Fix

The input ladder's first shunt capacitor and series inductor were swept on
the new drawing at ss_hot (16 runs on copies) and moved from 1.21 pF and
2.83 nH to 1.15 pF and 3.0 nH: -7.72 dB at ss_hot and -7.96 to -8.44 dB at
the other corners in the sign-off run, for 0.11 dB of band-edge gain
(attempts record for s11_hi).
