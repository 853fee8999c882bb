# Window monitor: a wake after a drift past a window edge

## What failed

A lock point that drifted past a window edge while the loop was parked was never stepped back.
Two logic bench cases show it (tt band table, plant closed around the RTL in Icarus): lock at
312.5 MHz in band 7, a 20 us drift in lock to a lock point of 0.84 V (0.34 V), standby, a drift
on to 0.86 V (0.32 V) while parked, and a wake. On the logic of commit 34f8018 (the cases were run
on commit d189b10, whose logic is the same) both failed:

| case | settled within 100 ppm and 10 ps | lock flag | window monitor steps | searches | band at the end |
|---|---|---|---|---|---|
| 0.84 to 0.86 V | 13.99 us after the wake | 17.89 us | 0 | 2 | 8 |
| 0.34 to 0.32 V | 13.96 us after the wake | 17.89 us | 0 | 2 | 6 |

The loop was right in frequency about a microsecond after the wake in band 7. The logic never
declared lock, lock wait ran out after 640 ctrl_clk cycles, and the sequencer reran the search.

## Cause

lock_detect declares lock only with both window flags clear, and the window monitor armed only at
a rising lock (note Window monitor: band step on a wake), so after a wake with the lock point past
the window nothing could arm it. The logic bench's wakes near the window edges and the model's
relock both started from a lock point that had not moved while parked, and the model's relock
counted lock points at 0.3 and 0.9 V as wakes that lock, which the logic did not allow.

## Fix

The sequencer arms the monitor at the release that follows a wake. From there until the next lock
or its own step, the monitor steps the band when a window flag has held for two ctrl_clk cycles
(WAKE_HOLD) instead of eight. Every other arming, the check after the search and the hold in lock
are unchanged. After the step the monitor waits for a fresh lock, as after any of its steps.

The model's relock follows the logic (`model/lock.py`, `wake`). Each wake starts the loop from the
zone's preset with the tank scaled so that the band locks at the case's lock point, reads C0
against the window comparators with the plant's 5 mV of hysteresis, and steps the band where a
flag holds for the monitor's delay (20 reference cycles from the comparator). From the step the
loop goes on from its state in the next band, whose lock point the same scale sets. A band that
the model bench measured only at 0.3 and 0.9 V takes the shape of its nearest fully measured band
between those ends. The wakes are each zone's edges inside the window (0.33, 0.5, 0.7 and 0.85 V
at vdd 1.2 V, scaled with vdd) and a lock point 10 mV past each window edge.

## Attempts

Each attempt ran the whole logic bench (RTL in Icarus around the tt plant) and the model's relock
on the block figures that the model bench measured on commit 34f8018 (hand runs at each corner,
stopped before the model and their measurements saved), with the logic's hold and arming set as in
the attempt.

| attempt | logic bench, settled after the wake (high, low) | model relock, worst (tt, ss_hot, ff_cold) |
|---|---|---|
| 1. arm the monitor at the wake's release, hold of eight cycles | 1.47 us, 1.52 us (low case fails) | 1.74, 2.13, 1.42 us |
| 2. as 1, with a hold of two cycles after a wake (kept) | 1.40 us, 1.45 us | 1.66, 2.06, 1.34 us |
| 3. as 2, and the step presets the middle level and releases the dividers again | 1.36 us, 1.39 us | 1.81, 2.16, 1.59 us |

The third attempt helps in the plant, where the first error after a release is small, and costs
in the model, which takes first errors of up to 500 ps at each release. The second is kept.

## Result

Logic bench on commit 2d5fa7d (`signoff sim signoff/tauwake.toml logic`): 14 of 14 cases pass.
The wakes after a drift step once (band 7 to 8, and 7 to 6), run no new search, and are settled
within 100 ppm and 10 ps 1.40 and 1.45 us after the wake; the lock flag follows at 4.10 and
4.15 us. The wakes at 0.84 and 0.34 V without a drift keep band 7, with no window flag raised.

Model bench on commit 2d5fa7d (hand runs at each corner): relock 1.66 us at tt, 2.05 us at ss_hot
and 1.34 us at ff_cold, each the wake 10 mV past the low edge with the first edge 500 ps late.
The CI run on a clean clone of commit 5df5589, on the vco layout of commit 8ae46f5, gives 1.67,
2.06 and 1.34 us for the same wake. This wake misses the relock row at tt and ss_hot. A lock point nearer the edge than 10 mV takes
longer, since C0 nears the comparator more slowly, and the model bench does not run one, so the
row stays in `signoff/pending` at every corner. In the model, 20, 18 and 20 of the 64 wakes at
each corner step the band. Four, two and four of those have their lock point
inside the window (at its edge, with a 500 ps first error that pushes C0 past the comparator for
longer than the monitor's hold); at 150 ps no wake inside the window steps.
The wakes with the lock point inside the window, those steps counted, relock within 1.17 us at tt,
1.38 us at ss_hot and 0.95 us at ff_cold (the model's relock run again on the saved measurements of
34f8018, which gives the same relock as the model bench on 2d5fa7d at every corner).

## Why the row stays unmet

At tt the slowest of the model's wakes spends 0.25 us in the preset and release, then 0.67 us
until C0, pushed the wrong way first by the late edge, has crossed vt_lo and the monitor has
stepped, and then 0.73 us settling from the band step, which moves the tank's frequency by about
1%. At ss_hot the same parts take 0.25, 0.81 and 0.98 us. The logic can act only once C0 reaches
the comparator, and the settling from a band step is the loop's own. Meeting 1.5 us after a drift
past the window would take a different wake (a preset at the window edge, or a faster loop after a step), which is analog work
outside this repair.
