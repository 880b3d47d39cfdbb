# Wide MOS instances lose their gain at RF

## What happened

The first main-stage sketch drew each segment as one sg13_hv_nmos instance
with hundreds of fingers (w=3200u, ng=800). Driven from an ideal gate source
at ss_hot with a 9 ohm load, it gave a voltage gain of 0.78 at 1.7 GHz where
its 0.2 S transconductance promised 1.8. The short-circuit transconductance
y21 of that instance fell from 0.23 S at 0.1 GHz to 0.11 S at 1.9 GHz, with
69 degrees of phase lag (hand ngspice runs of the kit device alone, ss,
1.35 V, 85 C).

## Cause

The kit's hv MOS model card adds a gate resistance of a fixed size to each
instance (rgo = 35 ohm, rshg = 20 ohm/sq in the non-RF card) that does not
shrink as fingers are added. One instance of 5 pF of gate therefore has a
pole near 0.8 GHz. A drawn array is many PCells, each with its own gate
connection, so a single instance misstates the layout as well.

## Fix

Every wide device is written as copies of 25-finger cells of 4 um fingers
(w=100u ng=25 m=N), the way the array will be drawn. With 32 copies the
main stage keeps 0.23 S to 2.8 GHz with 12 degrees of lag at 2.8 GHz, and
the 1.7 GHz gain into 9 ohm went from 0.78 to 1.9 (same hand runs).
