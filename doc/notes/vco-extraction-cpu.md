# vco: the extraction in the loop's simulations

## What failed

With Magic's extraction of the drawn core, the oscillator's transients ran about ten times
slower. On the tank bench (commit a668a3d), two runs took 49.5, 62.6 and 64.3 CPU s at tt,
ss_hot and ff_cold. The schematic took 4 to 5 s. A loop bench run at tt on that extraction,
before the re-centring, was stopped during its fit. It had spent 72.7, 58.3 and 160.1 CPU s on
its three band-table runs and 102.9 s on the power-up turn-on. It was heading well past the loop
bench's 20 CPU minutes a corner.

## Cause

Magic writes every MOSFET finger as a device of its own. The vco has 321 fingers: 235 varactor
fingers (94 a side in the top group) and 60 bank-switch fingers. The schematic has 13 devices
for them. Every finger is a full PSP evaluation at every time step.

## First fix, dropped

Each varactor group was first merged into one device with the summed width and the finger count
(ng), as in the schematic. That ran fast, but the tank ran 0.3 to 0.4% faster than Magic's
netlist (tank bench, a668a3d). The cause is in the kit's RF model, which adds 40 nm of charge
length to a device of fewer than three fingers. Each extracted finger is such a device, but a
merged device of 94 fingers is not. A model bench run on that netlist also passed its 15-minute
time-out at every corner, with eight runs sharing the machine.

## Fix, first step

`layout/reduce_extraction.py` writes each set of fingers that share their nets and size as one
finger with the kit's multiplier m set to the count. The kit's MOSFET subcircuits pass m to the
device, so every finger keeps its own model. The junction areas and perimeters on each net are
shared out evenly.

That brought the tank bench back to 4 to 5 CPU s a corner. But the model bench still took 472,
601 and 521 CPU s at tt, ss_hot and ff_cold (commit 9a321a1, eight runs sharing the machine),
against 209 to 235 s before the vco was drawn. Its oscillator transient with charge kicks
(`benches/isf_kicks.sp`) took 60 to 102 s a run against 21 s, and the noise run at the cycle's
bias points (`benches/noise_vco.sp`) 22 to 131 s against 6 s.

## Fix, second step

The extraction holds about 830 coupling capacitors, and 684 of them are under 0.2 fF. Together
they come to 28 fF, but each one adds two entries to the circuit matrix. The script now puts each
coupling capacitor under 0.2 fF from both of its nets to vss. On the model bench's tt deck, the
kick transient then took 63 CPU s against 119 s, and the noise run 21 to 23 s against 59 s
(hand runs on commit 9a321a1's decks, at most three at a time on an otherwise idle machine). Higher limits of 0.5 and 1 fF gained nothing more.
Merging the npn13G2 units into one device of Nx units gained nothing either.

## Result

`make extract` runs the script, which writes build/extracted/vco_reduced.spice. signoff/tauwake.toml
names that netlist as the vco's extraction. signoff matches it to the schematic, and the loop,
model, pump and power-up benches simulate it. The vco's own row, in signoff/vco.toml, is judged
on Magic's netlist as written.

| corner | band 0 at 0.3 V, Magic / reduced | band 15 at 0.9 V, Magic / reduced | CPU s, Magic / reduced |
|---|---|---|---|
| tt | 9.33761 / 9.33747 GHz | 10.9596 / 10.9570 GHz | 49.5 / 5.4 |
| ss_hot | 8.94008 / 8.94006 GHz | 10.5377 / 10.5344 GHz | 62.6 / 5.1 |
| ff_cold | 9.78422 / 9.78348 GHz | 11.4282 / 11.4257 GHz | 64.3 / 6.4 |

These come from the tank bench on commit a668a3d, with the same extraction run both ways. The
band ends agree within 0.04%.

The npn13G2 units (four a side in the core, six in the tail) stay separate. The kit's npn
subcircuit takes no multiplier.
