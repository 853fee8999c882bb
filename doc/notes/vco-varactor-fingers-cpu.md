# vco: varactor fingers in the loop's simulations

## What failed

With Magic's extraction of the drawn core, the oscillator's transients ran about six times
slower. On the tank bench at ss_hot (commit a668a3d), two runs took 62.6 CPU s against 8.8 s with
the same netlist with its varactor fingers merged. A loop bench run at tt on that extraction
(before the re-centring, stopped during its fit) spent 72.7, 58.3 and 160.1 CPU s on its three
band-table runs and 102.9 s on the power-up turn-on. That run was heading well past the loop
bench's 20 CPU minutes a corner.

## Cause

Magic writes each varactor finger as a device of its own. That is 94 fingers a side in the top
group, and 235 rfmode devices in all, against 9 in the schematic. Every one of them is a full PSP
evaluation at every time step.

## Fix

`make extract` runs `layout/merge_varactors.py`, which writes build/extracted/vco_merged.spice. In
that netlist each group's fingers, which share all four nets and the length, are one device with
the summed width and the finger count, as in the schematic. Every capacitor stays as extracted.
signoff/tauwake.toml names that netlist as the vco's extraction. signoff checks it against the
schematic, and the loop, model and pump benches simulate it. The vco's own row, in
signoff/vco.toml, is still judged on Magic's netlist with one device per finger.

The two netlists do not give the same tank. The kit's RF model adds 40 nm of charge length to a
device of fewer than three fingers. Each extracted finger is such a device, but a merged group
is not. So the merged core has less varactor capacitance, and it runs faster.

| corner | band 0 at 0.3 V, per finger / merged | band 15 at 0.9 V, per finger / merged | CPU s, per finger / merged |
|---|---|---|---|
| tt | 9.3376 / 9.3704 GHz (+0.35%) | 10.9596 / 11.0006 GHz (+0.37%) | 49.5 / 8.9 |
| ss_hot | 8.9401 / 8.9696 GHz (+0.33%) | 10.5377 / 10.5821 GHz (+0.42%) | 62.6 / 8.8 |
| ff_cold | 9.7842 / 9.8225 GHz (+0.39%) | 11.4282 / 11.4641 GHz (+0.31%) | 64.3 / 10.3 |

These come from the tank bench on commit a668a3d, with the same extraction run both ways. A
0.35% shift is about 35 MHz, or 0.1 to 0.14 V of vtune at the lock points' Kvco. Take that into
account when you compare a loop or model figure for vtune with the tank bench.
