# Loop: settling step size

## What failed

In CI the settling run at ff_cold gave a model error of 897%, while every other figure matched the
hand run. The step at the detector was about 15 ps instead of 100 ps (and -91 ps at tt, -248 ps at
ss_hot).

## Cause

The behavioural feedback edge was placed with a fixed 150 ps estimate of the reference path's
delay, which is 235 ps at ff_cold, 346 ps at tt and 495 ps at ss_hot. With a step of a few
picoseconds, the error as a share of the step is dominated by small differences between runs.

## Fix

The loop bench first runs the settling deck for two reference cycles, measures the reference
path's delay from the source crossing to the detector input, and places the feedback edge so the
step at the detector is 100 ps. The step is then 103.7 ps at tt and 100.1 ps at ff_cold.

## Still open

With the step at 100 ps the model misses the tt settling run by 22.0% of the step (13.5% at
ff_cold), against 13.2% when the step was -91 ps. The detector's gain near zero offset is 1.4 to
1.8 times Icp times the offset (`benches/pfd_tb.sp`), and the model does not carry that yet, so
the row model_agreement stays pending.
