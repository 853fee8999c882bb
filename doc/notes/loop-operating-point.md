# Loop: operating point of the whole loop

## What failed

The first oscillator run of the whole loop (`benches/loop_fit.sp` through `pll_analog`, tt) stopped
before the transient. ngspice printed "The temperature limiting function received NaN", gmin and
source stepping failed, and the operating point gave up at the bias block's replica switch
(`xbias.xqswitch`). The same happened at ss_hot for every loop deck, and at tt for some starting
tuning voltages and not others. The bias block alone converged; the bias block with `cml2cmos`
did not.

## Cause

Two things combine. The kit's npn13G2 carries a self-heating node (rth about 11 kK/W for Nx=1), and
a Newton iterate that puts volts and milliamps on one transistor at once turns it into NaN, from
which no homotopy recovers. The first transistor to get there is the bias block's replica switch,
an npn stacked on the replica tail, whose emitter node is reached only through junctions. The
filter nodes also float at dc in the closed-loop decks. An operating point solved with self-heating
off converged more often but not always, and ngspice's own source stepping and transient operating
point failed as well.

## Fix

- `model/loop_bench.py`: every run starts from a separate start-point run whose node voltages
  become the run's `.nodeset` (Newton's starting guess only; the run keeps its own `.ic` and
  self-heating). The start point holds vtune at the run's starting voltage and is reached, in
  this order, by a sweep of vcc from 0.5 V, an operating point with self-heating off, and sweeps
  from 0 V, until one converges.
- If a run's own operating point still fails, it is retried once with gmin at 1e-11 S instead of
  1e-12 S, and the log says so.

A 1 kohm resistor in series with the replica switch's base made the bias block with `cml2cmos`
converge at tt and ss_hot, but it made the whole loop's start sweep stall at tt, so it was taken out
again.

## Still open

The whole loop's operating point is not robust: the bench needs its fallbacks, and each failed
attempt costs up to 150 s of CPU. A start-up review of the bias block (its beta multiplier and kick
circuit) is listed in `signoff/pending` as `operating_point`.
