# Filter: re-centred on the measured loop gain

## What failed

With the pump's measured gain near zero offset and the tuning port's capacitance, the first
loop's filter (R0 5.2 kohm, C0 36 pF, C1 1.1 pF, R3 4.0 kohm, C3 0.6 pF) gives 5.49 MHz at
Kvco 270 MHz/V and 6.87 MHz at 340 MHz/V, with 55.5 to 57.0 degrees (model, tt block figures
from `benches/pump_charge.sp`, `benches/vtune_cap.sp` and `benches/filter_values.sp`). The
bandwidth leaves the specification's 6 MHz at the top of the Kvco range, and the margin is below
the 55 degrees planned at the window's edges.

A first re-centre to R0 4.3 kohm and C0 43.2 pF put the tt lock point of the 10.0 GHz output at
4.25 MHz, but the band tables (the oscillator's band table with the loop's loads, schematic) give
Kvco from 257 to 357 MHz/V over both locking bands at tt and up to 366 MHz/V at ff_cold, where the
pump's gain near zero is also highest. The model bench's hand runs then gave 5.96 MHz at tt with
R0 4.3 kohm, and 6.27 MHz at ff_cold with R0 3.4 kohm.

## Cause

The filter was sized for Icp times the offset, 0.3 pF of varactor beside C3 and a Kvco of about
270 MHz/V. The measured loop differs in all three.

| quantity | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| pump gain near zero, 10.0 GHz lock (uA) | 514 | 457 | 739 | `benches/pump_charge.sp` |
| pump gain near zero, 10.3125 GHz lock (uA) | 560 | 461 | 752 | `benches/pump_charge.sp` |
| Icp (uA) | 391 | 341 | 462 | `benches/pump_current.sp` |
| gain over Icp | 1.31 to 1.43 | 1.34 to 1.35 | 1.60 to 1.63 | |
| tuning port, 10.0 GHz lock (pF) | 0.62 | 0.74 | 0.78 | `benches/vtune_cap.sp` |
| tuning port, 10.3125 GHz lock (pF) | 0.76 | 0.37 | 0.78 | `benches/vtune_cap.sp` |
| Kvco over both locking bands (MHz/V) | 257 to 357 | 73 to 383 | 273 to 366 | band table |

Every figure is from the schematic, in the model bench's hand runs with the band table loaded
from a file written by the band table's own run at that corner.

Icp times R0 holds within 5% over the corners, but the gain near zero does not follow Icp, so
ff_cold runs 23% faster than tt at the same Kvco. The 10.3125 GHz band's Kvco is 1.33 times the
10.0 GHz band's at their lock points.

## Fix

| element | before | after | reason |
|---|---|---|---|
| R0 | 5.2 kohm (rppd 1 x 20 um) | 3.13 kohm (rppd 1 x 11.91 um) | equal room to 3 MHz at ss_hot and to 6 MHz at ff_cold; same width as the pump's reference resistor |
| C0 | 36 pF (5 x 7.2 pF) | 50.4 pF (7 x 7.2 pF) | keeps the zero far enough below the crossover for at least 56 degrees |
| C1 | 1.1 pF | 1.1 pF | unchanged, ripple at the pump |
| R3 | 4.0 kohm | 4.0 kohm | unchanged |
| C3 | 0.6 pF | 0.4 pF | the port's 0.4 to 0.8 pF now stands beside it, which puts the third pole at 34 to 39 MHz at tt |

`benches/filter_values.sp` at tt (schematic) reads 3.13 kohm, 50.4 pF, 1.10 pF, 4.00 kohm and
0.407 pF. The model bench's hand runs give:

| corner | bandwidth over both outputs and the window (MHz) | phase margin (deg) |
|---|---|---|
| tt | 3.26 to 4.79 | 56.9 or more |
| ff_cold | 4.46 to 5.95 | 56.5 or more |
| ss_hot, at 0.3 and 0.6 V and the lock points | 3.03 to 4.54 | 59.9 or more |
| ss_hot, at 0.9 V | 1.22 and 1.35 | 40.2 and 44.0 |

At ss_hot the oscillator's gain falls to 73 and 85 MHz/V at 0.9 V in bands 13 and 15, and no
filter can hold the bandwidth there. The 3 to 6 MHz window leaves about 1% of room at each end,
so this centre holds only while the pump's excess gain and the Kvco spread stay as measured. If a
change to the pump's switch drive brings the gain near zero closer to Icp, R0 must be raised
again.

## Second re-centre

The pump's new make-before-break steering brought its gain near zero offset down to 332 to
419 uA over the corners at the 10.0 GHz lock point, 0.86 to 0.98 of Icp (`benches/pump_charge.sp`
in the loop bench runs, schematic). With R0 at 3.13 kohm the model bench at tt then gave 2.27 MHz,
below the 3 MHz floor. A sweep of the model over the measured charge curves and Kvco values showed
that no value holds 3 to 6 MHz at tt and ff_cold and ss_hot together, because the band's own Kvco
spans 1.5 times and the pump's gain 1.27 times between tt and ff_cold.

R0 is now 5.0 kohm (rppd 1 x 19.22 um) and C3 0.3 pF (cap_cmim 14.2 x 14.2 um), which also takes
out the 0.1 pF that the oscillator's new tuning-node capacitor adds. The model bench's hand runs
give 3.01 to 5.18 MHz at tt and 3.97 to 5.70 MHz at ff_cold, with 61.5 and 60.9 degrees. At
ss_hot the bandwidth spans 1.11 to 6.19 MHz over the window, which stays open as the bandwidth row.
This is the second attempt at the bandwidth row.

## Third re-centre

The oscillator's varactor taps now come from the bias block's tuning reference through a string
with a replica of the varactor (note vco: varactor taps from a reference current), so Kvco holds
within 1.21 to 1.29 times over the window in both output bands at every corner. With R0 still at
5.0 kohm, the model bench's hand runs on commit 64a330e met every loop row, but off centre. The
bandwidth ran from 3.70 MHz (ff_cold, 10.3125 GHz) to 5.71 MHz (tt, 10.3125 GHz at 0.9 V), which
left 23% of room to the 3 MHz floor and 5% to the 6 MHz ceiling. The pump's gain near zero was
438 uA at tt, 343 to 346 uA at ss_hot and 361 to 486 uA at ff_cold (`benches/pump_charge.sp`,
schematic).

The same block measurements, taken once at each corner, were run through the model with R0
scaled and every other element held:

| R0 | bandwidth over both outputs and the window, tt / ss_hot / ff_cold (MHz) | least phase margin (deg) | worst relock (us) |
|---|---|---|---|
| 5.0 kohm | 4.62 to 5.71 / 4.14 to 5.30 / 3.70 to 4.85 | 60.0 | 1.27 |
| 4.75 kohm | 4.38 to 5.42 / 3.93 to 5.04 / 3.55 to 4.62 | 59.8 | 1.22 |
| 4.6 kohm | 4.25 to 5.24 / 3.80 to 4.87 / 3.46 to 4.49 | 59.3 | 1.19 |
| 4.5 kohm | 4.16 to 5.13 / 3.72 to 4.77 / 3.40 to 4.40 | 58.8 | 1.17 |

R0 is now 4.5 kohm (rppd 1 x 17.27 um, 4.507 kohm in `benches/filter_values.sp` at tt), which
leaves 13% of room at the floor and 17% at the ceiling. The zero moves up with R0, so the margin
falls by 1.2 degrees at ff_cold. The model bench's hand runs on commit 54ef29c then gave 4.18 to
5.15 MHz at tt, 3.72 to 4.78 MHz at ss_hot and 3.43 to 4.43 MHz at ff_cold, at least 58.9 degrees,
and a relock of 0.94, 1.17 and 0.83 us. This is the third attempt at the bandwidth row, and the
first that meets it at every corner.

The filter fault (R0 drawn at half its length, 2.3 kohm) gives 38.0 to 47.2 degrees at the three
corners in the same sweep, so phase_margin tells it apart again.
