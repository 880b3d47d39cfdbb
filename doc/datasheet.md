# Sutarc datasheet

Sutarc is a broadband power amplifier macro for the transmit path of a
multi-band radio, covering 0.4 to 2.8 GHz on IHP SG13G2 from one 1.5 V
supply. An inductor-less broadband pre-distorter (BPD), a common-source
driver with RC feedback and a PMOS/NMOS capacitive load, drives a class-AB
common-source main stage whose output devices are split in two segments.
The RANGE pin selects the high range (both segments) for full-power bands,
or the low range (segment A alone, at less quiescent current) for short
links. The core holds the driver, the main stage and their two bias
cells, drawn as one cell of 351 x 401 um. The input match, the 6 nH choke
and the output ladder are lumped models with a Q of 10 outside the core.

## Pins

| Pin | Type | Level | Notes |
|---|---|---|---|
| RFIN | RF input | 50 ohm | DC-blocked inside |
| RFOUT | RF output | 50 ohm | DC-blocked inside |
| VDD | supply | 1.35 to 1.65 V | every block, and the choke |
| VSS | ground | 0 V | also the substrate |
| IREF_D | current input | 200 uA into the pin | driver bias |
| IREF_M | current input | 200 uA into the pin | main-stage bias |
| RANGE | CMOS input | 0 or VDD | VDD selects the high range |

Each reference pin must stay at least 0.3 V below VDD, so a PMOS mirror
from VDD can feed it. Power figures count the reference currents:
P = VDD (I_VDD + I_IREF_D + I_IREF_M).

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply VDD | 1.35 V | 1.5 V | 1.65 V |
| Temperature | -40 C | 27 C | 85 C |
| Reference currents | | 200 uA each | |
| Source and load | | 50 ohm | |
| Band | 0.4 GHz | | 2.8 GHz |

The corners of the figures below are tt (1.5 V, 27 C), ss_hot (1.35 V,
85 C), ss_cold (1.35 V, -40 C) and ff_cold (1.65 V, -40 C), each with the
kit's process corner of that name.

## Ranges

In the low range segment B is held off, segment A idles lower, and the
driver's second load and level shift are switched out. The gain and P1dB
are from the power sweeps (pin_hi, pin_lo) and the quiescent power from the
idle bench, all on the extracted core at tt in the run named under
Performance.

| RANGE | Segments on | Quiescent power (tt) | Gain at 1.7 GHz (tt) | Output P1dB at 1.7 GHz (tt) |
|---|---|---|---|---|
| VDD (high) | A and B | 94.4 mW | 15.0 dB | 13.2 dBm |
| 0 (low) | A | 27.9 mW | 4.4 dB | 3.3 dBm |

## Performance

Every figure in this table is from one run, `signoff run
signoff/sutarc.toml` on 2026-12-21 on the circuit and layout of this
commit, on the extracted core (Magic's netlist of the drawn core with its
fingers joined back into the drawn cells, inside the macro's passives) or on
the model fitted to sweeps of that core. Typical is tt and worst the worst
of the four corners, unless the row names fewer. The specification's rows
come first, then the project's own rows.

| Row | Limit | Typical | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|
| Output P1dB at 1.7 GHz, high range | at least 13 dBm | 13.2 dBm | 11.5 dBm | ss_hot | extracted | not met |
| Output P1dB at 1.7 GHz, low range | at least 8 dBm | 3.3 dBm | 0.7 dBm | ss_hot | extracted | not met |
| Small-signal gain, least from 0.4 to 2.8 GHz, high range | at least 10 dB | 9.8 dB | 7.4 dB | ss_hot | extracted | not met |
| S11, greatest from 0.4 to 2.8 GHz, high range | at most -7 dB | -7.6 dB | -7.2 dB | ss_hot | extracted | met |
| AM-PM deviation to output P1dB, high range | at most 5 deg | 0.8 deg | 1.0 deg | ff_cold | extracted | met |
| PAE at output P1dB, high range | at least 15 % | 18.2 % | 14.3 % | ss_hot | extracted | not met |
| Rollett K, least from 0.1 to 10 GHz, high / low range | above 1 | 11.3 / 14.2 | 10.4 / 12.0 | ff_cold | extracted | met |
| \|Delta\|, greatest from 0.1 to 10 GHz, high / low range | below 1 | 0.885 / 0.885 | 0.887 / 0.887 | ff_cold | extracted | met |
| Peak drain-source voltage at P1dB drive, high / low range | at most 3.3 V | 2.20 / 1.74 V | 2.53 / 1.98 V | ff_cold | extracted | met |
| Quiescent power, high range | at most 120 mW | 94.4 mW | 97.4 mW | tt, 10 mismatch samples | extracted | met |
| Quiescent power, low range | at most 30 mW | 27.9 mW | 28.8 mW | tt, 10 mismatch samples | extracted | met |
| Gain at 1.7 GHz, -15 dBm, transient, high range | at least 10 dB | 15.0 dB | 12.3 dB | ss_hot | extracted | met |
| BPD loop phase margin, worse range | at least 45 deg | 73.6 deg | 69.3 deg | ff_cold | extracted | met |
| Model against transistors, output P1dB at 1.7 GHz | at most 1 dB | 0.07 dB | 0.84 dB | ss_hot | model and extracted | met |
| IMD3, total two-tone output 6 dB below P1dB (stretch) | at most -30 dBc | -38.4 dBc | | tt only | model | met |
| Output P1dB at 1.7 GHz, high range, at tt | at least 13 dBm | 13.2 dBm | | tt only | model | met |
| Spurs up to the step past P1dB, high / low range | at most -40 dBc | -72.3 / -70.6 dBc | -72.3 / -67.8 dBc | tt / ss_cold | extracted | met |
| Output RMS after a 50 mV supply kick | at most 1 mV | 0.011 mV | 0.012 mV | ss_cold | extracted | met |
| VDD minus either reference pin, idle and both power sweeps | at least 0.3 V | 0.71 V | 0.48 V | ss_cold | extracted | met |

The four rows not met stand on the project's pending list with their
recorded attempts. The high range compresses at ss_hot from both stages at
once: the driver stops near 0.55 V at the main gate, and the main stage
compresses at its drain. At 2.8 GHz the driver's gain into the main gates'
Miller capacitance falls, and the drawn core's wiring on the main gates and
the driver output takes about 3 dB more at ss_hot. The low range has less
than 1 dB of small-signal gain at ss_hot within its 30 mW. PAE follows the
high range's P1dB. The IMD3 figure on the transistors, from a two-tone run
at tt at the model's level, is -38.45 dBc (the Sutarc README, section Two
tones).

The power sweeps step the drive every 100 ns, a little before the main
stage's bias lines settle. Held 700 ns a level, the high range's output
P1dB at ss_hot is 11.19 dBm and its PAE 13.7 %, 0.26 dB and 0.6 points
below the table (design note "The power steps end before the main-stage
bias lines settle").

## Curves

The plots are drawn by `make datasheet` (`sutarc/datasheet.py`) from the
benches' own output on the extracted core at tt and ss_hot, and from the
model's sweeps. Each PNG names its source in its comment. The set
committed here was drawn by `make datasheet` on 2026-12-21 on the circuit
and layout of this commit, and a second `make datasheet` on a fresh clone
drew the same files byte for byte (13.8 minutes of wall time and 40 CPU
minutes on 8 cores).

### S-parameters

![High-range S-parameters](plots/sparams_hi.png)

![Low-range S-parameters](plots/sparams_lo.png)

In the high range |S21| falls from 24.2 dB at 0.4 GHz to 14.8 dB at 1.7 GHz
and 9.8 dB at 2.8 GHz at tt (21.6, 12.1 and 7.4 dB at ss_hot). |S11| stays
below -7.2 dB and |S22| below -5.6 dB across the band at both corners. In
the low range |S21| is 11.6, 4.4 and 1.2 dB at the same frequencies at tt,
and its output is left unmatched (|S22| up to -2.5 dB). Above 3 GHz the
gain falls steeply, through 0 dB near 4 GHz.

### Stability

![Rollett K and |Delta|](plots/stability.png)

Both ranges are unconditionally stable from 0.1 to 10 GHz at every corner:
K is at least 10.4 and |Delta| at most 0.887 (ff_cold). The 2 ohm resistor
in the input ladder's shunt arm holds |Delta| below 0.9 near 10 GHz.

### Power sweeps at 1.7 GHz

![High-range output power, gain and PAE](plots/power_hi.png)

![Low-range output power, gain and PAE](plots/power_lo.png)

![AM-PM against output power](plots/ampm.png)

At tt the high range reaches its 13.2 dBm output P1dB at -0.8 dBm available,
with 18.2 % PAE, and gives 16.9 dBm and 30 % PAE at +8 dBm. At ss_hot it
compresses 1 dB at 11.5 dBm with 14.3 % PAE. The model's curve at tt
(dashed) follows the transistors to the top of its laws' range at +3.5 dBm
available. The low range's P1dB is 3.3 dBm at tt. AM-PM stays within
1 degree up to P1dB in both ranges. Past P1dB the high range's phase
leads, by 13 degrees at +8 dBm at tt, as the driver's phase lead outgrows
the main stage's small lag.

### Stage gains

![Stage voltage gains](plots/stages.png)

The input ladder delivers 0.63 to 0.76 of a matched source's voltage to the
driver gate across the band. The driver's gain into the main gates falls
from 5.0 at 0.4 GHz to 0.66 at 2.8 GHz at tt, into the main gates' Miller
capacitance and the drawn core's wiring, while the main stage with its
output ladder holds 5.2 to 6.3 (AC, high range, the stages bench in
`make model_sweeps`, extracted core). The band's gain slope is the
driver's.

### Behavioural model

![IMD3 against total two-tone output](plots/imd3.png)

![Gain and output P1dB across the band](plots/band.png)

The behavioural model (complex envelope, an odd polynomial AM-AM and an
even polynomial AM-PM law for the driver and for the main stage, each fitted
to its own sweep of the extracted core at the corner, described in the
Sutarc README, section Behavioural model) agrees with the transistors' high-range P1dB
within 0.1 dB at tt, ss_cold and ff_cold and within 0.84 dB at ss_hot, in
the sign-off run named under Performance.

| Corner | P1dB, transistors | P1dB, model | Difference | IMD3 6 dB below P1dB |
|---|---|---|---|---|
| tt | 13.17 dBm | 13.24 dBm | 0.07 dB | -38.4 dBc |
| ss_hot | 11.76 dBm | 10.92 dBm | 0.84 dB | -38.1 dBc |
| ss_cold | 12.65 dBm | 12.56 dBm | 0.09 dB | -38.2 dBc |
| ff_cold | 14.39 dBm | 14.49 dBm | 0.10 dB | -38.7 dBc |

The transistors' P1dB in this table comes from the model bench's own
whole-amplifier sweep, whose 50 ns steps read higher than the 100 ns steps
of the P1dB row at ss_hot (11.76 against 11.45 dBm), and higher still than
the settled 11.19 dBm, against which the model is 0.27 dB low. IMD3 with the total
two-tone output 6 dB below P1dB is -38.4 dBc at tt on the model and
-38.45 dBc on the transistors at the same level (two-tone transient, 1 us
beat, extracted core). On the model IMD3 reaches -30 dBc at 10.6 dBm of
total output at tt and 8.4 dBm at ss_hot. Across the band the model's
output P1dB stays between 13.2 and 13.7 dBm at tt and between 10.8 and
11.8 dBm at ss_hot, while its gain follows S21. Away from 1.7 GHz these
figures rest on the 1.7 GHz laws, with each stage compressing at the same
swing at its own output, and are not confirmed on the transistors.

## Layout

![Layout of sutarc_core](layout.png)

The core is 351.3 x 400.5 um (0.141 mm2), clean in DRC (the kit's deck) and
matched in LVS (Magic and netgen) in `signoff run signoff/core.toml` (the
CI run of commit df0e0f8, 2026-12-21). The
main stage's 32 cells form one array at the bottom, segments A and B
interleaved about the centre, with the coupling capacitors, the driver and
the bias cells stacked above it. The drain bus and source return are
TopMetal1, sized for 200 mA. IN and FB leave on the left on Metal3,
IREF_D, IREF_M, RANGE and VDD on top on Metal3, and D and VSS at the
bottom on TopMetal1. The macro joins FB to IN.
