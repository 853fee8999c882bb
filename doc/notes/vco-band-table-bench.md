# vco: band table bench

## What failed

The first full run of `benches/band_table.sp` at tt (schematic) stopped at every one of its 80
points. The transient's operating point failed at the bias block's replica switch
(`xbias.xqswitch`), where the npn13G2 self-heating node went to NaN, as in the loop decks. A
shorter run of the same deck with a separate enable buffer for each block had converged at four
points, so the failure depends on Newton's path and not on the circuit's state.

The run also took far longer than planned. Each point needs its own operating point, because
the varactor gates and the bank nodes are biased through 20 kohm and take 3 to 11 ns to settle
after a step of vtune or of a band bit. A 2 ns transient at 2 ps steps then costs about 5 CPU
seconds a point on the schematic.

## Cause

The bias block's operating point is not robust, which is listed for the bias block and the loop.
The CPU time is set by the device count on the tank. The kit's PSP and r3_cmc models carry
internal nodes, so the deck solves about 1500 equations, and the second divider stage on
div_front's outputs switched at 5 GHz and took 40% of the time.

## Fix

The deck makes vb_cml with the bias contract fixture (0.5 mA into one npn13G2 unit with its 800
ohm emitter resistor), as `benches/vco_tb.sp` does, and says so. The second divider stage was
left off, because it moved the tank frequency by 2.5e-5 (band 7 at 0.6 V, tt). The tank is
started with 17 mA in the coil, the current of its final swing, so the frequency settles within
0.5 ns: over a 12 ns run the ten-cycle mean moved by less than 4e-5 after the first 0.5 ns. Each
point then runs for 1.75 ns and times the ten cycles after 0.5 ns.

The whole table took 405 to 497 CPU seconds at tt, 600 to 636 at ss_hot and 658 to 756 at
ff_cold in two runs each on a shared machine, against an aim of 90. Most of it is the
transient itself (about 3.5 Newton iterations a step), and 50 steps a cycle over ten cycles
leave little to cut. Note that the oscillator's own enable level shifter, a cross-coupled latch,
sends the operating point into gmin stepping (177 iterations for the oscillator alone at tt,
18 with a nodeset on the latch), which ngspice completes by itself.

## Short points

The start with 17 mA did not settle within 0.5 ns. In a 1.75 ns run of the deck on band 0 at
0.3 V (schematic, tt) the peak differential swing fell from 550 mV in the first cycle to 472 mV,
and the cycle frequency fell with it, by 960 ppm over the first 0.6 ns and 265 ppm more by
1.5 ns. The final
swing grows with the band: 472 to 495 mV in band 0, 552 mV in band 7 at 0.6 V and 658 to 712 mV
in band 15 (same runs, tt). A coil current I holds 2*pi*f*0.552n*I of peak swing, so the deck now
sets the start from the band, 51 mV/GHz of final swing in band 0 to 63 mV/GHz in band 15. With
it the swing of band 0 at 0.3 V and of band 15 at 0.9 V stays within 3% of its final value
from the first cycle, and their cycle frequencies stay within the cycle-to-cycle spread of
about 100 ppm from 0.2 ns on (1.75 ns runs, schematic, tt). The start does not follow the tuning voltage (the deck alters vforce without a
reset) nor the corner: at ff_cold the swing is about 12% larger and at ss_hot 19% smaller (band
7 at 0.6 V), so those corners settle as the old start did at tt.

Each point now runs for 0.8 ns and takes the whole cycles from the first rising crossing after
0.3 ns to the last one: three cycles at 9 GHz, five at 11 GHz. Fewer than two cycles give zero,
which the parser rejects. The steps stay at 2 ps, 50 a cycle. reltol is 3e-3: band 1's operating
point at ff_cold took 2976 Newton iterations with 1e-3 and 845 with 3e-3, and its frequencies at
0.3 and 0.9 V agreed to ten digits.

## Sessions

`model.band_table` writes each session's band and millivolt lists into the deck's two loops, and
parse() takes exactly the requested points; the others are None (null in JSON).

- Model bench (`measure`): every band at 0.3 and 0.9 V, which is all the overlap needs, then
  0.45, 0.6 and 0.75 V in each band whose 0.3 to 0.9 V span holds 10.0 or 10.3125 GHz. Only
  those can be lock points; lock_point and kvco take fully measured bands only, and a band
  measured in part whose points span a target fails. 44 points at tt, 47 at ff_cold.
- Loop bench (`measure_lock`, 10.0 GHz): bands 3, 7, 11 and 15 at 0.6 V, then the three bands
  below the first of them above the target, then the two bands whose 0.6 V frequencies bracket
  the target at 0.3, 0.45, 0.75 and 0.9 V. Bands rise with the band number (checked on the
  measured ones), so in every band below the bracket the target's voltage is further above 0.6 V
  and in every band above it further below: the lock band is one of the two, and it is whole,
  so fit_oscillator's three points nearest the lock point are the same as in the full table.
  15 points.
- Full (`--write FILE`): all 80 points in one session, for the logic's plant.

## Accuracy and CPU time

All figures are from the schematic. The references are the full long-point tables
`tests/cases/band_table_tt.json` and `band_table_ff_cold.json` (ten cycles after 0.5 ns of a
1.75 ns run, 17 mA start); `--compare` prints the differences.

| run (schematic) | points | CPU s | ppm against the long points | overlap % | 10.0 GHz | 10.3125 GHz |
|---|---|---|---|---|---|---|
| `python3 -m model.band_table --corner tt --mode model` | 44 | 114.9 | -63.7 to +101.9, mean +0.3 | 44.73 (long 45.10) | band 6, 0.7465 V (long 0.7457) | band 10, 0.5130 V (long 0.5138) |
| same, `--corner ff_cold` | 47 | 262.8 | -79.8 to +72.3, mean -23.9 | 50.69 (long 50.92) | band 1, 0.5591 V (long 0.5589) | band 5, 0.4965 V (long 0.4964) |
| `python3 -m model.band_table --corner tt --mode loop` | 15 | 53.2 | -45.1 to +31.5, mean -5.8 | - | band 6, 0.7465 V | - |
| same, `--corner ff_cold` | 15 | 106.2 | -62.2 to +18.6, mean -25.5 | - | band 1, 0.5591 V (long 0.5589) | - |

At tt the lock points moved by +0.80 and -0.81 mV and Kvco at them by -0.4% and -1.0%; at
ff_cold by +0.20 and +0.04 mV. Each run picked the same lock bands as its long table. The
largest differences are at the ends of the window in the highest bands (band 15 at 0.3 V,
+101.9 ppm); that point was not run long to separate the two starts. The long points are no
settled reference either: in a 1.75 ns run on band 7 at 0.3 V with the 17 mA start (schematic,
tt), five cycles after 1.0 ns read 55 ppm below the ten cycles after 0.5 ns.

Both tables miss their aims at ff_cold (about 120 CPU s for the model bench's, 60 for the loop
bench's), and the model bench's takes 263 of its 360 CPU s there: a point takes 5.6 s there
against 2.6 s at tt, in the operating point's gmin stepping (845 Newton iterations for band 1)
and 4.6 Newton iterations a step against 3.5. The CPU times vary by about 20% between runs on the shared machine (the tt loop
table took 42.6 s with reltol 1e-3 in an earlier run and 53.2 s in this one).
