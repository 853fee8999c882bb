# Loop: operating point of the whole loop

## What failed

The first oscillator run of the whole loop (`benches/loop_fit.sp` through `pll_analog`, tt) stopped
before the transient. ngspice printed "The temperature limiting function received NaN", gmin and
source stepping failed, and the transient operating point gave up at the bias block's replica
switch. The bias block alone, and each divider stage alone with the bias block, converged; the
bias block together with `cml2cmos` did not, and neither did the whole loop.

## Cause

The kit's npn13G2 carries a self-heating node (rth about 11 kK/W for Nx=1). On the first Newton
steps from an all-zero guess, some transistor sees volts and milliamps at once, the thermal node
runs away and turns NaN, and no homotopy recovers from NaN. A `.nodeset` of the bias block's own
nodes was not enough for the whole loop.

## Fix

`model/loop_bench.py` first solves each deck's operating point with `alterparam npn13G2 selft=0`,
then starts the real run (self-heating on) from every node voltage of that solution as a
`.nodeset`. The nodeset is only Newton's starting guess, so the run's operating point is still
the self-heated one. It costs one operating point per deck (about 27 s of CPU for the whole loop
at tt).
