Sutarc pin_hi: high-range input-power sweep at 1.7 GHz
.param range_n=0
.include benches/pin.inc
.end
