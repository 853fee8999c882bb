# Pump supply rejection

## What failed

A2's output stage was a PMOS from vdd with an NMOS sink from bias_n, and it drove the gate of the vss-referred down sink. Above A2's bandwidth the Miller capacitor turns that driver into a diode from vdd, so down_gate copied vdd ripple. A0 had the same fault the other way round: an NMOS driver from vss on the gate of the PMOS reference and copy sources. benches/cp_supply_tb.sp at tt (schematic, out held, both sources steered to out) gave |dIdn/dvdd| of 4.0 to 4.8 mA/V at 10 MHz and a net |d(Iup - Idn)/dvdd| of 3.8 to 5.3 mA/V, against 0.17 mA/V.

## Cause

A servo's output stage holds its node against the rail of its own driver once the loop runs out of gain. That rail must be the source rail of the device whose gate it drives.

## Fix

- A2 now drives down_gate with an NMOS from vss against a PMOS load from ibias, so down_gate stays still against vss. The loop sign is unchanged, because both stages are inverting. In power-down a2_x is parked at vss like down_gate.
- A0 now drives ref_gate with a PMOS from vdd against an NMOS sink from bias_n. The driver is small (2u/1u), so a0_first sits near the load mirror's level. The load mirror is 4 um long for gain, which keeps the offset of A0 under 1 mV. The driver's gate pole sits near 11 MHz, so the Miller capacitor is 6 pF with a 20 kohm nulling resistor above the driver's 1/gm.
- The copy source's gate is fed from ref_gate through 200 kohm with 2 pF to vdd (0.4 MHz), and the main up source's gate from up_gate through 75 kohm with 2 pF to vdd (0.9 MHz). The main sources sit outside the servo loops, so their gates can be filtered without touching stability. Above the corner the two gates hold their source voltage against vdd, and the servos' residual error at their crossovers does not reach the output currents.
- The up source and its replica are 0.4 um long (0.2 um before) for output resistance.

What remains at 10 MHz is the up source's output conductance, because its drain sits at out while vdd moves, and at out 0.9 V the down switch's gate drive.

## Results

All figures are from the schematic, benches/cp_supply_tb.sp, with vref_cp from the ladder on the same vdd and ibias from a 20 uA sink fixture (the bias block's operating point did not converge in this deck).

| corner | out (V) | net at 10 MHz before (mA/V) | net at 10 MHz after (mA/V) |
|---|---|---|---|
| tt | 0.3 | 4.08 | 0.067 |
| tt | 0.6 | 5.27 | 0.053 |
| tt | 0.9 | 3.81 | 0.047 |
| ss_hot | 0.3 | not run | 0.009 |
| ss_hot | 0.6 | not run | 0.098 |
| ss_hot | 0.9 | not run | 0.115 |
| ff_cold | 0.3 | not run | 0.124 |
| ff_cold | 0.6 | not run | 0.043 |
| ff_cold | 0.9 | not run | 0.081 |

At 1 and 100 MHz the net figure is at most 0.13 and 0.27 mA/V after the fix. Each run takes about 30 CPU seconds. benches/cp_stability_tb.sp at the ss process and 1.14 V now gives A0 at least 100 degrees of phase margin (crossover 1.2 MHz at 105 C and 4.0 MHz at -40 C), A2 at least 79 degrees, A1 64 and A3 70. A0's margin above 90 degrees comes from the nulling zero below its crossover and was not checked with a closed-loop step. benches/cp_dc_tb.sp gives Icp of 378 to 396 uA at tt with a worst mismatch of 0.36%, 0.73% at ss_hot and 0.30% at ff_cold, and an idle supply of 0.82 mA at tt. With en_cp low the pump draws 20 uA at tt in that bench, which is the bias fixture's own current through the parked ibias pin.
