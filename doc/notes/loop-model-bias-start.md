# Model bench: bias block operating point in the tuning-port deck

## What failed

`benches/vtune_cap.sp` first ran the oscillator with the bias block, the divider's first stage and
the output buffer. Its operating point went to NaN at every node ("Transient solution failed")
in three cases (schematic):

- at tt in band 8 at 0.7 V, with the bias block's vdd-side sinks (ib_cp, ib_pre, ib_win) tied
  straight to vdd;
- at tt in band 8 at 0.6967 V, with those sinks held at vdd - 0.5 V, while 0.7 V converged;
- at ss_hot in band 8 at 0.7 V, with the sinks held at vdd - 0.5 V.

The same deck with a 0.5 mA unit-tail reference in place of the bias block converges in each
case.

## Cause

This is the whole loop's operating-point fault (see the note "Loop: operating point of the whole
loop"). A Newton iterate puts volts and milliamps on one of the bias block's npn13G2 at once, its
self-heating node turns to NaN, and nothing recovers from there. Whether that happens depends on Newton's path, so a 3 mV
change of the tuning voltage decides it. ngspice also prints "The temperature limiting function
received NaN" in runs that do converge.

## Fix

The deck takes vb_cml from the unit-tail fixture of the oscillator, band-table and output-buffer
benches. The bench runs each deck once, with no fallback start and no gmin retry.

## Still open

The output swing is measured with the fixture's vb_cml, so it does not show the bias block's
replica loop holding the swing over the corners. Put the bias block back into the deck once its
start-up is mended.
