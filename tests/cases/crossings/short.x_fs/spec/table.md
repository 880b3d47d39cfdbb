| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range small-signal gain, least from 0.4 to 2.8 GHz (transistors) | at least 10 | 10.685 | dB | x_fs | 10.685 | 10.685 | met |
| High-range S11, greatest from 0.4 to 2.8 GHz (transistors) | at most -7 | -8.0488 | dB | x_fs | -8.0488 | -8.0488 | met |
| High-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 11.963 |  | x_fs | 11.963 | 11.963 | met |
| High-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88453 |  | x_fs | 0.88453 | 0.88453 | met |
| Low-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 14.299 |  | x_fs | 14.299 | 14.299 | met |
| Low-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88432 |  | x_fs | 0.88432 | 0.88432 | met |
| High-range quiescent power at typical (schematic) | at most 120 | 97.286 | mW | x_fs | 97.286 | 97.286 | met |
| Low-range quiescent power at typical (schematic) | at most 30 | 28.154 | mW | x_fs | 28.154 | 28.154 | met |
| Pre-distorter feedback loop phase margin, worse range, 0.1 to 10 GHz; 180 where the loop gain never reaches 1 (transistors) | at least 45 | 74.062 | deg | x_fs | 74.062 | 74.062 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at typical (transistors) | at least 10 | 15.929 | dB | x_fs | 15.929 | 15.929 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at every corner (transistors) | at least 10 | 15.929 | dB | x_fs | 15.929 | 15.929 | met |
| Output RMS with no RF after a 50 mV supply kick, worse range (transistors) | at most 1 | 0.0015114 | mV | x_fs | 0.0015114 | 0.0015114 | met |
| VDD minus either reference pin, both ranges, no RF (transistors) | at least 0.3 | 0.73433 | V | x_fs | 0.73433 | 0.73433 | met |
