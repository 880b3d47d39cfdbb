# S11 cannot reach -7 dB across the band with this driver input

## What happened

sp_hi at tt on the first cut gave S11 of -11 dB at 0.4 GHz rising to -1.6 dB
at 2.8 GHz, and S21 falling from 29 dB at 0.4 GHz to 2.6 dB at 2.8 GHz
(signoff sim, schematic).

## Cause

Seen from its gate, the driver is about 72 ohm in parallel with 3.3 pF from
1.6 to 2.8 GHz (hand AC run at tt on the first cut, before the drain level
shift added about 400 ohm in parallel, with the input match removed). The driver
NMOS and, through their coupling capacitors, the load PMOS gates make up most
of it. For a load of R parallel to C the Bode-Fano limit over 0.4 to 2.8 GHz
gives a mean reflection of at least 0.41 (-7.7 dB) even with a lossless
network of any order, so the -7 dB row cannot be met by the input match
alone. A numerical search (Python, on that measured input impedance, with
Q = 10 inductors) over the present in_match topology of shunt damping, series
inductor and shunt capacitor found a worst point of -4.5 dB without damping,
and -8 dB only with a 42 ohm shunt resistor, which takes more of the input
power than the driver does.

## Fix

in_match was rebuilt as a pi ladder whose last shunt arm is the driver's
own input capacitance, damped beside the driver by an arm that has a series
inductor, so the damping acts at the bottom of the band only (design note
"Broadband input damping takes the band edge"). S11 is now at most -8.0 dB
at ss_hot and -8.5 dB at tt and ff_cold, from 0.4 to 2.8 GHz (sp_hi,
signoff sim, schematic), so s11_hi is met on the schematic. The margin to
the -8 dB aim at ss_hot is 0.01 dB, which leaves about 1 dB for the
extracted core.
