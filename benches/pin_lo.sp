Sutarc pin_lo: low-range input-power sweep at 1.7 GHz
* -20, -12 and -4 dBm, then -3.5 to +6.5 dBm available. Segment B's class-B
* share keeps the low range's gain from falling early, so its latest
* crossing (ss_hot) lies near +4 dBm on the extracted core.
.param range_n={vdd}
.param ncoarse=3 pfine=-3.5 nfine=21
.include benches/pin.inc
.end
