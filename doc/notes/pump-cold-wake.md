# Pump cold wake

## What failed

In a cold start the logic raises en_cp together with en_bias, and the loop closes after the band search, about 4.5 us later. Both pump currents must be within 2% of their final values 0.5 us after en_cp rises, at tt and ss_hot. The pump took 6.4 us at tt and 7.1 us at ss_hot (note Pump mismatch, section Other pump figures). With the wake bench as it now stands, the pump before this change (commit 08b80e7, schematic) was still 66 to 78% short of both currents 0.5 us after en_cp at tt, ss_hot and ff_cold, and had not settled by the end of the 1 us run.

## Cause

Power-down parks every servo at the rails, so after en_cp rises each servo has to move both plates of its Miller cap through its first stage. Hand runs at tt (schematic) showed the order.

- A0 had to take its 6 pF from -1.2 V (a0_first parked low, ref_gate parked high) to its operating -0.27 V through a 4 uA tail. ref_node was still 17% short of vref_cp 1.45 us after en_cp.
- copy_gate followed ref_gate through its 200 kohm and 2 pF, so the copy current, and with it the down replica, started to move only about 1.5 us after en_cp.
- A2 and then A1, whose replica sink takes down_gate, slewed their 5 pF through the 1/16 summing mirrors at about 30 mV/us.
- up_main_gate followed up_gate through its 75 kohm and 2 pF.

A faster servo alone does not help. The 1/16 mirrors keep A1 and A2 stable against the replica node's gain of about 50, and A0's slow mode is set by its tail against its Miller cap.

## Fix

Every new device sits at the end of cp_dual, so the existing devices keep their place in a mismatch sample's draws.

### Timing

A 4 uA copy of ibias charges 2.6 pF after en_cp rises. Two long inverters on this ramp, with thresholds near 0.36 and 0.56 V, end the force state and then the filter bypass. The ramp starts when ibias arrives, so in the chip the wake also waits for the bias block. With en_cp high the ramp sits at vdd and no wake device carries current.

| corner | force ends after en_cp (ns) | bypass ends after en_cp (ns) |
|---|---|---|
| tt | 250 | 381 |
| ss_hot | 262 | 411 |
| ff_cold | 230 | 353 |

### Force state

- up_gate and down_gate are tied to the replica nodes that A1 and A2 sense, so each replica runs as a diode at its operating current, and both gates reach their levels within tens of nanoseconds. down_gate is also tied to the sink side of the replica switch, which splits the copy source's and the replica sink's drain voltage errors.
- A copy of each servo's output stage, its driver as a diode at the stage's 24 uA, holds the far Miller plate (a1_comp, a2_comp) at the level that balances the stage. When force falls the Miller cap already holds its operating voltage, and the servo trims only the copies' error of a few millivolts. A2's copy driver is 5% wider than its driver, because its drain sits 0.08 V lower. The copies are biased through gate switches, so their current paths hold no switch.
- The copy and up filters are bypassed until the bypass ends. The bypass must outlast force, because the copy source's drain jumps when the down replica is released, and through the bypass A0 absorbs the kick that would otherwise stay on copy_gate for 400 ns.

Each switch on a node near 0.6 V is a PMOS and NMOS pair. At ss_hot a single PMOS there was too weak to pull a1_comp onto its copy while force lasted.

### A0

- The Miller cap is split into 0.84 pF on a0_first and 2.16 pF on a0_plate, 3 pF in all. In power-down the small part holds -vdd and the parked part 0 V. Joined when en_cp rises, they hold -0.28 vdd, within A0's operating voltages of -0.24 V (ff_cold) to -0.32 V (ss_hot), so A0 slews only the difference.
- The output stage runs at 64 uA, four times its former current at the same current density, so a0_first keeps its level. ref_gate and the bypassed copy gate come down from vdd in about 30 ns. While they slew, the first stage winds the Miller cap up at its full 4 uA. With the 16 uA stage, the 6 pF split the same way and the copy gate bypassed, a hand run at tt overshot ref_node by 18% and was still 3% high 0.5 us after en_cp.
- The nulling resistor is 3 kohm. With 20 kohm and the stronger driver, `benches/cp_stability_tb.sp` at ss_hot found A0 crossing at 75 MHz at -40 C with 64 degrees of margin, because the nulling resistor left a flat gain above the Miller zero.

A0 now crosses over at 2.5 to 5.7 MHz, against 1.2 to 4.1 MHz before.

## Results

All figures are from the schematic at commit 6b4dbac. The wake figures come from benches/cp_wake_tb.sp (10 ns averages, out held at 0.6 V, dump nodes held at out, ibias flowing before en_cp rises, one ladder for each pump).

| corner | cold wake, Iup / Idn within 2% (ns) | Iup / Idn error 0.3 us after en_cp | Iup / Idn error 0.5 us after en_cp | standby wake (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | 190 / 230 | -1.47% / +0.40% | +0.51% / +0.75% | 10 | 17.2 |
| ss_hot | 200 / 340 | -1.52% / +2.69% | +0.27% / +0.48% | 10 | 15.3 |
| ff_cold | 330 / 280 | +2.61% / +1.59% | +0.97% / +0.48% | 10 | 16.7 |

A copy of the deck with a 3 us cold run gave the same settling times at all three corners (24, 22.5 and 23 CPU s at tt, ss_hot and ff_cold), so neither the copy filter nor vref_cp's own filter pulls a current back out later.

With en_cp low each pump draws 20.20 uA at tt, 20.22 uA at ss_hot and 20.29 uA at ff_cold, against 20.18, 20.16 and 20.29 uA before. Nearly all of it is the bias fixture's 20 uA through the parked ibias pin. Idle with both sources steered to the dump node, each pump draws 1028 uA at tt (976 uA before), 887 uA at ss_hot (838) and 1223 uA at ff_cold (1167), most of the rise in A0's output stage.

The other pump benches were run again on the same commit and on commit 08b80e7. The pump bench rows come from `signoff sim signoff/tauwake.toml pump --corner CORNER` with its ten fixed-seed samples (54, 47 and 58 CPU s for the nominal runs at tt, ss_hot and ff_cold, 18 to 25 s a sample, against 39 to 49 s and 17 to 22 s before).

| bench | corner | now | before |
|---|---|---|---|
| `benches/cp_stability_tb.sp`, least margin A1 / A2 / A0 / A3 (degrees) | tt | 68.3 / 78.0 / 82.0 / 88.1 | 69.2 / 78.1 / 94.5 / 88.1 |
| | ss_hot | 61.7 / 77.7 / 83.5 / 85.1 | 63.2 / 77.9 / 100.3 / 85.5 |
| | ff_cold | 75.2 / 74.3 / 80.7 / 98.1 | 75.6 / 74.6 / 88.2 / 98.0 |
| `benches/cp_supply_tb.sp`, worst net at 10 MHz (mA/V) | tt | 0.087 | 0.082 |
| | ss_hot | 0.152 | 0.149 |
| | ff_cold | 0.140 | 0.133 |
| `benches/cp_lock_tb.sp`, net charge a cycle at 0.3 / 0.6 / 0.9 V (fC) | tt | +0.39 / -0.12 / -0.31 | +0.39 / -0.12 / -0.31 |
| | ss_hot | -0.14 / -0.71 / -0.35 | -0.14 / -0.71 / -0.36 |
| | ff_cold | +0.53 / -0.28 / +0.39 | +0.54 / +0.12 / -4.28 |
| `benches/cp_dc_tb.sp`, worst mismatch, idle supply, equal 150 ps pulses | tt | 0.356%, 890 uA, -0.69 fC | 0.356%, 837 uA, -0.69 fC (note Pump mismatch) |
| pump bench, zero-charge offset at 0.3 / 0.6 / 0.9 V (ps) | tt | -1.67 / -0.33 / +0.65 | -1.67 / -0.33 / +0.85 |
| | ss_hot | +0.29 / +1.61 / +0.85 | +0.26 / +1.61 / +0.86 |
| | ff_cold | -2.73 / -1.65 / -1.21 | -2.74 / -1.66 / -1.20 |
| pump bench, worst current mismatch, reference spur | tt | 0.356%, -69.5 dBc | 0.356%, -69.5 dBc |
| | ss_hot | 0.723%, -71.8 dBc | 0.724%, -71.8 dBc |
| | ff_cold | 0.251%, -68.0 dBc | 0.251%, -68.0 dBc |
| pump bench mismatch samples outside ±10 ps | tt | 3 of 10 (2, 6, 7) | 3 of 10 (2, 6, 7) |
| | ss_hot | 3 of 10 (2, 6, 7) | 3 of 9 (2, 6, 7), sample 10 stopped |
| | ff_cold | 1 of 10 (7) | 1 of 10 (7) |

Because the existing devices keep their draws, the samples repeat within 0.06 ps at tt and ff_cold and within 1.0 ps at ss_hot, except that ss_hot sample 10 now runs to the end (+1.94 ps), where before its 0.6 V run stopped at its first time point (timestep too small at vref_cp). At ff_cold with out at 0.9 V the lock bench now gives +0.39 fC, where the earlier pump gave -4.28 fC with the dump node 44 mV below out over the window. That run was not traced further. The pump's output noise (`benches/noise_pump.sp`, tt) is within 1% of the earlier pump's from 10 kHz to 10 MHz, with both switches toward out.

A1 itself is unchanged, and its margin fell by up to 1.5 degrees. The switches add capacitance on up_gate, up_replica and a1_comp, and their share was not separated.

A hand run of one pump with both sources steered to a free dump node and out held at 0.6 V shows A3's wake. The dump node is within 0.3 mV of its final offset (3.1 to 3.5 mV above out) 0.95 us after en_cp at tt, ss_hot and ff_cold. Before, it was still 0.49 V above out at that time at tt and settled after about 3 us.

## Open problems

- The force state is set for the bench's out of 0.6 V. At other out voltages the replica nodes sit elsewhere while forced, and the wake was not run there.
- The copies' own mismatch against the stages they copy sets what A1 and A2 trim after force. The wake was not run with the kit's mismatch libraries.
- The bench starts with ibias flowing. The bias block's own start, which the ramp waits for, is not part of it.
