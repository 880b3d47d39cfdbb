# The main stage's model sweep pulled the driver off its bias

## What happened

The model bench drives the main stage alone by opening the core's node X
as a port and driving it from a bench source, with the driver biased and
its input idle. The first cut drove X through 50 ohm and reached only
0.28 V at X with +8 dBm available, against the 0.48 V that the driver gives
X at 4 dB past P1dB. Through 10 ohm the swing was there, but X sat at
0.18 V of DC instead of the driver's 0.70 V (ss_hot, extracted core, hand
runs of the model bench's decks on 2026-12-21). The source's DC path to
ground had pulled the driver's output down, so its devices ran away from
their bias and the main stage saw a different source impedance.

## Cause

X is about 1.9 - j10 ohm at 1.7 GHz, set by the main gates' coupling and
Miller capacitance. A source of that order swamps the driver's output both
at DC and at the harmonics.

## Fix

The bench source drives X through 1 kohm, with 2.5 to 68 V of EMF. At X it
is a current source beside the driver's output, so X keeps the driver's DC
(0.67 V at ss_hot) and the main stage sees the driver's own output
impedance, as in the amplifier. The model's P1dB at ss_hot moved from 10.95
to 10.92 dBm with the change (`signoff sim signoff/sutarc.toml model
--corner ss_hot`, extracted core), so the 0.85 dB by which the model stays
below the transistors there is not the drive (note "The model's P1dB is
low at ss_hot").
