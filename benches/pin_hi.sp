Sutarc pin_hi: high-range input-power sweep at 1.7 GHz
* -20 and -12 dBm, then -6 to +3.5 dBm available. The latest crossing on
* the extracted core is near -0.6 dBm (ss_hot).
.param range_n=0
.param ncoarse=2 pfine=-6 nfine=20
.include benches/pin.inc
.end
