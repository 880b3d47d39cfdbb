# Loop-gain probe read 250 degrees of phase margin

## What happened

The first bpd_loop run at tt (signoff sim, schematic) printed a phase margin of 251.7 degrees. The
loop gain it wrote had a phase that rose from 0 to +72 degrees while its
magnitude fell, which no minimum-phase loop does.

## Cause

The current-injection ratio was taken with the wrong sign. With the probe
source from the gate (IN) to the feedback return (FB), the current through
the source is the current into the FB side, so Ti = i(VINJ) / (1 - i(VINJ)),
and the return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2). The deck had a minus
sign in front of Ti.

## Fix

The sign was corrected in the bench. The probe was first checked on a
closed-form loop (an inverting gain of 10 with 100 ohm and 1 nF at its output,
1 kohm of feedback into 1 kohm and 10 pF), where the bench's T agreed with
the hand formula to every printed digit from 10 kHz to 1 GHz (hand ngspice
run). The tt figure of the same schematic became 72 degrees.
