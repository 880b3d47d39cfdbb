# The board's reference mirror starved the bias pins

## What happened

Every bench feeds IREF_D and IREF_M from the board's PMOS mirror in
`benches/board.spice`, which must put 200 uA into each pin. Its diode and
output were 40/2 um. Hand op runs of the mirror alone, with the pin held at
0.88 V (2026-12-21), gave:

| Corner | Diode node | Current into the pin |
|---|---|---|
| tt | -0.001 V | 196 uA |
| ss_hot | -0.25 V | 180 uA |
| ss_cold | -0.18 V | 192 uA |
| ff_cold | 0.25 V | 199 uA |

With the pin at VDD - 0.3 V the 40/2 pair gave 140 to 165 uA.

## Cause

At 200 uA the 40/2 diode needs more source-gate voltage than the supply
gives at the slow corners, so the ideal current source pulled its gate
below ground and the output device ran in triode. Every bench ran its bias
cells about 2 % low at tt and 10 % low at ss_hot.

## Fix

Both devices are 320/2 um (32 fingers), which gives 199 uA at every corner
with the pin at 0.88 V and at least 197 uA at VDD - 0.3 V (hand op runs).
The low range's quiescent power at tt rose from 28.07 to 28.33 mW and its
P1dB at ss_hot from 2.07 to 2.45 dBm on the previous drawing (hand runs,
attempts record for p1db_lo). The whole sign-off run in the README is made
with the corrected mirror.
