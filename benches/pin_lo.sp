Sutarc pin_lo: low-range input-power sweep at 1.7 GHz
.param range_n={vdd}
.include benches/pin.inc
.end
