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

## Open

The settling run needs a step fine enough at the detector's edges, or edge times that do not
depend on the step, before the model agreement row can be judged. At 25 ps the run would cost
about 1000 CPU s at 320 cycles, which the loop bench's CPU budget does not allow. The item stays
open under `model_agreement`.
