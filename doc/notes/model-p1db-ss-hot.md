# The model's P1dB is low at ss_hot

## What happened

The model bench puts the model's high-range P1dB 0.84 dB below the
transistors' at ss_hot (10.92 against 11.76 dBm), against 0.07 to 0.10 dB
at the other three corners (`signoff run signoff/sutarc.toml`, 2026-12-21,
extracted core). The row holds at most 1 dB, so this corner has little
margin.

## Cause

The driver's law fits its sweep within 0.002 dB and the main stage's
within 0.04 dB at ss_hot, so the polynomials are not the cause. The main
stage alone compresses more than the same stage behind the driver, at the
same swing at X: in the main-alone sweep, 0.73 dB at 0.311 V, against
0.54 dB at 0.315 V in the whole amplifier (both sweeps of that run at
ss_hot).

Two things differ between the sweeps.

- Behind the driver the main stage's own gain (RFOUT over X) keeps falling
  through each 50 ns step, by about 0.02 dB every 10 ns near P1dB, while
  the main stage alone settles within 20 ns and then holds. In the
  amplifier the driver's DC level at X moves with drive and kicks the main
  gates through the coupling capacitors, and the bias lines VBA and VBB
  take 110 to 130 ns to pull them back (design note "The power steps end
  before the main-stage bias lines settle"). The source at X in the
  main-alone sweep holds X's DC level, so there is no kick. The whole
  amplifier is still moving when its window closes, so its P1dB reads
  high.
- The driver's own harmonic current flows into X. At 0.31 V at X the
  second harmonic is 6.0 % behind the driver against 5.8 % alone, at a
  phase 13 degrees apart, which moves the class-AB stage's fundamental.

A memoryless law for each block cannot carry either effect. The first is
also why the model bench's transistor P1dB (50 ns steps) reads 0.3 dB above
pin_hi's (100 ns steps) at ss_hot, and 0.57 dB above the settled 11.19 dBm
of that note. Against the settled figure the model is 0.27 dB low.

## What stands

The model is kept as it is and the row is met at every corner. Driving X
through 10 ohm instead of 1 kohm moved the error by 0.03 dB only (note
"The main stage's model sweep pulled the driver off its bias"). Longer
steps in the whole-amplifier sweep would bring its P1dB down towards the
settled value and the error with it, but near 300 ns a level are needed, at
about 0.25 CPU seconds a simulated nanosecond against the bench's 4-minute
budget. A stiffer bias line for the main stage, the fix that the settling
note gives, would remove the kick in the amplifier itself.
