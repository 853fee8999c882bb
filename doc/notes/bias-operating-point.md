# bias: operating point at ss_hot

## What failed

A plain `.op` deck (schematic) of the bias block with the contract unit and 14 more tails on
vb_cml does not converge at ss_hot. ngspice reports that the temperature limiting function
received NaN, and gmin and source stepping then fail. The bias block alone, with its sink pins
held at vdd - 0.5 V, fails the same way at ss_hot. At tt and ff_cold it converges, but only
through ngspice's own gmin stepping after the first Newton attempt has turned NaN.

## Cause

Two things combine, and the first one is not in the block.

ngspice starts every npn13G2 junction at its critical voltage, computed from the saturation
current at 27 C. At 105 C that puts about 0.4 A into each device on the first iteration, and its
self-heating node runs away to NaN within a few iterations. A single npn13G2 follower fed from
ideal sources fails this way at 70 C and above, whatever its size or emitter resistor (see
the note on the loop's operating point). The operating point at ss_hot therefore always rests on gmin
stepping.

Gmin stepping then has to carry the beta-multiplier core from its zero-current state to its
working state. The kick turns on only once its 1 uA pull-up wins, so the path has a jump, and at
ss_hot the stepping fails there. A steady 1 uA start current from a long hv PMOS into nbias
(gated by the shifted enable) removed the jump: the block alone solved at tt, ss_hot and ff_cold.
It also raised the core current by 27% at tt and 39% at ff_cold (`ib_cp` 25.3 and 27.9 uA,
`benches/bias_tb.sp`, schematic), and in the settling deck it only moved the failure to ff_cold,
so it is not in the block.

## Fix

`benches/bias_tb.sp` ramps every source from 0 and runs the transient with `uic`, so no operating
point is computed. `benches/powerup_tb.sp` does the same for the whole loop except the coil's
inductance. The core leaves its zero-current state by itself at every corner: the pump's sink
current reaches half its final value 0.62 us after the ramp starts at tt, 0.69 us at ss_hot and
0.56 us at ff_cold (powerup run, schematic). If you include the bias block in a deck that needs
an operating point at ss_hot, start it from a supply ramp or expect this failure.
