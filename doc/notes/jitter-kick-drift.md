# Jitter: kicks read against a drifting oscillator

## What failed

The first reading of `benches/isf_kicks.sp` (tt, schematic, band 8 at 0.707 V, 20 kicks of 3 fC
five cycles apart) fitted every tank crossing of the run with one shared period, a cubic drift and
one offset per window between kicks. The fit left 3 to 4 fs rms of residual, and the sensitivity
at each kick moved by up to 0.3 rad/pC (about 15% of its peak) when the drift's order went from 2
to 4. The first kick, 1.2 ns into the run, read 0.2 rad/pC against 2.3 rad/pC for its neighbours.

## Cause

The oscillator does not run at one frequency through the run. Its frequency wanders by about
0.4 MHz over 10 ns while the tuning node's filter and the transistors' thermal nodes settle, which
is not a polynomial over the whole run. The duty cycle of the differential tank also moves with
the amplitude, so rising and falling crossings alternate by 3 to 5 fs, and that pattern drifts as
well. The first kick fell in the amplitude overshoot of the start from a 0.2 V tank difference.

## Fix

`model/jitter.py` fits each window on its own, with one slope and separate offsets for rising and
falling crossings, after dropping the first two cycles after each kick. The two lines around a
kick are carried to it with the mean of their slopes. On the same run the residual fell to
0.35 fs rms, and the rms of the sensitivity moved by 0.3% when the settling time went from 1.5
to 3 cycles, which is why the kicks now sit four cycles apart with two cycles of fit (0.52 fs rms
at tt). The first kick is placed at 1.5 ns, after the amplitude settles within 1%.
