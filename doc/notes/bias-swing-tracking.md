# bias: unit swing off its target at the corners

## What failed

The vb_cml loop should make the contract unit (npn13G2 Nx=1, 800 ohm rppd emitter resistor) drop 0.12 vcc across its 600 ohm rppd load, which is 300 mV at tt. The first version held 300 mV at tt but gave 277 mV at ss_hot and 326 mV at ff_cold, against 285 mV and 315 mV (`benches/bias_tb.sp`, schematic). The error came from the vb_cml loop, on top of the ratio to vcc.

## Cause

Three effects added up:

- The replica tail runs at a third of the unit's current density. Its Vbe is about Vt ln 3 lower, plus the unit's ohmic drop, so a fixed compensating resistor is only right at one temperature. The PTAT part moved the unit by about 1.8% each way.
- The vcc ladder was rhigh with one long bottom resistor. rhigh's heads carry about 3% of a unit's resistance, and they do not follow the body over the res corners, so the 0.12 ratio moved by 2% at ss_hot.
- The two level-shift followers of the amplifier draw their base currents through different resistances (13.9 kohm of ladder, 1.8 kohm of replica load). The difference grows when beta falls, which is hot and at the wcs corner.

## Fix

The compensating resistor is rsil, whose 3100 ppm/K follows Vt. The ladder is rppd, with its long bottom resistor lengthened so that it equals nineteen units including their heads. A 12.1 kohm rppd resistor in series with the replica-side follower's base matches the two source resistances. The unit drop is now 301.3 mV at tt, 285.6 mV at ss_hot and 316.1 mV at ff_cold (`benches/bias_tb.sp`, schematic), which is within 0.4% of 0.12 vcc.

Note that the result at ss_hot depends on two errors cancelling. The amplifier's systematic offset (7 mV at ss_hot) and the over-compensation from rsil push the swing in opposite directions. Check the crossings (ss cold, ff hot) before relying on it.
