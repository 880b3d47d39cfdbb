# The planted circuit faults stopped being caught

## What happened

The first whole sign-off run with the core drawn (`signoff run
signoff/sutarc.toml`, extracted, 2026-12-21) failed its faults check:
bpd_feedback_to_vss and range_b_swapped each gave no value for their row,
because build/layout/sutarc_core.spice "is not an extraction of this cell".
A crash is no catch. The stages design bench failed the same day on its
probe of the main gate, `v(xdut.xcore.xpa.ga)`.

## Cause

Both patches changed the schematic only. Once every bench simulates the
extracted core, a schematic slip no longer reaches the simulated netlist,
and LVS between the unchanged drawing and the patched schematic stops the
run. Rebuilding with `make layout` alone would not help either, because
`signoff extract` refuses a drawing that does not match its schematic. The
stages bench named a net inside the hierarchy, which the flat extracted
netlist calls `xpa_ga`.

## Fix

Each circuit fault now makes its slip in the schematic and draws it the same
way in `layout/sutarc_core.py` (the feedback resistor's end taken to the VSS
rail, the RANGE and RANGE_B risers of the segment B switches swapped), with
`build = "make layout"`, so the faulty core is drawn, extracted and merged
before its row runs. Both are caught again (function_tt and pq_lo). The
layout fault, which LVS must catch, rebuilds the drawing alone (`make
drawing`). The stages bench probes `v(xdut.xcore.xpa_ga)`.

The drawing now reads every device size from the schematic, so a fault that
only resizes a device (main_mirror_width, bias_m's Xhigh at Xlow's width)
patches `ip/bias_m.spice` alone and is drawn by the same `make layout`.

## After the bias lines got their own replicas

bias_m's VBB line lost its range switch (Xgate_n, Xgate_p) when each line
got its own replica, so the RANGE-logic fault that swapped RANGE and
RANGE_B there no longer had a place. Its first rewrite swapped them on
Xpulldown alone, which by the circuit cannot raise the low range's quiescent
power (reasoned, not run): Xhigh_b is off in the low range, so VBB falls either way. The fault
now swaps RANGE and RANGE_B on the three switches of high_gate (Xpass_n,
Xpass_p, Xpullup), so the high-range mirror sides run in the low range;
pq_lo reads 49.7 mW at tt and the row fails (fault run of `signoff run
signoff/sutarc.toml`, 2026-12-21). The mirror-width fault now gives both
high-range sides (Xhigh and Xhigh_b) the low-range side's line, and the
model's P1dB at tt falls to 12.41 dBm.
