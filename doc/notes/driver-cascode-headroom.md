# A cascode on the driver has no headroom at ss_hot

## What happened

An 800 um hv NMOS cascode with its gate at VDD was put on the driver to
remove the Miller input conductance that bounds the driver gate's voltage
at 2.8 GHz. The least high-range gain at ss_hot fell from 7.16 to 2.68 dB
and S11 rose from -8.0 to -6.7 dB (sp_hi at ss_hot, signoff sim,
schematic).

## Cause

The driver is self-biased through its feedback resistor, and its gate sits
at 1.08 V at ss_hot. With the cascode in place the gate settles at 1.14 V
and the node between the two devices at 0.23 V, because a 1.35 V cascode
gate leaves no more (operating points of hand AC runs of the core at
ss_hot, schematic). The driver NMOS then runs in triode. Its transconductance
falls by more than the Miller term gives back. The core's maximum available
gain at 2.8 GHz fell from 13.9 to 10.3 dB in the same hand run.

## Fix

The cascode was not kept. A driver cascode would need a gate above VDD or
a driver biased well below its present 1.1 V of Vgs, which the driver's
swing and compression budget do not allow.
