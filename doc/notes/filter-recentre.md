# Filter: re-centred on the measured loop gain

## What failed

With the pump's measured gain (1.30 times Icp near zero offset) and the tuning port's 0.6 pF, the
first loop's filter (R0 5.2 kohm, C0 36 pF, C1 1.1 pF, R3 4.0 kohm, C3 0.6 pF) gives 5.49 MHz at
Kvco 270 MHz/V and 6.87 MHz at 340 MHz/V, with 55.5 to 57.0 degrees (model, tt block figures
from `benches/pump_charge.sp`, `benches/vtune_cap.sp` and `benches/filter_values.sp`). The
bandwidth leaves the specification's 6 MHz at the top of the Kvco range, and the margin is
below the 55 degrees planned at the window's edges.

## Cause

The filter was sized for Icp times the offset and 0.3 pF of varactor beside C3. The extra gain
moves the crossover up, which takes it closer to the third pole, and the extra port
capacitance lowers that pole.

## Fix

| element | before | after | reason |
|---|---|---|---|
| R0 | 5.2 kohm (rppd 1 x 20 um) | 4.3 kohm (rppd 1 x 16.47 um) | bandwidth back near 4.5 MHz at 270 MHz/V, same width as the pump's reference resistor |
| C0 | 36 pF (5 x 7.2 pF) | 43.2 pF (6 x 7.2 pF) | keeps R0 squared times C0 near its old value, so the zero stays as far below the crossover |
| C1 | 1.1 pF | 1.1 pF | unchanged, ripple at the pump |
| R3 | 4.0 kohm | 4.0 kohm | unchanged |
| C3 | 0.6 pF | 0.4 pF | the port's 0.6 pF now stands beside it, which puts the third pole near 40 MHz |

`benches/filter_values.sp` at tt (schematic) reads 4.30 kohm, 43.2 pF, 1.10 pF, 4.00 kohm and
0.407 pF. With the tt block figures the model gives:

| Kvco (MHz/V) | bandwidth (MHz) | phase margin (deg) |
|---|---|---|
| 200 | 3.36 | 58.8 |
| 270 | 4.47 | 60.4 |
| 360 | 5.98 | 60.3 |

Icp times R0 stays set by the ladder's vref_cp across the pump's rppd resistor of the same
width, so the corners move it only by resistor matching. If the port capacitance rises to
1.0 pF (for example with a local capacitor at the varactors), the margin at 270 MHz/V falls to
about 57 degrees.

Note that 360 MHz/V already puts the bandwidth at 6 MHz. A Kvco above about 360 MHz/V anywhere
in a locking band's window will fail the bandwidth row, so keep the oscillator's gain spread in
view.
