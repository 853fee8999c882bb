# bias: settling after en

## What failed

The control logic raises en_bias with the supplies already up and starts the band search a fixed
wait later. `benches/bias_enable_tb.sp` steps en in that way, with every output loaded as the loop
loads it (the contract unit and the converter's two ungated tails on vb_cml, the sink pins held at
vdd - 0.5 V, ib_tune into the oscillator's own tap string with the oscillator off). It reports the
time from the en edge until each current stays within 2% of its final value, and until every tap
stays within 2 mV of its final level. Before the change (schematic, deck at commit bc99ab1, block
as at 08b80e7) ib_tune took 1.8 to 3.4 us:

| corner | unit tail (ns) | sinks (ns) | ib_tune (ns) | taps (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | 639 | 177 | 2328 | 3245 | 5.1 |
| ss_hot | 834 | 228 | 2330 | 3460 | 4.8 |
| ff_cold | 512 | 136 | 1753 | 2564 | 5.0 |
| ss_cold | 936 | 298 | 3426 | 4477 | 5.1 |

ss_cold is the crossing corner of that name, run by hand through `model/spice.py`'s corner header.

## Cause

The tuning reference's amplifier output (tune_error) starts from vss and has to reach the drive's
gate voltage, about 1.2 V, before any core current flows. The 3 uA start device charged the 5 pF
compensation capacitor, which took 1.1 to 1.3 us. The branch devices then sat off from vcc down to
their threshold while the drive alone pulled tune_gate through that range, and the loop, crossing
over at 0.56 MHz at ss_hot, took the last 1 us.

On vb_cml the amplifier's 20 uA tail slewed its 5 pF compensation capacitor from vss to about
1.9 V in 0.5 us, and the loop then crossed over at only 1.2 MHz at ss_hot.

The loop's speed could not simply be raised. The tune_gate pole near 2 MHz also filters the noise
of the drive and the amplifier at 10 MHz, and the variants that moved it up (a two-unit diode,
with or without a sink from nbias) raised the output noise at 10 MHz from 1.12 to between 1.24 and
1.68 pA/√Hz at tt (hand runs of `benches/bias_tune_noise.sp`, schematic). A sink gate filtered from
nbias slowed the beta multiplier's own settling to 0.45 us.

## Fix

- A 240 kohm bleed from tune_gate (cut with en low) carries half of the diode's current, so the
  drive is half as wide and carries 5.1 uA, and the compensation capacitor falls to 2 pF with a
  30 kohm zero resistor for about the same loop gain. The bleed also keeps the core out of its
  all-off state, so the old start device was removed.
- A kick pulls tune_gate down from vcc at en until the core carries an eighth of its current.
- A follower precharges tune_error until a half-width replica of the drive carries 1.9 uA from
  the core, 0.7 to 0.8 of the drive's own current. The follower is off in operation.
- vb_cml's compensation capacitor is 2 pF.

The cut devices of the bleed and the kick are 2 um long. At 0.5 um they leaked 30 nA from vcc
with en low at ss_hot.

## Results

`benches/bias_enable_tb.sp` on the schematic at commit e7db7d2. Times are from the en edge, and
`bias_settle_ns` is the largest over every tail and ib_tune.

| corner | unit tail (ns) | sinks (ns) | ib_tune (ns) | bias_settle_ns | taps_settle_ns | ib_tune overshoot (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 214 | 135 | 458 | 458 | 1472 | 0.26 | 4.8 |
| ss_hot | 300 | 150 | 779 | 779 | 1942 | 0.00 | 4.9 |
| ff_cold | 158 | 114 | 292 | 292 | 1155 | 1.14 | 4.9 |
| ss_cold | 326 | 168 | 655 | 655 | 1787 | 0.00 | 4.8 |

The taps lag ib_tune by about 1.1 us, which is the string's own settling into its 1 pF taps,
from about 0.3 V (the level they keep from the supply ramp) to 2 mV of their final level. The
sinks (ib_cp, ib_pre, ib_win) overshoot right after en by 68% at tt, 10% at ss_hot, 166% at
ff_cold and 128% at ss_cold for about 50 ns, as they did before (58%, 3%, 137% and 104%). That
comes from the beta multiplier's kick and was not changed.

The loops, opened at the drive's gate and at the vb_cml follower's base in AC runs (hand runs,
schematic, commit e7db7d2):

| loop | corner | crossover (MHz) | phase margin (degrees) | gain margin (dB) |
|---|---|---|---|---|
| tuning reference | tt | 0.89 | 74 | 25.2 |
| tuning reference | ss_hot | 0.61 | 78 | 27.4 |
| tuning reference | ff_cold | 1.22 | 70 | 23.6 |
| vb_cml | tt | 3.88 | 68 | 20.1 |
| vb_cml | ss_hot | 2.84 | 72 | 22.8 |
| vb_cml | ff_cold | 5.22 | 67 | 19.1 |

Before the change the vb_cml loop crossed over at 1.61, 1.18 and 2.17 MHz with 81, 84 and 80
degrees and at least 27 dB (same hand runs on the block at 08b80e7). The tuning reference's
figures are in the note bias: tuning reference current.

## Not met

- From a supply ramp with en high, ib_tune overshoots by 3.7% at ff_cold and 2.8% at ff_hot_low
  (0.4% and 1.8% before), and after en by 2.15% at ff_hot_low (2.02% before).
  `benches/bias_tune_tb.sp`, schematic, commit e7db7d2.
- A 20 mV step on vcc moves ib_tune by 0.4 to 1.6 nA at tt, ss_hot, ff_cold and ss_cold (at most
  0.06 nA before), by 1.4 nA at ff_hot_low (-0.8 nA before) and by 25 nA at ss_hot_bcs_rc (-5.3 nA
  before), because the bleed's current follows tune_gate and so vcc, and the loop corrects it only
  to its dc gain.

## Runs that stopped

- `benches/bias_tune_tb.sp` at rails_split_a and ss_hot_bcs_rc stopped at 12.05 us with
  "timestep too small" at the contract unit's tail (xunittail) on the commit before the long cut
  devices (c21a2ce). At that point en had only begun to rise and no node of the block had moved.
  The tail was off with its base and emitter at 0 and its collector at 1.6 V, beyond BVceo (note
  bias: replica tail beyond BVceo). With the cut devices at 2 um (commit e7db7d2) both runs
  complete. The cause was not isolated further.
- A discarded variant with a 16 um follower stopped at ss_hot at 2.118 us with "timestep too
  small" at the oscillator's xcore_n, whose emitter node floats with the oscillator's tail off,
  while vb_cml rose through 0.55 V.
