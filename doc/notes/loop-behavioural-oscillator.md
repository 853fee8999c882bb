# Loop: behavioural oscillator at the operating point

## What failed

The settling run (`benches/loop_settle.sp`, tt) stopped in its operating point. First ngspice
reported a singular matrix at the integrator node `xosc.phi`; after a leak resistor was added,
every node went NaN instead, while the same deck with a dc source in place of the oscillator
converged.

## Cause

The integrator node had only a capacitor and a current source, so it had no dc solution. With a
leak resistor its dc value became the frequency error times 1e12 ohm. The filter nodes float at dc
in this deck, so Newton's iterates put volts on vtune, the frequency error reached 1e8 Hz, phi
reached 1e8 V and the edge expression overflowed.

## Fix

The oscillator integrates only for time > 0, so phi is 0 in every operating point, and the tuning
voltage it sees is clamped to 0 to 2 V. The start point of each run also holds vtune at the
starting voltage (see `loop-operating-point.md`).
