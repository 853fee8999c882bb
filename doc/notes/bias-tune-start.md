# bias: tuning reference start

## What failed

The first versions of the tuning reference came up slowly or overshot. These are hand runs of
`benches/bias_tune_tb.sp` and its draft on the schematic, each with a different version of the
core.

| version | corner | result |
|---|---|---|
| 0.12 uA trickle into branch a, no start device | tt | amplifier output crept at 0.14 V/us, 20 uA reached about 5.5 us after the supplies |
| start device of 1u/10u, stopped at half the branch current | ff_cold | 12.8% overshoot after en |
| start device of 1u/20u, stopped at an eighth of the branch current | ff_cold | crept from 13 to 22.7 uA over 1.5 us, 3.2 us to settle after en |
| branch units widened to 16u/8u, no zero in the compensation | ff_hot_low | 10% overshoot after en, 51 degrees of phase margin at ff_cold |

## Cause

Until the diodes conduct, both branches are plain resistors of equal value, so both branch
nodes sit at the same voltage whatever the current, and the amplifier has no input to act on. At
-40 C the diodes need about 0.78 V, and this range then reaches past half of the final current. A
trickle current into one branch gives the amplifier only its drop across R2 (13 mV), and a start
device strong enough to carry the core through the whole range overshoots when it lets go.

The last overshoot had a separate cause. The wider branch units put about twice the gate
capacitance on tune_gate, which brought the second pole close to the crossover.

## Fix

R2 of branch a is 5% longer than that of branch b. Below the diodes' threshold branch a's node
then sits 5% higher, and the amplifier drives the core up at any current above zero. The start
device only breaks the all-off state and stops at an eighth of the branch current. R1 and R2 were
re-set with the difference in place. A 15 kohm resistor in series with the 5 pF compensation
capacitor adds a zero near 2 MHz. The overshoot after en is now at most 2.0% (ff_hot_low) and the
current settles within 3.6 us of en at every corner and crossing run (note bias: tuning reference
current).
