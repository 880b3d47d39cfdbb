Sutarc sp_lo: low-range S-parameters
.param range_n={vdd}
.include benches/sp.inc
.end
