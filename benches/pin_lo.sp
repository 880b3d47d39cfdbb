Sutarc pin_lo: low-range input-power sweep at 1.7 GHz
* -20, -12, -4 and +4 dBm, then +4.5 to +9.5 dBm available. Segment B's
* class-B share holds the low range's gain up to about +4 dBm, and its
* crossings lie from about +5.5 dBm (ff_cold) to +8 dBm (ss_hot) on the
* extracted core.
.param range_n={vdd}
.param ncoarse=4 pfine=4.5 nfine=11
.include benches/pin.inc
.end
