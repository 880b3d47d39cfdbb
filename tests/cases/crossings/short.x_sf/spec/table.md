| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range small-signal gain, least from 0.4 to 2.8 GHz (transistors) | at least 10 | 10.662 | dB | x_sf | 10.662 | 10.662 | met |
| High-range S11, greatest from 0.4 to 2.8 GHz (transistors) | at most -7 | -8.0382 | dB | x_sf | -8.0382 | -8.0382 | met |
| High-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 12.026 |  | x_sf | 12.026 | 12.026 | met |
| High-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88453 |  | x_sf | 0.88453 | 0.88453 | met |
| Low-range Rollett K, least from 0.1 to 10 GHz (transistors) | at least 1 | 14.516 |  | x_sf | 14.516 | 14.516 | met |
| Low-range \|Delta\|, greatest from 0.1 to 10 GHz (transistors) | at most 1 | 0.88432 |  | x_sf | 0.88432 | 0.88432 | met |
| High-range quiescent power at typical (schematic) | at most 120 | 96.313 | mW | x_sf | 96.313 | 96.313 | met |
| Low-range quiescent power at typical (schematic) | at most 30 | 28.005 | mW | x_sf | 28.005 | 28.005 | met |
| Pre-distorter feedback loop phase margin, worse range, 0.1 to 10 GHz; 180 where the loop gain never reaches 1 (transistors) | at least 45 | 72.72 | deg | x_sf | 72.72 | 72.72 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at typical (transistors) | at least 10 | 15.886 | dB | x_sf | 15.886 | 15.886 | met |
| Whole amplifier, high range, 1.7 GHz transient gain at every corner (transistors) | at least 10 | 15.886 | dB | x_sf | 15.886 | 15.886 | met |
| Output RMS with no RF after a 50 mV supply kick, worse range (transistors) | at most 1 | 0.0015327 | mV | x_sf | 0.0015327 | 0.0015327 | met |
| VDD minus either reference pin, both ranges, no RF (transistors) | at least 0.3 | 0.68485 | V | x_sf | 0.68485 | 0.68485 | met |
