# Rule and kit traps met in the drawn core

Each of these broke a group's DRC or LVS while the core was drawn
(`signoff run` with `--only drc,lvs` on each group alone, 2026-12-21), or
the whole core's when the drawing was made to read its sizes from the
schematic (`signoff run signoff/core.toml --only drc,lvs` and the faults'
`make layout`, 2026-12-21), or when bias_m's second replica was drawn
(`make drawing` and `signoff run signoff/core.toml`), and the layout script keeps the fix.

| Trap | Seen as | Fix in the script |
|---|---|---|
| KLayout's batch mode exits with status 0 on `SystemExit` | a run without `KLAYOUT_PATH` wrote no GDS and `make` went on | errors raise `LayoutError`, which exits 1 |
| ThickGateOx space of 0.86 um (TGO.e) | driver cells 0.4 um apart, the load row against the control row | driver cells abut; the control row sits 0.86 um clear |
| Metal2 area of 0.144 um2 (M2.d) | the gate strap of a one-finger device | that strap is widened 0.3 um each side |
| TopMetal1 over 30 um wide needs slits (Slt.c.TM1) | the main stage's first 63 um VSS arms | two arms 24 um wide |
| A bent rppd is counted as ps + 2w a bend by LVS and ps + 2w/1.85 by the model | 206 um in LVS for the 192 um shift resistor with five bends | stripe lengths that put the schematic's length within 1 % of both, three bends and one |
| The rppd PCell fails for ps of about 0.36 to 0.67 um with two or more bends | a NameError and a broken cell | ps = 0.8 um with an odd bend count |
| PMOS farther than 20 um from an ntap (LU.a) | bias rows below a tall PMOS | PMOS rows directly under the VDD rail and its ntap |
| Via1 cuts at the side of a rail | two bias groups abutted | rail cuts stay 0.2 um in from each side |
| Via cuts snapped to the grid one by one | TopVia1 0.415 um apart (TV1.b) on the main stage's VSS arms once the array moved | the first cut is snapped and the rest keep the exact pitch |
| VDD columns of the driver widened to 3.2 um | Metal3 0.02 um from a control-row resistor's stub (M3.b) | the columns keep 2.7 um, and the load replica's nets leave on pads of their own instead of taking two VDD columns |
| A PMOS row placed by the mirror's height alone | RANGE shorted to VDD in the build of the mirror-width fault: with Xhigh at 52 um the mirror was shorter than the inverter's PMOS, which ran into the VDD rail | the row's height is the tallest of the mirror halves and the switches |
| Metal5 over 30 um in both directions needs slits (Slt.c.M5) | bias_d's bottom-plate extension to VDD once the bias groups grew taller for bias_m's mirror rows | the extension is at most 28 um wide |
| Two risers of one net a little apart | Metal3 notches (M3.b) and merged Via2 cuts (V2.a) where risers from two mirror rows met on one track | a riser lands exactly on a passing riser of its net or keeps clear of it |
| A finger that is no multiple of 10 nm | the first delivered bias_m with Xhigh at w=324u ng=65 (4.985 um) | none: the drawing stops with a LayoutError naming the device, and the schematic must give a drawable finger |
| A mirror device with one finger a row half | no room for a riser on a 1 to 2 um strap when Xlow_b was first drawn with 2.5 um fingers (ng=3, then ng=9) and 1.35 um fingers that left no room for straps (ng=12 at w=16.2u), `make drawing`, 2026-12-21 | Xlow_b is w=30u l=4u ng=12, two fingers a row half at 2.5 um, and the drawing stops with a LayoutError naming the strap |

Magic also reports one floating poly piece at the end of most rppd, tied to
ground through 1e15 ohm in the extracted netlist (`make layout`, 2026-12-21), with at most 29 fF to
VSS. LVS matches with them, and they carry no current.

Two KLayout runs at once broke one of them: the kit's PCell library writes
each preprocessed module to the temporary folder under a fixed name and
deletes it after loading, so the second run found the file gone
(FileNotFoundError, then no PCell; seen when signoff built two faults at
once, 2026-12-21). `make drawing` gives KLayout a temporary folder inside
the build, so each copy of the project has its own.
