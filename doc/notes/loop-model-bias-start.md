# Model bench: bias block operating point in the tuning-port deck

## What failed

`benches/vtune_cap.sp` runs the oscillator with the bias block, the divider's first stage and
the output buffer. Its operating point went to NaN at every node ("Transient solution failed")
in two cases (schematic):

- at tt, with the bias block's vdd-side sinks (ib_cp, ib_pre, ib_win) tied straight to vdd;
- at ss_hot, with those sinks held at vdd - 0.5 V.

The same deck with a 0.5 mA unit-tail reference in place of the bias block converges at tt.

## Cause

This is the whole loop's operating-point fault (`loop-operating-point.md`). A Newton iterate puts
volts and milliamps on one of the bias block's npn13G2 at once, its self-heating node turns to
NaN, and nothing recovers from there. ngspice also prints "The temperature limiting function
received NaN" in runs that do converge.

## Fix

The deck holds the sinks at vdd - 0.5 V, the level of the diode loads that take them in the loop,
which converges at tt and ff_cold. Nothing else is changed in the deck, because the output swing
must come from the real bias block's replica loop. The bench runs each deck once, with no
fallback start and no gmin retry, so the model bench fails at ss_hot until the bias block's
start-up is mended.
