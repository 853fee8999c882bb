# Filter: re-centred on the measured loop gain

## What failed

With the pump's measured gain near zero offset and the tuning port's capacitance, the first
loop's filter (R0 5.2 kohm, C0 36 pF, C1 1.1 pF, R3 4.0 kohm, C3 0.6 pF) gives 5.49 MHz at
Kvco 270 MHz/V and 6.87 MHz at 340 MHz/V, with 55.5 to 57.0 degrees (model, tt block figures
from `benches/pump_charge.sp`, `benches/vtune_cap.sp` and `benches/filter_values.sp`). The
bandwidth leaves the specification's 6 MHz at the top of the Kvco range, and the margin is below
the 55 degrees planned at the window's edges.

A first re-centre to R0 4.3 kohm and C0 43.2 pF put the tt lock point of the 10.0 GHz output at
4.25 MHz, but the band table at tt (the oscillator's band table with the loop's loads, schematic)
gives Kvco from 257 to 357 MHz/V over both locking bands, and the 10.3125 GHz band at 0.3 V then
reaches 5.96 MHz at tt (model bench hand run at tt).

## Cause

The filter was sized for Icp times the offset, 0.3 pF of varactor beside C3 and a Kvco of about
270 MHz/V. Three things move the bandwidth up.

| quantity | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| pump gain near zero (uA) | 512 | 476 | 700 | `benches/pump_charge.sp`, schematic |
| Icp (uA) | 391 | 337 | 461 | `benches/pump_current.sp`, schematic |
| gain over Icp | 1.31 | 1.41 | 1.52 | |
| tuning port (pF) | 0.62 to 0.76 | 0.47 | 0.79 | `benches/vtune_cap.sp`, schematic (ss_hot with a 0.5 mA unit-tail fixture, at band 8 and 0.7 V) |

Icp times R0 holds within 5% over the corners, but the gain near zero does not follow Icp, so
ff_cold runs 23% faster than tt at the same Kvco. The 10.3125 GHz band's Kvco is 1.33 times the
10.0 GHz band's at their lock points.

## Fix

| element | before | after | reason |
|---|---|---|---|
| R0 | 5.2 kohm (rppd 1 x 20 um) | 3.4 kohm (rppd 1 x 12.96 um) | the whole Kvco range at tt and the ff_cold gain fit inside 3 to 6 MHz; same width as the pump's reference resistor |
| C0 | 36 pF (5 x 7.2 pF) | 50.4 pF (7 x 7.2 pF) | keeps the zero far enough below the crossover for 57 degrees at ff_cold |
| C1 | 1.1 pF | 1.1 pF | unchanged, ripple at the pump |
| R3 | 4.0 kohm | 4.0 kohm | unchanged |
| C3 | 0.6 pF | 0.4 pF | the port's 0.6 to 0.8 pF now stands beside it, which puts the third pole at 34 to 39 MHz |

`benches/filter_values.sp` at tt (schematic) reads 3.40 kohm, 50.4 pF, 1.10 pF, 4.00 kohm and
0.407 pF. The model bench's hand run at tt, with the band table above, gives:

| output | band | vtune (V) | Kvco (MHz/V) | bandwidth (MHz) | phase margin (deg) |
|---|---|---|---|---|---|
| 10.0 GHz | 8 | 0.3 | 333 | 4.37 | 60.8 |
| 10.0 GHz | 8 | 0.697 (lock) | 257 | 3.44 | 58.9 |
| 10.0 GHz | 8 | 0.9 | 260 | 3.47 | 59.0 |
| 10.3125 GHz | 12 | 0.3 | 357 | 4.72 | 60.1 |
| 10.3125 GHz | 12 | 0.491 (lock) | 341 | 4.51 | 59.9 |
| 10.3125 GHz | 12 | 0.9 | 298 | 3.98 | 59.2 |

With the ss_hot and ff_cold block figures and the same Kvco range, the model gives 3.44 to 4.81 MHz
at ss_hot and 4.27 to 5.85 MHz at ff_cold, with at least 57 degrees. Those two rows assume the tt
Kvco, because the band table was not run at those corners here.

Note that the centre now depends on the pump's excess gain near zero offset. If a change to the
pump's switch drive brings that gain closer to Icp, the low end at tt falls toward 3 MHz, and R0
must be raised again.
