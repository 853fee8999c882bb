# Window monitor: band step on a wake

## What failed

The review of the calibrated loop (finding 17) found that a wake from standby could step the band.
With the lock point at 0.82 V, the 0.8 V preset and the first feedback edge 200 ps late, vt_hi
held for 39 reference cycles, and the window monitor steps the band after 32 (8 ctrl_clk cycles).

The logic bench's case wake_window_edges shows the same failure on the logic and plant as they
were before the change. It was run once on the RTL and plant of commit 08b80e7, with only the
plant's start delay added and each wake started from its own cold start (a scratch copy, not
committed). Three of the four wakes stepped the band:

| lock point | first feedback edge | first detector error | window flag held | band after the wake |
|---|---|---|---|---|
| 0.84 V | 200 ps early | -136.1 ps | vt_hi, 0 cycles | 7, kept |
| 0.84 V | 200 ps late | +279.0 ps | vt_hi, 43 cycles | 8 |
| 0.34 V | 200 ps early | -295.9 ps | vt_lo, 44 cycles | 6 |
| 0.34 V | 200 ps late | +81.5 ps | vt_lo, 45 cycles | 6 |

The flags are counted in reference cycles of the plant's comparator outputs, up to lock.

## Cause

The window comparators sensed vtune, which carries the pump's proportional step R0·Icp·dt/Tref
(about 110 mV for a 175 ps first error, in the review's figures) and the proportional part of the
pull-in from the preset level to the lock point. The second is why the wake at 0.34 V with a late first edge stepped as
well. The monitor was armed as soon as the sequencer entered lock wait, so it read those first
cycles as a drift. The check after the band search reads the same flags, once, 64 ctrl_clk cycles
after the release.

## Fix

The window and zone comparators now sense C0, the filter's integrating node (commit 08b80e7). The
window monitor now arms at the first lock after it is enabled, which is after every close of the
loop: the release after the search, a check step, a wake and a rerun search. It still waits for a
fresh lock after each of its own steps, and it stays armed through a loss of lock that follows. The
plant (`model/plant.py`) senses C0 as well, takes the drawn filter with the tuning port beside C3
and a 393 uA pump, and can move the divider's first edge after a release.

Each change keeps the band on its own in the plant. The same cases on the RTL of commit 08b80e7
with the new plant raised no window flag in any wake. On the new RTL with the plant of commit
08b80e7 the flags held for up to 53 (vt_hi) and 58 (vt_lo) reference cycles, and the band was kept
in every wake, because the monitor was not yet armed.

The logic bench on commit 4735405 (RTL in Icarus around the plant) passes all twelve cases. The
wakes park and wake band 7 four times:

| lock point | first feedback edge | first detector error | C0 after the wake | vtune after the wake | lock after the wake |
|---|---|---|---|---|---|
| 0.84 V | 200 ps early | -136.1 ps | 0.7902 to 0.8400 V | 0.747 to 0.850 V | 1160 cycles |
| 0.84 V | 200 ps late | +279.0 ps | 0.8000 to 0.8495 V | 0.800 to 0.939 V | 1164 cycles |
| 0.34 V | 200 ps early | -295.9 ps | 0.3369 to 0.4000 V | 0.246 to 0.400 V | 1160 cycles |
| 0.34 V | 200 ps late | +81.5 ps | 0.3400 to 0.4035 V | 0.328 to 0.426 V | 1164 cycles |

No window flag was raised, the step counter did not move, the detector was released once at 0.50
of the reference period, and the output was within 0.01 ppm of its target in every wake. C0 came
within 3 mV of vt_hi's trip point with the late edge at 0.84 V (0.8525 V with half the plant's
5 mV hysteresis), so on the circuit the comparator's offset matters there, while the monitor's
arming does not depend on it.

The case check_window_edges starts from reset with the target in band 15 and the lock point at
0.84 V, and in band 0 at 0.34 V. C0 ran from 0.6033 to 0.8400 V and from 0.5970 down to 0.3382 V
after the release, no flag was raised, and the check kept the band. With the plant of commit
08b80e7, vt_hi held for 103 and vt_lo for 114 reference cycles after the release, and had cleared
by the check 256 reference cycles after it, so the plant can't set up a step in the check and the
check is left as it was. The case monitor_after_loss holds the flags low while a drift takes
band 7 beyond its reach, so that lock drops first, then lets them through. The monitor stepped to
band 8 in lock wait 48 cycles later, and the loop locked 1052 cycles after that without a new
search.
