# The main stage compresses at its drain, not at its gate

## What happened

At ss_hot the first cut reached 9.2 dBm of output P1dB, and both stages
compressed from the lowest step on (`signoff sim signoff/sutarc.toml pin_hi
--corner ss_hot`, schematic). Lowering pa_main's current did not give the
expansion that the cancellation needs until the gain had fallen by 4 dB.

## Cause

The main_sweep bench (`signoff sim benches/design.toml main_sweep --corner
ss_hot`, schematic, first cut at 12.5 uA/um) parts the transfer curve from
the drain:

| Load | 0 dBm available | +5 dBm | +8 dBm |
|---|---|---|---|
| Drain held at VDD: input (V pk), gain of drain current, phase | 0.24, -0.15 dB, -0.2 deg | 0.44, -0.43 dB, -0.7 deg | 0.63, -0.47 dB, -1.5 deg |
| Choke and out_match: input (V pk), gain to RFOUT, phase | 0.20, -0.27 dB, -0.8 deg | 0.37, -1.02 dB, -3.0 deg | 0.54, -2.02 dB, -5.4 deg |
| Choke and out_match: drain swing (V pk), gain to drain | 0.33, -0.27 dB | 0.55, -1.02 dB | 0.71, -2.03 dB |

The transfer curve alone stays within 0.5 dB over the whole drive and
expands again past 0.6 V pk. Loaded, the stage is 1 dB down at 0.37 V pk of
input, where the drain swings 0.55 V pk around 1.22 V, so its lowest point
is near 0.7 V. The drain and RFOUT fall together, so out_match is linear and
the loss is between gate and drain. The hv device has a soft knee: at the
gate's peak its current still falls by about a quarter between 1.3 V and
0.35 V of drain voltage (the DC table in sutarc/sizing.py), so its output
conductance rises through the whole lower half of the drain swing. That is a
gradual, largely third-order compression, which a compressing driver can
only add to.

The four sweep corners agree (`make main_sweep`, schematic, first cut). With
out/in fitted as g1 (1 + c3 |v_in|^2) over the steps within 1 dB of small
signal, the loaded stage's c3 is -0.79, -0.80, -1.49 and -0.96 per V^2 at
tt, ss_hot, ss_cold and ff_cold, and the stiff-drain stage's stays within
0.03 per V^2 of zero at each of them.

The choke's DC resistance moves the drain's mean from 1.26 V at idle to
1.20 V at 0.54 V pk of input in the same run, which takes about 0.06 V more
off the swing at the knee.

A DC sweep of the unit finger (16 um, Vds = 1.3 V, schematic) puts the zero
of its third-order transconductance at 7.3 uA/um at ss_hot, 7.5 at tt, 5.7 at
ss_cold and 7.6 at ff_cold. At 12.5 uA/um the stage sits above it, where the
transfer curve compresses.

## Fix

Not fixed yet. Biased below its third-order zero, the stage's transfer curve
expands enough to cover the knee: in a shortened main_sweep at ss_hot (50 ns
steps, hand run, schematic) the stage at 5 uA/um stayed within 0.4 dB up to
11.9 dBm at RFOUT and reached its own 1 dB point at 14.1 dBm, against
11.3 dBm at 12.5 uA/um. Its gain from the main gate to RFOUT fell from 10.7
to 7.0 dB, and it lagged 8.6 deg at 11.9 dBm.

A bias law for that point was built and run as p1db_hi's attempt 1: the
replica takes a fixed 72 uA share of IREF_M plus the current of a 45 kohm
rppd from VDD, switched in the high range, and the low range's top-up to
100 uA moves to the switched PMOS. That puts the replica at 5.2 uA/um at
ss_hot and ss_cold, 5.8 at tt and 6.6 at ff_cold, where a fixed density
would leave the third-order term 1.4 times larger at tt and 2.1 times at
ff_cold than at ss_hot. In the amplifier it lowered P1dB at ss_hot from 9.2
to 7.7 dBm and the gain from 10.6 to 7.7 dB, because the driver's output
stops near 0.55 V pk and the deeply biased stage needs 0.73 V pk. The func
row (at least 10 dB) would fail at ss_hot with it, so the first cut's fixed
density of 12.5 uA/um stays until the driver has that swing or the load line
is lowered (see the attempts on p1db_hi).
