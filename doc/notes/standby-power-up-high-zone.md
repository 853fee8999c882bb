# Standby run: power-up stalled in the high zone

## What failed

The first standby run in the high zone (tt, band 6, lock point 0.890 V, schematic with the
extracted div_front, tree of commit c0550f4) did not get through the loop's power-up. Its last
stretch, 25 ns gear steps from 1.2 to 16 us, had run 18 CPU minutes when it was stopped, against 12
to 13 CPU s at band 7 and 0.547 V in the power-up bench on the same commit. A 300 ns copy of that
stretch took 2279 time points instead of about 12, with a median step of 23 ps. Copies of the
deck with the tuning nodes held at 0.55 V finished in under a minute, and one with the window
comparators on vtune instead of c0 stalled as well, so neither the band code nor the move of the
comparators to c0 was the cause.

## Cause

The power-up holds cp, c0 and vtune at the lock point with the detector in reset, so both pump
sources run into the dump node, which A3 holds at out's voltage. In the stalled copy, 300 ns into
the stretch, up_gate sat at 0.722 V and down_gate at 0.331 V against their dc levels of 0.664 and
0.425 V, the dump node at 1.094 V against out's 0.890 V, and A3's output was still climbing. An
operating point of the pump alone with the reset held and out at 0.3 to 0.9 V puts the dump node
within 5 mV of out at every level (hand run, tt, commit 7a0702e), so the pump was not at fault in
its dc state. Its servos had not reached it: they needed 6 to 10 us after en_cp (note Pump: wake
from power-down), and near the top of the range the dump node ran away from out while they moved,
which the solver followed at small steps.

## Fix

The pump's wake from power-down (commit 6b4dbac) brings both currents within 2% in 0.23 to
0.34 us. With it, the same power-up at 0.890 V finished its last stretch in 12.0 CPU s, and the
standby run went on through its three parts.
