# pae_hi: high-range PAE at output P1dB, 1.7 GHz

The specification's limit is at least 15 % at every corner, counting the
driver and bias currents, and ss_hot binds. Every figure below is from the
schematic, made by `signoff sim signoff/sutarc.toml pin_hi --corner ss_hot`
unless its attempt says otherwise.

| Run | PAE (%) | P1dB (dBm) | DC power at P1dB drive (mW) |
|---|---|---|---|
| First cut | 8.26 | 9.19 | 90 |
| Attempt 1 | 6.75 | 7.66 | 68 |
| Attempt 2 | 6.19 | 8.03 | 80 |
| Attempt 3 | 8.12 | 9.07 | 89 |

The DC power is the one that the PAE implies, (Pout - Pav) / PAE. None of
the attempts is kept.

## Where the efficiency is lost

PAE is taken at the output P1dB, so it follows p1db_hi. At the first cut's
9.2 dBm the output is 8.3 mW for about 90 mW of DC power, of which the driver
and bias cells take about 22 mW at ss_hot. The plan's 17 % assumed 13.2 to
13.7 dBm of P1dB from the same supply current. Reaching 15 % at 9.2 dBm would
need the DC power below 50 mW, less than the main stage alone draws at the
P1dB drive, so this row cannot be closed apart from p1db_hi.

## Attempt 1

Change: pa_main biased below its third-order zero by the bias law of
p1db_hi's attempt 1 (replica at 5.2 uA/um at ss_hot instead of 12.5), which
cuts the main stage's idle current from 40.7 to about 18 mA.

Result: PAE 8.26 to 6.75 %. The DC power at the P1dB drive fell by about
22 mW, but the output P1dB fell by 1.5 dB with the 3 dB of gain that the
deeper bias gives up.

## Attempt 2

Change: on top of attempt 1, the driver and its switched PMOS load are
enlarged to spend the freed current (p1db_hi's attempt 2, run on a copy of
the branch with the change applied).

Result: PAE 6.75 to 6.19 %. The amplifier drew about 12 mW more for 0.4 dB more
output power, because its swing is limited by voltage room, not current.

## Attempt 3

Change: from the first cut, larger coupling capacitors in pa_main (p1db_hi's
attempt 3).

Result: PAE 8.26 to 8.12 %, following the 0.12 dB loss of P1dB.

## Status

The row stays unmet, with 8.26 % at ss_hot as its best figure. The next
attempt is the one on p1db_hi: a lower load line with less DC resistance in
the choke, after which the main stage's idle current can be lowered again
once the driver has the swing to drive a deeper bias.

## Attempt 4

Change: p1db_hi's attempt 4, the load line at the drain lowered from 9.15 to
8 and then 7 ohm at 1.7 GHz. It was run with the same command at ss_hot on
the circuit with the broadband networks and the level shift from IREF_D,
where PAE was 11.73 %.

| Load line | PAE (%) | P1dB (dBm) |
|---|---|---|
| 9.15 ohm (before) | 11.73 | 10.83 |
| 8 ohm | 10.59 | 10.47 |
| 7 ohm | 9.51 | 10.08 |

Not kept.

## Attempt 5

Change: p1db_hi's attempt 5, the load line raised from 9.15 to 10.5, 12 and
14 ohm, same command at ss_hot.

| Load line | PAE (%) | P1dB (dBm) |
|---|---|---|
| 9.15 ohm (before) | 11.73 | 10.83 |
| 10.5 ohm | 12.88 | 11.15 |
| 12 ohm | 13.89 | 11.40 |
| 14 ohm (kept) | 14.75 | 11.56 |

The row stays unmet, with 14.75 % at ss_hot as its best figure (14.74 % in
the whole sign-off run of 2026-12-20). A higher load line cuts the drain
current at the P1dB drive faster than it cuts the output power, which is
where most of the gain in PAE comes from. The rest follows p1db_hi.

## On the drawn core

With the core drawn and every bench on its extracted netlist
(`signoff run signoff/sutarc.toml`, 2026-12-21, after gain_hi's attempt 4),
pae_hi is 14.30 % at ss_hot, 18.19 at tt, 18.82 at ss_cold and 21.03 at
ff_cold. It follows p1db_hi; the row stays unmet with 14.75 % (schematic)
as its best figure and 14.30 % on the netlist that signs it.

## Settled figure

With the main stage's bias lines held at their settled levels through the
same sweep (hand run of the sign-off deck at ss_hot on the extracted core,
2026-12-21), PAE at P1dB is 13.7 % at ss_hot against the sweep's 14.3 %
(design note "The power steps end before the main-stage bias lines
settle").

## Attempts 6 to 10

Each is the same run as p1db_hi's attempt of that number (frontier study,
`python3 -m sutarc.study amplifier POINT`, schematic, pin_hi at ss_hot in
22 steps of 100 ns, 2026-12-21), one change each from the one before; the
points are written out under p1db_hi's attempts.

## Attempt 6

Change: the array widened from 3200 to 4000 um at 11 uA/um, ladder
refitted to 14 ohm. PAE 14.8 to 14.2 %. Not kept.

## Attempt 7

Change: the driver scaled by 1.25. PAE 14.8 to 14.6 %. Not kept.

## Attempt 8

Change: the choke from 6 to 4 nH, ladder refitted. PAE 14.8 to 15.3 %.
Kept.

## Attempt 9

Change: the load line from 14 to 18 ohm on the 4 nH choke. PAE 15.3 to
16.4 % (16.0 % at 16 ohm, 16.6 % at 20 ohm). Kept.

## Attempt 10

Change: the choke from 4 to 3 nH at 18 ohm. PAE 16.4 to 16.8 %. Kept and
built.

A lower idle density was also run: 3200 um at 10 uA/um on 14 ohm gave
14.6 %, and at 11 uA/um on 16 ohm with 4 nH 15.9 % against 16.0 % at
12.5 uA/um, because the output power falls with the current. The higher
load line takes most of the gain, as in attempt 5.

## Met on the extracted core

With the built point, the settled power steps and the core drawn again,
`signoff run signoff/sutarc.toml` (extracted, 2026-12-21) gives 15.78 % at
ss_hot, 20.35 at tt, 21.61 at ss_cold and 23.29 at ff_cold. The row is met
at every corner.
