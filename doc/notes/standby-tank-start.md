# Standby run: starting the tank on wake

## What failed

The first wake part of the standby run held the tank nodes 10 mV apart at its start, as every loop
run starts its oscillator (benches/loop_kick.sp). In a 9 ns trial run from a parked state (tt,
schematic with the extracted div_front), the kick rang down to 0.26 mV before en_vco had even
risen, and to 0.1 uV by 6 ns. The tank then did not grow within the trial.

## Cause

In the loop's other runs the oscillator is enabled in the operating point, so the kick meets a
core that is already biased. On wake the core's bias comes up only after en_vco rises, with
core_bias settling in about 140 ns (note "Standby: the oscillator drifts through the wake's
preset"), and the tank loses a kick within a nanosecond.

## Fix

The wake part carries no kick. A 25 ns trial without it showed the tank growing from the run's own
residue of about 0.1 uV once the bias was up: 3 uV at 14 ns and full swing by 16 ns. The standby
run reads that start (11.9 ns from en_vco to half swing in the tt run). A noiseless run can only
place it somewhat later than device noise would, which the page on the standby run estimates at
about a nanosecond.
