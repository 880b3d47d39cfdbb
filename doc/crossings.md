# Crossings

Before the corners close, each block's shortest bench was run once outside
CI at the crossings that the supply, temperature and process ranges allow.
Every figure here is from the schematic (transistor level, with estimated
wire loads), made by `make crossings` on 2026-12-20, which runs the benches
of `signoff/sutarc.toml` and the crossing benches through the design
configuration `benches/design.toml`. The circuit is the one of the sign-off
run quoted in the README.

## Corners

| Corner | Process | VDD | Temp | res, cap |
|---|---|---|---|---|
| x_ss_bcs | ss | 1.35 V | 85 C | bcs |
| x_ff_wcs | ff | 1.65 V | -40 C | wcs |
| x_ff_hot_low | ff | 1.35 V | 85 C | bcs |
| x_sf | sf | 1.5 V | 27 C | typ |
| x_fs | fs | 1.5 V | 27 C | typ |

## Short benches

| Figure | x_ss_bcs | x_ff_wcs | x_ff_hot_low | x_sf | x_fs |
|---|---|---|---|---|---|
| func gain (dB) | 12.66 | 17.56 | 13.43 | 15.21 | 15.27 |
| sp_hi least gain, 0.4 to 2.8 GHz (dB) | 7.57 | 11.68 | 8.08 | 9.80 | 9.82 |
| sp_hi greatest S11 (dB) | -7.77 | -7.84 | -7.76 | -7.79 | -7.78 |
| sp_hi least K / greatest delta | 11.8 / 0.890 | 8.56 / 0.879 | 11.0 / 0.890 | 9.89 / 0.885 | 9.89 / 0.885 |
| sp_lo least K / greatest delta | 14.1 / 0.890 | 9.43 / 0.879 | 12.9 / 0.890 | 11.5 / 0.885 | 11.4 / 0.885 |
| bpd_loop phase margin (deg) | 78.6 | 81.3 | 79.8 | 77.8 | 78.4 |
| idle pq_hi / pq_lo (mW) | 76.9 / 22.8 | 111.4 / 32.9 | 83.1 / 24.7 | 93.9 / 27.8 | 94.9 / 27.9 |
| idle output RMS after the supply kick (mV) | 0.006 | 0.016 | 0.008 | 0.011 | 0.011 |
| idle reference-pin headroom (V) | 0.55 | 0.87 | 0.65 | 0.68 | 0.73 |

The bias cells start from zero in both ranges at every crossing, and the
driver's loop keeps at least 77.8 deg of phase margin. gain_hi misses at the
crossings as it does at the sign-off corners (pending, attempts record for
gain_hi). The quiescent rows hold at the typical corner only, as the
specification sets them; at x_ff_wcs the low range draws 32.9 mW, 0.4 mW
above the 32.5 mW of ff_cold.

## Power sweeps

| Figure | x_ss_bcs | x_ff_wcs |
|---|---|---|
| pin_hi output P1dB (dBm) | 11.34 | 14.11 |
| pin_hi PAE at P1dB (%) | 14.77 | 18.70 |
| pin_hi AM-PM deviation (deg) | 0.38 | 1.72 |
| pin_hi peak Vds (V) | 1.97 | 2.41 |
| pin_lo output P1dB (dBm) | 1.72 | 6.22 |
| pin_lo peak Vds (V) | 1.59 | 2.04 |
| spurs, high / low range (dBc) | -71.9 / -72.7 | -73.7 / -68.9 |

At x_ss_bcs the power rows miss by about as much as at ss_hot (p1db_hi
11.34 against 11.56 dBm, pae_hi 14.77 against 14.74 %, p1db_lo 1.72 against
2.13 dBm). They stand on the pending list with their attempts, so no own
row was added for this crossing.

## Overdrive

The high range held at 3 dB past its P1dB drive, at the available input of
P1dB from pin_hi at ff_cold plus 3 dB (0.84 dBm), for 200 ns.

| Corner | Output (dBm) | Peak Vds (V) | Main drain | Driver NMOS | Driver PMOS |
|---|---|---|---|---|---|
| ff_cold | 16.28 | 2.75 | 2.75 | 0.90 | 1.56 |
| x_ff_wcs | 16.31 | 2.72 | 2.72 | 0.85 | 1.60 |

## RANGE at half the supply

RANGE held at VDD/2 by the bench, no RF, 2.5 us from a supply ramp.

| Corner | Quiescent power (mW) | RANGE pin current | Output RMS (mV) |
|---|---|---|---|
| tt | 23.4 | under 1 nA | under 0.001 |
| ss_cold | 22.3 | under 1 nA | under 0.001 |
| ff_cold | 36.1 | under 1 nA | under 0.001 |

With the pin at VDD/2 the amplifier settles near its low range: it draws
less than its low-range figure at tt (27.9 mW) and 3.6 mW more at ff_cold
(32.5 mW), far below the high range's 110 mW there. The extra power at
ff_cold includes the current of the RANGE inverters with their inputs at
mid-supply, which this bench does not separate. The output stays quiet.

## RANGE switched under RF

1.7 GHz at -10 dBm available throughout, RANGE driven by the bench's hv
inverter from high to low at 1.5 us and back at 3.5 us. Each edge is judged
by the output RMS in the 50 ns window 1 us after it, against the last 50 ns
of the same range. Repeat compares the high range after its return with the
high range before the first edge.

| Corner | Settled 1 us after high to low (dB) | Settled 1 us after low to high (dB) | Repeat (dB) | High over low (dB) | Drain maximum (V) |
|---|---|---|---|---|---|
| ss_cold | 0.002 | 0.007 | 0.006 | 9.88 | 1.71 |
| ff_cold | 0.0003 | 0.0008 | 0.0005 | 9.24 | 2.26 |

Both ranges settle within 0.01 dB of their final output within 1 us at the
slowest (ss_cold) and fastest (ff_cold) corners, and the high range comes
back to within 0.006 dB of where it started. This bench measures the
output's RMS, not its spectrum. Oscillation under steady drive is judged
by the spur rows of pin_hi and pin_lo at every corner.
