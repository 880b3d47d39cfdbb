| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range output P1dB at 1.7 GHz (transistors) | at least 13 | 11.531 | dBm | x_ss_bcs | 11.531 | 11.531 | missed |
| Low-range output P1dB at 1.7 GHz (transistors) | at least 8 | 1.8616 | dBm | x_ss_bcs | 1.8616 | 1.8616 | missed |
| High-range AM-PM deviation, small signal to output P1dB, 1.7 GHz (transistors) | at most 5 | 0.48523 | deg | x_ss_bcs | 0.48523 | 0.48523 | met |
| High-range PAE at output P1dB, 1.7 GHz, with driver and bias current (transistors) | at least 15 | 15.61 | % | x_ss_bcs | 15.61 | 15.61 | met |
| High-range peak drain-source voltage at P1dB drive (transistors) | at most 3.3 | 2.1689 | V | x_ss_bcs | 2.1689 | 2.1689 | met |
| Low-range peak drain-source voltage at P1dB drive (transistors) | at most 3.3 | 1.5652 | V | x_ss_bcs | 1.5652 | 1.5652 | met |
| High range, largest non-harmonic DFT bin of the output up to the first step past P1dB (transistors) | at most -40 | -85.651 | dBc | x_ss_bcs | -85.651 | -85.651 | met |
| Low range, largest non-harmonic DFT bin of the output up to the first step past P1dB (transistors) | at most -40 | -72.404 | dBc | x_ss_bcs | -72.404 | -72.404 | met |
| VDD minus either reference pin through the high-range power sweep (transistors) | at least 0.3 | 0.55058 | V | x_ss_bcs | 0.55058 | 0.55058 | met |
| VDD minus either reference pin through the low-range power sweep (transistors) | at least 0.3 | 0.55063 | V | x_ss_bcs | 0.55063 | 0.55063 | met |
