# Loop: time step of the settling run

## What failed

The settling run (`benches/loop_settle.sp`: reference buffer, detector, pump, filter, preset,
window and bias on transistors, the fitted oscillator as a behavioural source) steps at no more
than 50 ps. Its phase-step response against the model gave a model error of 20.5% at ff_cold in
the CI run on a clean clone and 23.9% at tt in a hand run, and its measured response has bumps
that the model lacks. The run's own time step accounts for much of that.

## Runs

The ff_cold settling deck of the CI run was rerun for 192 reference cycles with its start,
parameters and step of 100 ps unchanged, and only the maximum time step or the truncation
tolerance changed (schematic, hand runs). The offsets are feedback minus reference at the
detector's inputs.

| maximum step | trtol | first offset | offset at cycle 48 | largest difference from 25 ps | accepted points | CPU |
|---|---|---|---|---|---|---|
| 25 ps | 7 | 111.5 ps | -29.0 ps | | 28308 | 594 s |
| 50 ps (the bench) | 7 | 100.1 ps | -37.0 ps | 19.3 ps | 16744 | 368 s |
| 50 ps | 1 | 114.5 ps | -24.3 ps | 8.8 ps | 29531 | 548 s |
| 100 ps | 7 | 105.5 ps | -9.9 ps | 23.4 ps | 12272 | 422 s |
| 200 ps | 7 | 105.5 ps | -14.3 ps | 32.6 ps | 10896 | 335 s |

Even the first offset, which the bench sets to 100 ps from its reference-path run at 50 ps
steps, moves by 11 ps between 50 and 25 ps steps, and 25 ps and trtol 1 still differ by 8.8 ps.
The run is not converged in its time step, and its error is of the same size as the 20 ps that
the model agreement row allows. The last 32 cycles, which the settled and frequency rows read,
move much less, because every cycle there carries the same error.

A smoother feedback edge in the behavioural oscillator (tanh of 10 instead of 40 times the
sine) did not make the run cheaper (421 s at 50 ps steps, same deck).

## Fix (fourth attempt)

The full lock on transistors showed the settling run holding at levels about 50 ps apart (note
Full lock on transistors). The fitted oscillator's 13 ps edge came straight from a behavioural
source, which has no time points of its own, so the step that caught it set its time. The source
now rises in about 150 ps, which the 50 ps steps resolve, and two sg13g2_inv_1 sharpen it into
the detector, where the transistors' own charges set the steps.

| corner | model error before | after | settling run CPU after |
|---|---|---|---|
| tt | 21.5% | 13.4% | 396 s |
| ss_hot | 21.1% | 6.4% | 396 s |
| ff_cold | 19.7% | 23.1% | 400 s |

Hand runs of the loop bench with the extracted div_front, on the pump as changed by the pump
bench's work. The settled and frequency rows stay met (tt 0.33 ps and -3.3 ppm, ss_hot 0.27 ps and
-2.8 ppm, ff_cold 0.042 ps and -0.43 ppm). The run costs about 45 CPU s more than before. The row
is met at tt and ss_hot but not at ff_cold, where the cause was not found in this attempt.
