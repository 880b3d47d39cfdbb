# Sutarc datasheet

Sutarc is a broadband power amplifier macro for the transmit path of a
multi-band radio, covering 0.4 to 2.8 GHz on IHP SG13G2 from one 1.5 V
supply. An inductor-less broadband pre-distorter (BPD), a common-source
driver with RC feedback and a PMOS/NMOS capacitive load, drives a class-AB
common-source main stage whose output devices are split in two segments.
The RANGE pin selects the high range (both segments) for full-power bands,
or the low range (segment A in class AB and segment B in class B, at less
quiescent current) for short links. The core holds the driver, the main stage and their two bias
cells, drawn as one cell of 466 x 391 um. The input match, the 3 nH choke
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

In the low range segment B idles near cut-off from its own replica
(0.17 uA/um at tt), so it conducts on the peaks only, segment A idles
lower, and the driver's second load and level shift are switched out. The gain and P1dB
are from the power sweeps (pin_hi, pin_lo) and the quiescent power from the
idle bench, all on the extracted core at tt in the run named under
Performance.

| RANGE | Segments on | Quiescent power (tt) | Gain at 1.7 GHz (tt) | Output P1dB at 1.7 GHz (tt) |
|---|---|---|---|---|
| VDD (high) | A and B | 97.9 mW | 16.0 dB | 13.68 dBm |
| 0 (low) | A, and B in class B | 27.4 mW | 5.8 dB | 12.80 dBm |

In the low range the gain rises by about 0.3 dB before it compresses, as
segment B takes a growing share of the peaks, and the phase moves with it:
the AM-PM deviation up to P1dB is 12.1 deg at tt and 6.6 deg at ss_hot
(pin_lo, no row sets it). The low range saves 70 mW of quiescent power for
less than 1 dB of P1dB at tt, but 10 dB of gain.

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
| Output P1dB at 1.7 GHz, high range | at least 13 dBm | 13.68 dBm | 11.83 dBm | ss_hot | extracted | not met |
| Output P1dB at 1.7 GHz, low range | at least 8 dBm | 12.80 dBm | 9.71 dBm | ss_hot | extracted | met |
| Small-signal gain, least from 0.4 to 2.8 GHz, high range | at least 10 dB | 10.5 dB | 8.22 dB | ss_hot | extracted | not met |
| S11, greatest from 0.4 to 2.8 GHz, high range | at most -7 dB | -8.04 dB | -7.75 dB | ss_hot | extracted | met |
| AM-PM deviation to output P1dB, high range | at most 5 deg | 0.87 deg | 1.03 deg | ff_cold | extracted | met |
| PAE at output P1dB, high range | at least 15 % | 20.3 % | 15.6 % | ss_hot | extracted | met |
| Rollett K, least from 0.1 to 10 GHz, high / low range | above 1 | 12.0 / 14.5 | 11.1 / 12.7 | ff_cold | extracted | met |
| \|Delta\|, greatest from 0.1 to 10 GHz, high / low range | below 1 | 0.866 / 0.866 | 0.866 / 0.866 | ss_hot | extracted | met |
| Peak drain-source voltage at P1dB drive, 1.7 GHz, high / low range | at most 3.3 V | 2.46 / 2.39 V | 2.85 / 2.57 V | ff_cold | extracted | met |
| Quiescent power, high range | at most 120 mW | 97.9 mW | 100.2 mW | tt, 10 mismatch samples | extracted | met |
| Quiescent power, low range | at most 30 mW | 27.4 mW | 28.6 mW | tt, 10 mismatch samples | extracted | met |
| Gain at 1.7 GHz, -15 dBm, transient, high range | at least 10 dB | 16.0 dB | 13.6 dB | ss_hot | extracted | met |
| BPD loop phase margin, worse range | at least 45 deg | 73.4 deg | 69.5 deg | ff_cold | extracted | met |
| Model against transistors, output P1dB at 1.7 GHz | at most 1 dB | 0.22 dB | 0.48 dB | ss_cold | model and extracted | met |
| IMD3, total two-tone output 6 dB below P1dB (stretch) | at most -30 dBc | -38.4 dBc | | tt only | model | met |
| Output P1dB at 1.7 GHz, high range, at tt | at least 13 dBm | 13.45 dBm | | tt only | model | met |
| Spurs up to the step past P1dB, high / low range | at most -40 dBc | -72.4 / -71.1 dBc | -72.4 / -66.8 dBc | tt / ss_hot | extracted | met |
| Output RMS after a 50 mV supply kick | at most 1 mV | 0.0015 mV | 0.0019 mV | ss_cold | extracted | met |
| VDD minus either reference pin, idle and both power sweeps | at least 0.3 V | 0.71 V | 0.47 V | ss_cold | extracted | met |

The two rows not met stand on the project's pending list with their
recorded attempts. The high range compresses at ss_hot from both stages at
once: the main stage compresses at its drain on the hv device's soft knee,
and the driver compresses into the main gates. A study of the main stage's
width, density and load line and of the driver's size found no point within
the quiescent and S11 rows above 12.1 dBm on the schematic (design note
"The high range's output power against its quiescent budget"). At 2.8 GHz
the driver's gain into the main gates' Miller capacitance falls. The IMD3
figure on the transistors, from a two-tone run at tt at the model's level
(`make two_tone`, extracted core, this circuit), is given in the Sutarc
README, section Two tones.

The power sweeps step the drive every 70 ns. In the high range the bias
lines settle within each step: with VBA, VBB and VBP held by ideal sources,
P1dB, gain and PAE move by at most 0.021 dB at tt and ss_hot (design note
"The power steps end before the main-stage bias lines settle"). In the low range segment B's line is slower than a step, and a
held copy of pin_lo reads 9.68 dBm at ss_hot against the 9.71 dBm above
(design note "The low range's power steps end before VBB settles").

## Curves

The plots are drawn by `make datasheet` (`sutarc/datasheet.py`) from the
benches' own output on the extracted core at tt and ss_hot, and from the
model's sweeps. Each PNG names its source in its comment. The set
committed here was drawn by `make datasheet` on 2026-12-21 on the circuit
and layout of this commit (about 16 minutes of wall time on 8 cores, shared
with a whole sign-off run).

### S-parameters

![High-range S-parameters](plots/sparams_hi.png)

![Low-range S-parameters](plots/sparams_lo.png)

In the high range |S21| falls from 19.1 dB at 0.4 GHz to 16.1 dB at 1.7 GHz
and 10.5 dB at 2.8 GHz at tt (16.5, 13.7 and 8.2 dB at ss_hot). |S11| stays
below -7.7 dB across the band at both corners. The output is matched for
power, not for return loss: |S22| reaches -1.6 dB in the band. In the low
range |S21| is 5.3, 5.9 and 1.4 dB at the same frequencies at tt. Above
3 GHz the gain falls steeply, through 0 dB near 3.9 GHz in the high range
at tt.

### Stability

![Rollett K and |Delta|](plots/stability.png)

Both ranges are unconditionally stable from 0.1 to 10 GHz at every corner:
K is at least 11.1 (ff_cold) and |Delta| at most 0.866 (ss_hot). The 2 ohm resistor
in the input ladder's shunt arm holds |Delta| below 0.9 near 10 GHz.

### Power sweeps at 1.7 GHz

![High-range output power, gain and PAE](plots/power_hi.png)

![Low-range output power, gain and PAE](plots/power_lo.png)

![AM-PM against output power](plots/ampm.png)

At tt the high range reaches its 13.68 dBm output P1dB at -1.3 dBm
available, with 20.3 % PAE. At ss_hot it compresses 1 dB at 11.83 dBm with
15.6 % PAE. Its sweep ends at +3.5 dBm available, at least 4 dB past every
corner's P1dB drive, and the model's curve at tt (dashed) follows the
transistors' to the end of the sweep. The low range's gain rises by a few tenths
of a dB before it falls, as the driver compresses faster than segment B's
class-B share grows (attempts record for p1db_lo). It reaches 12.80 dBm at tt and 9.71 dBm at ss_hot,
both near +8 dBm available, with 17.3 and 6.1 % PAE. Its sweep has four
coarse steps to +4 dBm and ends at +9.5 dBm. AM-PM stays within about 1 degree up to P1dB in the high range.
In the low range the phase moves as segment B conducts, by 12.1 deg at tt
and 6.6 deg at ss_hot at P1dB.

The peak drain-voltage figures hold at 1.7 GHz. At 0.4 GHz the drain's
harmonics fall in the band, and the low range's main drain exceeds 3.3 V
at its own 1 dB compression drive at tt and at ff_cold (extracted core).

### Stage gains

![Stage voltage gains](plots/stages.png)

The input ladder delivers 0.62 to 0.79 of a matched source's voltage to the
driver gate across the band. The driver's gain into the main gates falls
from 6.0 at 0.4 GHz to 0.69 at 2.8 GHz at tt, into the main gates' Miller
capacitance and the drawn core's wiring, while the main stage with its
output ladder gives 2.4 at 0.4 GHz, where the 3 nH choke shunts the drain,
and 6.6 to 7.0 at 1.7 and 2.8 GHz (AC, high range, `make stages`, extracted
core). The band's gain slope above 1.7 GHz is the driver's.

### Behavioural model

![IMD3 against total two-tone output](plots/imd3.png)

![Gain and output P1dB across the band](plots/band.png)

The behavioural model (complex envelope, an odd polynomial AM-AM and an
even polynomial AM-PM law for the driver and for the main stage, each fitted
to its own sweep of the extracted core at the corner, described in the
Sutarc README, section Behavioural model) agrees with the transistors' high-range P1dB
within 0.48 dB at every corner in the sign-off run named under Performance.

| Corner | P1dB, transistors | P1dB, model | Difference | IMD3 6 dB below P1dB |
|---|---|---|---|---|
| tt | 13.67 dBm | 13.45 dBm | 0.22 dB | -38.4 dBc |
| ss_hot | 11.90 dBm | 11.52 dBm | 0.39 dB | -38.1 dBc |
| ss_cold | 13.32 dBm | 12.84 dBm | 0.48 dB | -38.1 dBc |
| ff_cold | 14.88 dBm | 14.68 dBm | 0.19 dB | -38.5 dBc |

The transistors' P1dB in this table comes from the model bench's own
whole-amplifier sweep, whose 50 ns steps read 0.07 dB above the P1dB row's
70 ns steps at ss_hot (11.90 against 11.83 dBm). Across the band
the model's gain follows S21 (`make model_sweeps`); away from 1.7 GHz its
figures rest on the 1.7 GHz laws, with each stage compressing at the same
swing at its own output, and are not confirmed on the transistors; at
0.4 GHz the transistors compress 1 dB well below the model's curve (high
range, tt, extracted core), so the model's band P1dB is not to be used at
the low band edge.

## Layout

![Layout of sutarc_core](layout.png)

The core is 465.9 x 390.8 um (0.182 mm2), clean in DRC (the kit's deck) and
matched in LVS (Magic and netgen, 60 devices and 8 ports) in `signoff run
signoff/core.toml` on 2026-12-21 on the layout of this commit. The main
stage's 32 cells form one array at the bottom in mirrored row pairs whose
gate straps face one channel, segments A and B interleaved about the
centre with the replicas of both bias lines in the middle column. Segment
A's coupling capacitors stand left of the array and B's right, and the
driver and the bias cells are above it. The drain bus and source return
are TopMetal1, sized for 200 mA. IN and FB leave on the left on Metal3,
IREF_D, IREF_M, RANGE and VDD on top on Metal3, and D and VSS at the
bottom on TopMetal1. The macro joins FB to IN.
