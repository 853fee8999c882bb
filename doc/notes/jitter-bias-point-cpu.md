# Jitter: bias-point runs at ss_hot

## What failed

At ss_hot the oscillator's bias-point bench (`benches/noise_vco.sp`, schematic) took 37 CPU
seconds against 8 at tt, and the whole jitter estimate took 148 CPU seconds against the
2 minutes it is allowed. Every one of its 71 operating points went through ngspice's dynamic gmin
stepping, and so did every operating point of the path bench.

## Cause

Direct Newton fails at 105 C on every operating point, even with every circuit node of the
oscillator and its loads held at its value from the kick run and with a thousand iterations
allowed. What is left free is inside the kit's devices, which is the same failure of the first
Newton step at 105 C that the bias block's note describes. Each operating point then costs about
0.45 s, and the bench ran one for each of its 71 analyses.

## Fix

The bench now does more in each operating point. The tank currents are weighted by the impulse
sensitivity inside the bench, through two current-controlled sources whose gains are set at each
bias point, so one noise analysis at the carrier replaces three; the common-mode tank noise, which
only feeds the small low-frequency term, is read at four of the sixteen points. That leaves 43
operating points. The kicks moved from five to four cycles apart, which shortens the kick run
by 18%. The gmin stepping itself remains, since its cause is in the device models.
