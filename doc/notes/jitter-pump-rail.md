# Jitter: pump current follows the 1.2 V rail

## What failed

The deterministic jitter estimate at tt (model, with the rail sensitivities from the schematic
benches `benches/supply_pump.sp` and `benches/supply_paths.sp` and the oscillator's from
`benches/noise_vco.sp`) gave 27.6 ps peak-to-peak for 20 mV of ripple, worst at 4.5 MHz, against the
specification's 2 ps. The pump alone gave 28.2 ps; the reference and feedback paths and the
oscillator each stay under 0.7 ps once their paths are added.

## Cause

With both switches toward out, the pump's net current into the filter moves by 4.9 mA/V of rail at
10 MHz (0.47 mA/V at 1 MHz). The servo A2 drives the gate of the NMOS sink from a PMOS output stage
on vdd, so above A2's bandwidth the sink's gate copies the rail. Averaged over the 4.7% of each
reference period that both switches are on, that is 0.28 mA/V into the filter at 10 MHz, and the
loop turns it into timing error at the output as it would a 23 ps/V error at the detector.

## Fix

The fix belongs to `cp_dual`: each servo's output stage must be referenced to the rail of the
device it drives, so the sink's gate follows vss and not vdd. The estimate takes whatever
`ip/cp_dual.sp` holds and will show the change without any edit to the model.
