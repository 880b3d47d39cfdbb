# Driver drain in triode at ff_cold

## What happened

The driver's drain level shift was a PMOS-switched rppd of about 400 ohm
from VDD into the driver gate, so that the current through the 700 ohm
feedback resistor held the drain below the gate. Operating points of the
func deck (hand op runs, schematic, high range) gave:

| Corner | Gate (V) | Drain (V) | Shift (V) |
|---|---|---|---|
| ss_hot | 1.076 | 0.831 | 0.25 |
| tt | 1.017 | 0.539 | 0.48 |
| ff_cold | 0.964 | 0.206 | 0.76 |

At ff_cold the driver sat in triode with its drain at 0.21 V. The func gain
there was 13.1 dB against 13.7 dB at tt (signoff sim func, schematic). In
the low range the resistor was switched off, so the drain rested at the
driver's own Vgs (0.90 V at ss_hot, 0.45 V below VDD), and the up-swing
stopped near 1.08 V in pin_lo at ss_hot.

## Cause

The resistor's current is (VDD - Vgs) / R. It is smallest at ss_hot, with
the lowest supply and the highest Vgs, where the shift is most needed. It
is largest at ff_cold, with the highest supply and the lowest Vgs, where
the NMOS has the least room.

## Fix

The shift current now comes from IREF_D. In bias_d a 20 uA copy feeds a
PMOS diode at 2 uA/um, and the BPD mirrors it into the driver gate: 0.48 mA
in both ranges and 0.12 mA more in the high range, switched at the gate of
its own source. The shift is then I x R_F and follows only the rppd corner.
The diode runs at a low density because the sources have only
VDD - Vgs = 0.27 V at ss_hot in the high range. With the driver at 10 mA in
the low range (attempt record "p1db_lo: low-range output P1dB at 1.7 GHz",
Attempt 2),
the same func deck (hand op runs, schematic) gives:

| Corner | Range | Gate (V) | Drain (V) | Shift (V) |
|---|---|---|---|---|
| ss_hot | high | 1.085 | 0.678 | 0.41 |
| tt | high | 1.007 | 0.599 | 0.41 |
| ff_cold | high | 0.910 | 0.530 | 0.38 |
| ss_hot | low | 0.968 | 0.631 | 0.34 |
| tt | low | 0.902 | 0.573 | 0.33 |
| ff_cold | low | 0.822 | 0.518 | 0.30 |

The func gain went from 10.60 to 10.87 dB at ss_hot, 13.67 to 13.73 dB at
tt and 13.13 to 16.35 dB at ff_cold (signoff sim func, schematic). The
sources put about 0.2 pF on the driver gate (estimated from their widths),
where the old resistor put 400 ohm of damping. sp_hi's S11 moved from
-1.6 to -1.5 dB at ss_hot and tt (signoff sim sp_hi, schematic).

With the low range's current split also in place, pin_hi gave 9.9 dBm of
P1dB and 9.3 % of PAE at ss_hot, against 9.2 dBm and 8.3 % on the first
cut, and 12.3 dBm and 13.6 % at tt, against 12.3 dBm and 13.3 % (signoff
sim pin_hi, schematic).
