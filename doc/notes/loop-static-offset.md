# Loop: 110 ps static phase offset in the settling run

## What failed

The first settling run at tt (schematic, behavioural oscillator) settled cleanly (0.009 ps of
wander, 0.1 ppm) but with the feedback edge 110 ps behind the reference, about 44 fC a cycle of
net pump charge. The pump's own bench, with its output held by a source, had shown -0.18 fC a cycle
for equal pulses.

## Cause

`cp_dual` steers both sources between out and a dump node that has only a 0.5 pF capacitor. In the
loop the dump node wandered 0.1 to 0.3 V away from out (0.878 V against 0.579 V at 20 ns), so the
source drains swing by that much at each steering edge and share their charge with the filter.
With out held by a source in the block bench the effect was hidden.

## Fix

The dump node was a symptom. With an ideal source holding it at out, the old pump still lost
48 fC a cycle, because the detector's small output inverters could not swing the 48 um up-switch
gates in 150 ps, so the down switch conducted about 45 ps longer. `cp_dual` now has its own
switch drivers (two inverters on each of up, upb, dn and dnb) and a unity-gain amplifier (A3)
that holds the dump node at out's voltage. `benches/cp_lock_tb.sp` then gives -0.5 fC a cycle at
tt (out 0.6 V) but still -24 fC a cycle at ss_hot, so the static phase error stays open at that
corner (see `pump-dump-node.md`).
