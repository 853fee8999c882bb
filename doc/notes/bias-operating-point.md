# bias: operating point at ss_hot

## What failed

A plain `.op` deck (schematic) of the bias block with the contract unit and 14 more tails on vb_cml does not converge at ss_hot. ngspice reports that the temperature limiting function received NaN, and gmin and source stepping then fail. At tt and ff_cold the same deck converges. The all-zero starting solution of a transient from ramped supplies also prints a singular-matrix warning in the kit's rppd model at some corners, and `model.spice` counts that warning as a failure.

## Cause

The first Newton step at 105 C sends the self-heating nodes of the kit's npn13G2 and rppd models to NaN, and no homotopy recovers from it. The bias block has no state that needs an operating point of its own, since it starts from zero current through its kick circuit.

## Fix

`benches/bias_tb.sp` ramps every source from 0 and runs the transient with `uic`, so no operating point is computed. The block then starts by itself at every corner. If you include the bias block in a deck that needs an operating point at ss_hot, start it the same way or expect this failure. This has not been fixed inside the block.
