Sutarc pin_lo: low-range input-power sweep at 1.7 GHz
* -20, -12 and -4 dBm, then 0 to +9.5 dBm available. Segment B's class-B
* share holds the low range's gain up to about +5 dBm, so its latest
* crossing (ss_hot) lies near +8 dBm on the extracted core.
.param range_n={vdd}
.param ncoarse=3 pfine=0 nfine=20
.include benches/pin.inc
.end
