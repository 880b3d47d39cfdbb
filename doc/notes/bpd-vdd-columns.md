# VDD columns of the driver shorted the load replica and PG2F

## What happened

With the driver's first load row grown from 19 to 21 cells, Magic's
extraction of the redrawn core no longer matched the schematic: bias_d's
replica drain and the BPD's PG2F net were joined to VDD (`make layout`,
2026-12-21).

## Cause

The Metal3 VDD columns of the load rows stand every 6 um up to the end of
the first load row and rise to the top rail. The first row used to end
before the control row's last slot. The longer row carried three columns
past the control row, where the last resistor's stubs and the load
replica's drain and gate pads rise, and those columns touched them.

## Fix

The columns now stop at the control row's end as well as the load row's,
and the part of the row past the control row takes its VDD along the row's source strap.
The drawing is clean in DRC and LVS again (`signoff run signoff/core.toml`).
