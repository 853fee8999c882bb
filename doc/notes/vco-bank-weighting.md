# vco: band bank weighting

## What failed

With cap_cmim units sized exactly 1, 2, 4 and 8 by area, the band table at tt
showed a 1.1% step from band 7 to band 8 against about 0.85% elsewhere, and
the overlap of those two bands fell to 29% (benches/vco_tb.sp at tt,
schematic), under the 30% the specification requires at every corner.

## Cause

The small units carry relatively more edge capacitance and switch off
capacitance, so bit 0 removed less than an eighth of what bit 3 removed. The
capacitance each bit removes, read from the band table, was 1 : 2.08 : 4.24 :
8.59.

## Fix

The units were resized to restore binary steps: bit 0 is 3.71 um square, bit 1
5.15 um, bit 2 7.25 um and bit 3 10.23 um. Adjacent bands now overlap by 47 to
49% at tt and 38 to 41% at ss_hot (benches/vco_tb.sp at tt and ss_hot,
schematic). A layout that changes the units' aspect ratio or their wiring will
need the same check.
