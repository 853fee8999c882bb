# vco: band plan with the loop's loads

## What failed

With the loop's own loads on the tank, the bands sat about 2.5% below the oscillator bench's. At
ss_hot band 15 gave 10.25 GHz at 0.6 V and 10.33 GHz at 0.9 V, so 10.3125 GHz needed vtune at
0.82 V in the last band, with no band above it to follow a drift.

## Cause

The oscillator carried 20 fF a side for the div_front input and 20 fF a side for the out_buffer
input as estimated wire loads. In the loop those inputs are the real blocks, so their
capacitance was counted twice, and the oscillator bench alone (which had no neighbours) had
hidden it.

## Fix

The estimates now stand for the routes alone, 5 fF a side to each neighbour. The band table
(`benches/band_table.sp`) runs the oscillator with the real div_front and out_buffer on the tank
and 150 fF on each output-buffer output, and the band plan is read from it. That raised the
bands by 1.5% (band 0) to 2.1% (band 15) at tt. The coil, the bank and the fixed capacitor were
left as they were, because both outputs then sit in the middle of an inner band at every
corner.

| corner | band 0 at 0.3 / 0.9 V, GHz | band 15 at 0.3 / 0.9 V, GHz | overlap | 10.0 GHz | 10.3125 GHz |
|---|---|---|---|---|---|
| tt | 9.384 / 9.531 | 10.767 / 10.980 | 45.1% | band 6, 0.746 V | band 10, 0.514 V |
| ss_hot | 8.985 / 9.106 | 10.345 / 10.528 | 36.5% | band 11, 0.545 V | band 14, 0.538 V |
| ff_cold | 9.839 / 10.008 | 11.236 / 11.475 | 50.9% | band 1, 0.559 V | band 5, 0.496 V |

The figures come from `python3 -m model.band_table` at each corner on the schematic. A band step
moves vtune by 0.24 to 0.34 V where the neighbour reaches the output inside the window, less than
the monitor's 0.49 V hysteresis. The largest core collector-emitter voltage is 1.46 V, at ss_hot.

Note that the corners spread the bands over 9.6% (ff_cold against ss_hot in band 0), and the
bank spans 15.3% from band 0 to band 15. At ss_hot 10.3125 GHz lands in band 14 and at ff_cold
10.0 GHz in band 1, so the plan has about half a band of margin at each end. A drawn tank that
adds capacitance moves every band down together. If you change the tank, read both end cases
again.
