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

A unity-gain amplifier now holds the dump node at out's voltage (see `pump-dump-node.md`).
