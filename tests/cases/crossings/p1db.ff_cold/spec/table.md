| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range output P1dB at 1.7 GHz (transistors) | at least 13 | 14.88 | dBm | ff_cold | 14.88 | 14.88 | met |
| High-range AM-PM deviation, small signal to output P1dB, 1.7 GHz (transistors) | at most 5 | 1.0229 | deg | ff_cold | 1.0229 | 1.0229 | met |
| High-range PAE at output P1dB, 1.7 GHz, with driver and bias current (transistors) | at least 15 | 23.29 | % | ff_cold | 23.29 | 23.29 | met |
| High-range peak drain-source voltage at P1dB drive (transistors) | at most 3.3 | 2.8493 | V | ff_cold | 2.8493 | 2.8493 | met |
| High range, largest non-harmonic DFT bin of the output up to the first step past P1dB (transistors) | at most -40 | -85.705 | dBc | ff_cold | -85.705 | -85.705 | met |
| VDD minus either reference pin through the high-range power sweep (transistors) | at least 0.3 | 0.87383 | V | ff_cold | 0.87383 | 0.87383 | met |
