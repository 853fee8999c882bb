# Loop model: pump gain and tuning-port capacitance

## What failed

The first loop model took the pump's charge as Icp times the detector offset and put only C3 on
the tuning node. With the filter of the first loop it gave 4.08 MHz and 62.1 degrees at the tt
lock point, while the settling run on the schematic moved faster than the model (22% model error
at tt).

## Cause

Two loads on the loop gain were missing.

- The detector and pump deliver more charge near zero offset than Icp times the offset. In
  `benches/pump_charge.sp` at tt (schematic, the real detector, pump, ladder and filter with the
  filter at 0.7 V, ref and fb from kit buffers), the net charge a cycle is:

  | offset (ps) | -20 | -10 | -5 | 0 | +5 | +10 | +20 |
  |---|---|---|---|---|---|---|---|
  | charge (fC) | -7.99 | -2.41 | -0.05 | +2.70 | +5.13 | +7.65 | +12.53 |

  The charge is zero at -4.9 ps, and the slope there is 511 uA against an Icp of 394 uA
  (`benches/pump_current.sp`), 1.30 times. Between 10 and 20 ps the slope is still 487 uA.
- The varactors' channels sit on the tuning port, so the port carries about 0.6 pF beside C3.
  `benches/vtune_cap.sp` at tt (schematic, band 8 at 0.7 V, oscillator running with its
  divider and output buffer loads) steps the port by 40 mV and reads the charge drawn. The fast
  part arrives within 0.5 ns, but the varactor gates then settle back to their bias through
  their 20 kohm resistors and the filtered vcc taps with a time constant of 7 to 9 ns, so the
  charge is read at 3, 6 and 9 ns after the step and extrapolated to its limit. The run gives
  0.615 pF. A 16 ns run of the same deck gives 0.64 pF, so the three-point extrapolation reads
  about 4% low.

With both, the first loop's filter gives 5.49 MHz and 56.9 degrees at Kvco 270 MHz/V, and
6.87 MHz at 340 MHz/V (model, with the tt figures above).

## Fix

`model/loop.py` takes the measured charge curve and the port capacitance as keyword arguments.
The charge is interpolated between the measured offsets and continued at the pump current
beyond them, and errors are taken from the zero-charge offset. The small-signal gain is the
slope fitted to the three offsets nearest that zero. The port capacitance is added to C3.

Bandwidth and phase margin now come from the sampled loop (an impulse of charge at each
reference edge, read one divider delay before the next), which is how the step response is
computed. At the crossover this costs about 1.5 degrees against the continuous-time loop gain.

The filter was re-centred on the measured gain (see the note "Filter: re-centred on the measured
loop gain").

## Still open

The curve and the port capacitance are measured at each output's lock point, and the window's
edges use those values. The charge near zero depends on the tuning voltage (at ff_cold the
slope is 700 uA at 0.7 V and 739 uA at 0.584 V). The pump's bias comes from its 20 uA
fixture in `benches/pump_charge.sp`, as in the pump's own benches.
