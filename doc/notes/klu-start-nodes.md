# KLU and the held start

## What failed

With `.options klu`, every loop-harness run that started from the power-up's state stopped at
once with `KLU mode cannot create a new element. Please specify an existing element for .ic`,
and the settling run the same for its `.nodeset`.

## Cause

KLU fixes the matrix's pattern at setup and can't add an element later, while `.ic` and
`.nodeset` need the diagonal element of their node. Three kinds of node have none:

- nodes that join only the kit's resistors (rppd, rhigh, rsil), such as the bias block's ladder
  taps (xbias.lad1 to lad4) and emitter string (re1 to re3), because the r3_cmc model doesn't
  stamp its terminals' diagonal;
- a resistor's thermal node (the `dt` of each r3_cmc instance);
- nodes that exist only in another deck, which Sparse skips with a warning.

## Fix

`spice.startable` expands the deck's own subcircuits, keeps a node only where a device other than
a kit resistor or a source touches it (internal nodes of kit transistors and capacitors count),
and drops the rest from the start. Those nodes follow from their neighbours in the operating
point. The loop harness's runs (power-up, fit, ten-cycle) and the settling run use KLU (see
`spice.with_klu`). Every run below gave the same figures under both solvers:

| run (hand runs, schematic) | Sparse CPU | KLU CPU | largest difference |
|---|---|---|---|
| settling deck, 30 cycles, tt | 72.9 s | 65.0 s | 0.1 fs on the feedback edges |
| ten-cycle deck, first 6 ns, tt | 104.5 s | 75.8 s | 8e-9 ps on the tank crossings |
| power-up ramp (gear), tt | 44.7 s | 40.3 s | 1.6 uV |
| tuning port, ff_cold | 46.1 s | 40.3 s | none in the printed digits |
| ISF kicks, ff_cold | 47.9 s | 40.9 s | 1.6 uV on the tank |

The decks that find their own operating point stay on Sparse. Under KLU, the band table's
operating point by gmin and source stepping failed at a band of the coarse search at tt, and the
tuning-port deck's at both lock points at ss_hot in the model bench, although it had run at
ff_cold. KLU has no absolute pivot tolerance, which Sparse uses in those steps.
