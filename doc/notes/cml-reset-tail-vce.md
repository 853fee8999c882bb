# cml: idle slave tail beyond BVceo in reset

## What failed

While run is low, the slave latch of div_front and cml_div2 has its tail base held at vss. In `benches/cml_chain_tb.sp` at tt (schematic), that idle tail (`xqts` in div_front) showed 1.62 V from collector to emitter during the hold, which is at the npn13G2 BVceo of 1.6 to 1.7 V.

## Cause

With the tail off, nothing sinks current from the slave's clock-pair emitters, so the tail's collector floats up to about one weak Vbe below the clock high level. In div_front the clock sits at vcc - 0.6 V, higher than the follower-shifted clock in cml_div2, so the first stage was the worst.

## Fix

A 100 kohm rhigh bleed (`xrbl`) now runs from the slave tail's collector to its emitter in both blocks. During the hold it draws about 12 uA through the clock pair, which pins the collector near 1.25 V at tt. In operation it carries a few uA in parallel with the tail and through the same emitter resistor, so the tail current is unchanged. The largest Vce in the chain is now 1.34 V at tt, 1.24 V at ss_hot and 1.45 V at ff_cold (`benches/cml_chain_tb.sp`, schematic), none of it on a tail.

With en low every tail base is held at vss and the tails' collectors float the same way. That is a BVcer case, is not measured by the testbench, and is listed as open. The bleeds also leave about 15 uA in div_front and 10 uA in each cml_div2 on vcc while en is low (an operating point of `benches/cml_chain_tb.sp` with en held low, tt, schematic).
