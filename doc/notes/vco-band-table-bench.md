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
