| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range small-signal gain, least from 0.4 to 2.8 GHz (transistors) | at least 10 | 12.754 | dB | x_ff_wcs | 12.754 | 12.754 | met |
| High-range S11, greatest from 0.4 to 2.8 GHz (transistors) | at most -7 | -8.1077 | dB | x_ff_wcs | -8.1077 | -8.1077 | met |
| High-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 10.236 |  | x_ff_wcs | 10.236 | 10.236 | met |
| High-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.87879 |  | x_ff_wcs | 0.87879 | 0.87879 | met |
| Low-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 11.753 |  | x_ff_wcs | 11.753 | 11.753 | met |
| Low-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.87861 |  | x_ff_wcs | 0.87861 | 0.87861 | met |
| High-range quiescent power at typical (schematic) | at most 120 | 114.25 | mW | x_ff_wcs | 114.25 | 114.25 | met |
| Low-range quiescent power at typical (schematic) | at most 30 | 33.15 | mW | x_ff_wcs | 33.15 | 33.15 | missed |
| Pre-distorter feedback loop phase margin, worse range, 0.1 to 10 GHz; 180 where the loop gain never reaches 1 (transistors) | at least 45 | 76.844 | deg | x_ff_wcs | 76.844 | 76.844 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at typical (transistors) | at least 10 | 18.342 | dB | x_ff_wcs | 18.342 | 18.342 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at every corner (transistors) | at least 10 | 18.342 | dB | x_ff_wcs | 18.342 | 18.342 | met |
| Output RMS with no RF after a 50 mV supply kick, worse range (transistors) | at most 1 | 0.0032832 | mV | x_ff_wcs | 0.0032832 | 0.0032832 | met |
| VDD minus either reference pin, both ranges, no RF (transistors) | at least 0.3 | 0.87389 | V | x_ff_wcs | 0.87389 | 0.87389 | met |
