# Full lock on transistors, and the settling run's staircase

## What was run

`make lock-full` at tt, on commit 63a34ec (cp_dual as before the pump bench's changes, div_front
extracted, every other block schematic). The loop bench's band table and fit ran first, then one
transient of the whole loop on transistors for 200 reference cycles at 3 ps steps, started from
the fit's power-up and tuning voltage with the reference placed 100 ps ahead of the feedback.
The reference buffer's own delay (not the 150 ps guess that placed it) put the first offset at
-84.4 ps, and the tank started 29.7 MHz (0.30%) below 10 GHz, so the loop had to correct a phase
and a frequency error at once.

The full run took 8224 CPU s, 41.1 s a reference cycle. Every one of the 200 cycles counted 32.
The offset peaked at +150.4 ps near cycle 40, fell through 37 ps at cycle 100 and 5.1 ps at
cycle 170, and ended at +2.5 ps after 200 cycles, still falling by about 0.09 ps a cycle. It had
not settled to the 2 ps wander of the lock rows; its last 32 cycles span 2.7 ps.

`python3 -m model.lock_full --corner tt --compare-only` then ran a settling run (transistor
detector, pump, filter and bias, fitted oscillator) and the sampled model from the same first
offset and frequency error (694 CPU s in all, 367 s of it the settling run).

| cycle | 0 | 20 | 40 | 60 | 80 | 100 | 120 | 140 | 160 | 180 |
|---|---|---|---|---|---|---|---|---|---|---|
| full run (ps) | -84.4 | 103.7 | 150.3 | 121.5 | 74.4 | 37.1 | 17.7 | 8.9 | 6.0 | 4.2 |
| settling run (ps) | -72.6 | 105.7 | 154.7 | 148.3 | 101.9 | 55.0 | 52.5 | 19.6 | 7.0 | 7.0 |
| model (ps) | -83.2 | 111.5 | 144.9 | 119.5 | 89.8 | 66.3 | 49.2 | 36.9 | 28.1 | 20.8 |

Against the full run's 150 ps peak, the settling run differs by 24.0% at worst (17.9 ps rms) and
the model by 21.3% (19.6 ps rms). The model follows the full run to within 8 ps for 70 cycles and
then decays more slowly. The plot is doc/plots/lock_full.png.

## What failed

The settling run does not decay smoothly. It holds for 15 to 30 cycles at about 155, 105 and
54 ps and then drops to the next level, which the full run on transistors does not do.

## Cause

The levels lie about 50 ps apart, which is the settling deck's largest time step (`.tran 10p ...
50p`). The fitted oscillator emits its feedback edge from a `tanh` of its phase, with a rise of
about 13 ps, and nothing makes ngspice put a time point near the edge. The edge's time at the
detector, and with it the pump's charge, then moves in steps of the time grid while the phase
moves smoothly. This is the same fault that the note Loop time step of the settling run found as
offsets moving by up to 19 ps with the step, and it is the likeliest cause of the model_agreement
miss. It is not mended yet.

## Fix

The fitted oscillator's source now makes a slow edge that the steps resolve, and two kit inverters
sharpen it into the detector (note Loop time step of the settling run). The comparison above was
not run again after the fix.
