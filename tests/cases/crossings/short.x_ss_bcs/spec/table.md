| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range small-signal gain, least from 0.4 to 2.8 GHz (transistors) | at least 10 | 8.2356 | dB | x_ss_bcs | 8.2356 | 8.2356 | missed |
| High-range S11, greatest from 0.4 to 2.8 GHz (transistors) | at most -7 | -8.0628 | dB | x_ss_bcs | -8.0628 | -8.0628 | met |
| High-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 14.431 |  | x_ss_bcs | 14.431 | 14.431 | met |
| High-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88946 |  | x_ss_bcs | 0.88946 | 0.88946 | met |
| Low-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 18.031 |  | x_ss_bcs | 18.031 | 18.031 | met |
| Low-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88921 |  | x_ss_bcs | 0.88921 | 0.88921 | met |
| High-range quiescent power at typical (schematic) | at most 120 | 78.783 | mW | x_ss_bcs | 78.783 | 78.783 | met |
| Low-range quiescent power at typical (schematic) | at most 30 | 22.951 | mW | x_ss_bcs | 22.951 | 22.951 | met |
| Pre-distorter feedback loop phase margin, worse range, 0.1 to 10 GHz; 180 where the loop gain never reaches 1 (transistors) | at least 45 | 73.779 | deg | x_ss_bcs | 73.779 | 73.779 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at typical (transistors) | at least 10 | 13.218 | dB | x_ss_bcs | 13.218 | 13.218 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at every corner (transistors) | at least 10 | 13.218 | dB | x_ss_bcs | 13.218 | 13.218 | met |
| Output RMS with no RF after a 50 mV supply kick, worse range (transistors) | at most 1 | 0.00061649 | mV | x_ss_bcs | 0.00061649 | 0.00061649 | met |
| VDD minus either reference pin, both ranges, no RF (transistors) | at least 0.3 | 0.55073 | V | x_ss_bcs | 0.55073 | 0.55073 | met |
