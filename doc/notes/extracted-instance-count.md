# Magic extracts one transistor a finger

## What happened

Before the array was drawn, one main-stage cell (nmosHV, w=100u l=0.45u
ng=25, wired as in `layout/sutarc_core.py`) was drawn alone and extracted
with `signoff extract` in a scratch configuration on 2026-12-21. Magic wrote
25 sg13_hv_nmos instances of w=4u, one for each finger, with their junction
areas split between neighbours.

At that rate the core comes out with about 1,900 MOS instances (pa_main
alone 800), against the 400 that design review finding R14 allows. To see
the cost, the func deck at tt (`signoff sim signoff/sutarc.toml func
--corner tt`, schematic) was run again by hand with ngspice, once as it
stands and once with pa_main's 32 cells written as 800 single-finger
instances:

| pa_main written as | MOS instances in pa_main | ngspice CPU time |
|---|---|---|
| 32 instances of ng=25 | 32 | 6.5 s |
| 800 instances of one finger | 800 | 162 s |

The second deck gave its fingers no junction areas, so only its time is a
figure here; its gain is not comparable.

## Cause

Each gate stripe over the active area is a transistor to Magic. The IHP
PCell draws the fingers of one device as separate stripes, and the kit's
model for ng fingers is one PSP instance that takes ng as a parameter.

## Fix

The fingers are kept as drawn (the schematic's finger width and count), and
`python3 -m sutarc.merge`, run by `make layout`, joins Magic's fingers back
into the drawn cells. Fingers that share gate, bulk, length and finger
width, and whose source and drain nets agree in either order, are one group.
The kit's model adds a gate resistance to each instance (design note "Wide
MOS instances lose their gain at RF"), so one instance of 450 fingers would
not be the 18 cells that are drawn. Each group is therefore written in the
cell structure of the schematic device with the same nets (ng fingers a
cell, m cells), with the summed junction areas and perimeters of each side
shared out over the cells; the first version of the merge, which wrote each
group as one instance, was replaced before any figure was taken from it.
Dummy fingers with all four terminals on VSS are left out, and every wiring
capacitor that Magic extracted is kept. The core's 1,589 fingers come back
as 35 devices (`make layout`, 2026-12-21), which is the schematic's count.
The redrawn core, with the array in two columns, a dummy at both ends and in
the middle of every row and one-finger mirror units in the bias cells, has
1,741 fingers, which come back as the same 35 devices; a copy of the circuit
with pa_main at m=21 and m=27 gave 2,237 fingers and 35 devices (`make
layout`, 2026-12-21). With bias_m's second replica and its mirror output
drawn, the core has 1,975 fingers, which come back as the same 35 devices
(`make layout`, with Xhigh drawn at w=324u ng=60).
`signoff/sutarc.toml` simulates this netlist through `extracted =`, which
signoff holds to the schematic by LVS and to at least half of Magic's
capacitance. `signoff/core.toml` runs Magic's own netlist.

The two netlists do not give the same figure. At tt the function row read
15.14 dB on Magic's own netlist (`signoff run signoff/core.toml`) and 14.58
dB on the merged one (`signoff sim signoff/sutarc.toml func --corner tt`),
both on the drawn core before the drain-strap turn of the main cells
(2026-12-21). Magic's 1,589 instances each carry the model's gate
resistance, so in parallel they have about a twenty-fifth of the gate
resistance of the drawn cells. The merged netlist keeps the schematic's
count of gate connections, and it is the one that signs the rows.
