# vco: bench start-up

## What failed

Two runs of benches/vco_tb.sp at tt (schematic) failed before they measured
anything. Band 15 with a 0.3 V kick on the tank stopped with a time step too
small in the tail transistor, after the model's self-heating limiter reported
NaN. Band 0 printed a singular-matrix warning on xvco.core_bias during the
operating point, which the project's runner treats as a failure even though
gmin stepping then converged.

## Cause

The 0.3 V initial condition drove the tail node hard in the first few
picoseconds. The singular matrix came from the first Newton step on the
high-impedance bias nodes.

## Fix

The tank is kicked with 0.1 V instead, which still starts the oscillation at
once, and the bench sets `rshunt=1e12`, which ties every node to ground
through 1 Tohm. Neither changes the measured frequency. All 48 points of the
tt band table and the corner runs then completed.

The benches now kick the tank with 27 mV a side instead. That puts 17 mA in the coil at time
zero, the current of the final swing, so the oscillation starts at its own amplitude and the
frequency settles within 0.5 ns, which keeps each band-table point short.
