| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range small-signal gain, least from 0.4 to 2.8 GHz (transistors) | at least 10 | 8.9498 | dB | x_ff_hot_low | 8.9498 | 8.9498 | missed |
| High-range S11, greatest from 0.4 to 2.8 GHz (transistors) | at most -7 | -8.0923 | dB | x_ff_hot_low | -8.0923 | -8.0923 | met |
| High-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 13.343 |  | x_ff_hot_low | 13.343 | 13.343 | met |
| High-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88948 |  | x_ff_hot_low | 0.88948 | 0.88948 | met |
| Low-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 16.322 |  | x_ff_hot_low | 16.322 | 16.322 | met |
| Low-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88924 |  | x_ff_hot_low | 0.88924 | 0.88924 | met |
| High-range quiescent power at typical (schematic) | at most 120 | 85.244 | mW | x_ff_hot_low | 85.244 | 85.244 | met |
| Low-range quiescent power at typical (schematic) | at most 30 | 24.864 | mW | x_ff_hot_low | 24.864 | 24.864 | met |
| Pre-distorter feedback loop phase margin, worse range, 0.1 to 10 GHz; 180 where the loop gain never reaches 1 (transistors) | at least 45 | 74.865 | deg | x_ff_hot_low | 74.865 | 74.865 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at typical (transistors) | at least 10 | 14.107 | dB | x_ff_hot_low | 14.107 | 14.107 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at every corner (transistors) | at least 10 | 14.107 | dB | x_ff_hot_low | 14.107 | 14.107 | met |
| Output RMS with no RF after a 50 mV supply kick, worse range (transistors) | at most 1 | 0.00083786 | mV | x_ff_hot_low | 0.00083786 | 0.00083786 | met |
| VDD minus either reference pin, both ranges, no RF (transistors) | at least 0.3 | 0.64561 | V | x_ff_hot_low | 0.64561 | 0.64561 | met |
