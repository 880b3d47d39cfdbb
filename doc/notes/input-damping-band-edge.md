# Broadband input damping takes the band edge

## What happened

With in_match rebuilt as a pi ladder around the driver's input capacitance
and damped by a 102 ohm rppd on its own capacitor beside the driver, S11 at
ss_hot went from -1.6 to -7.7 dB, but the least gain fell from -0.8 to
-1.5 dB. The driver gate's voltage against a matched source at 2.8 GHz fell
from 0.514 to 0.475 (sp_hi and stages at ss_hot, signoff sim, schematic).

## Cause

A resistor across the driver's input takes its share of the drive at every
frequency. At 2.8 GHz the driver is about 57 ohm in parallel with 3.3 pF,
so a 102 ohm arm beside it takes about a third of the power that the match
delivers. The damping is needed only at the bottom of the band, where the
driver's input resistance is high and the gain is in surplus.

## Fix

The damping arm got a series inductor: 31 ohm, 5.96 nH and 16 pF to VSS.
At 0.4 GHz it damps, and at 2.8 GHz it is about 100 ohm of reactance. The
gate's voltage at 2.8 GHz rose to 0.709, the least gain at ss_hot to 7.2 dB
and S11 to -8.0 dB (same runs, schematic). The 16 pF keeps the arm free of
DC, and the DC block stays next to the driver gate.
