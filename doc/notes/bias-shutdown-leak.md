# bias: supply current with en low

## What failed

With en low, the first bias drew 110 uA from vcc (`benches/bias_tb.sp` at tt, schematic), although the core, the sinks and the ladder were all off.

## Cause

The shutdown pulled the amplifier output (`drive`) to vss so that the vb_cml follower turned off. The amplifier's tail was off, but the level-shift followers held both gates of the input pair high. Current then ran from vcc through the diode-connected PMOS load, through one input device into the tail node, backwards through the other input device and into the `drive` pull-down.

## Fix

An hv NMOS (`xampcut`) now sits between the output input device and `drive`, gated by the shifted enable. It opens the path when en is low and acts as a cascode for the output device when en is high. The vcc current with en low is now about 10 nA or less at tt, ss_hot and ff_cold (`benches/bias_tb.sp`, schematic).
