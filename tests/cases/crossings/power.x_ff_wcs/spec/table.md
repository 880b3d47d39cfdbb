| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range output P1dB at 1.7 GHz (transistors) | at least 13 | 14.762 | dBm | x_ff_wcs | 14.762 | 14.762 | met |
| Low-range output P1dB at 1.7 GHz (transistors) | at least 8 | 6.0513 | dBm | x_ff_wcs | 6.0513 | 6.0513 | missed |
| High-range AM-PM deviation, small signal to output P1dB, 1.7 GHz (transistors) | at most 5 | 1.8599 | deg | x_ff_wcs | 1.8599 | 1.8599 | met |
| High-range PAE at output P1dB, 1.7 GHz, with driver and bias current (transistors) | at least 15 | 21.904 | % | x_ff_wcs | 21.904 | 21.904 | met |
| High-range peak drain-source voltage at P1dB drive (transistors) | at most 3.3 | 2.6068 | V | x_ff_wcs | 2.6068 | 2.6068 | met |
| Low-range peak drain-source voltage at P1dB drive (transistors) | at most 3.3 | 1.9782 | V | x_ff_wcs | 1.9782 | 1.9782 | met |
| High range, largest non-harmonic DFT bin of the output up to the first step past P1dB (transistors) | at most -40 | -85.816 | dBc | x_ff_wcs | -85.816 | -85.816 | met |
| Low range, largest non-harmonic DFT bin of the output up to the first step past P1dB (transistors) | at most -40 | -69.675 | dBc | x_ff_wcs | -69.675 | -69.675 | met |
| VDD minus either reference pin through the high-range power sweep (transistors) | at least 0.3 | 0.87384 | V | x_ff_wcs | 0.87384 | 0.87384 | met |
| VDD minus either reference pin through the low-range power sweep (transistors) | at least 0.3 | 0.87385 | V | x_ff_wcs | 0.87385 | 0.87385 | met |
