Sutarc sp_hi: high-range S-parameters
.param range_n=0
.include benches/sp.inc
.end
