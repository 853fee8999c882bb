# Jitter: pump current follows the 1.2 V rail

## What failed

The deterministic jitter estimate (model, with the rail sensitivities from the schematic benches
`benches/supply_pump.sp`, `benches/supply_paths.sp` and `benches/noise_vco.sp`) gives 28.3 ps
peak-to-peak at tt, 41.9 ps at ss_hot and 15.4 ps at ff_cold for 20 mV of ripple, against the
specification's 2 ps. The pump alone gives 28.2, 41.5 and 15.3 ps. Without the pump, the
reference path, the feedback stages and the oscillator add up to 0.26, 0.79 and 0.22 ps.

| corner | net pump current into the filter at 10 MHz | both switches toward out | worst ripple |
|---|---|---|---|
| tt | 0.28 mA/V | 4.9 mA/V | 5.0 MHz |
| ss_hot | 0.18 mA/V | 2.8 mA/V | 3.2 MHz |
| ff_cold | 0.25 mA/V | 6.5 mA/V | 4.0 MHz |

## Cause

The servo A2 drives the gate of the NMOS sink from a PMOS output stage on vdd, so above A2's
bandwidth the sink's gate copies the rail. The net current is the both-on current weighted by the
share of each reference period that both switches are on (4.7% at tt), plus the small current of
the steered-off state. The loop turns it into output timing error as it would a 23 ps/V error at
the detector (tt).

## Fix

The fix belongs to `cp_dual`: each servo's output stage must be referenced to the rail of the
device it drives, so the sink's gate follows vss and not vdd. The estimate takes whatever
`ip/cp_dual.sp` holds and will show the change without any edit to the model.
