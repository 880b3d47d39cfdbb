# The loop bench's operating point falls back to a transient

## What happened

The whole sign-off run of 2026-12-20 (`signoff run signoff/sutarc.toml`,
schematic) passed bpd_loop at every corner (least 74.3 deg at ff_cold) but
noted that an operating point of bpd_loop converged only by ngspice's
transient fallback. Its logs show hundreds of gmin-stepping passes and
singular-matrix warnings on the bias line VBA and segment A's gate. A run of
the same bench on the first cut (`signoff sim signoff/sutarc.toml bpd_loop
--corner ff_cold`, schematic) shows the same gmin stepping, so it is not new
with this circuit. func, sp_hi and sp_lo, which use the same core, show no
singular-matrix warning.

## Cause

Not found yet. The bench differs from sp_hi only by the probe sources at the
loop break and by a second operating point after RANGE is switched, so one
of the two is the suspect.

## Fix

Not fixed. The phase margins (74.3 to 81.2 deg over the corners and
crossings) are close to the first cut's (74.8 to 77.8 deg), but until the
operating point converges directly, a node of the loop may be unsettled in
the AC run.
