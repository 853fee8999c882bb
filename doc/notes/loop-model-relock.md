# Model bench: relock at ss_hot

## How relock is modelled

On wake the band code is kept, and vtune is preset to the level of the zone recorded at standby
entry. The ladder scales the zone thresholds (0.5 and 0.7 V) and the levels (0.4, 0.6 and 0.8 V)
with vdd. The model bench takes the lock point at each edge of each zone, inside the 0.3 to
0.9 V window, so the preset error is the distance from the level to that edge. The oscillator's
frequency error at the preset is integrated from the band table's Kvco.

The preset lasts 80 reference cycles, which covers the preset buffer's 207 ns settling from the
far level, and the dividers and the detector are released within two more cycles. The detector
starts cleared, because its reset was held while the pump was open, so the first compare is the
first feedback edge against its reference edge. The bench takes that error as 0.5 ns and
0.15 ns, early and late. The pump's servos stay biased in standby and the pump is opened by the
detector's reset. The pump's wake bench (see the note "Pump wake from standby", with vref_cp from
the ladder, a bias sink built like the bias block's and out held at 0.6 V) settles both currents
within 2% in its first 10 ns window at tt and ss_hot, and the model adds those 10 ns. That bench
was not run here. Relock ends when the detector error stays within 10 ps and the frequency
averaged over each reference cycle within 100 ppm.

## What failed

| corner | relock (us) | worst case | largest tuning swing in the model (V) |
|---|---|---|---|
| tt | 1.10 | 10.0 GHz, preset 0.6 V, lock 0.7 V, fb 0.5 ns early | 0.22 |
| ff_cold | 1.08 | 10.0 GHz, preset 0.63 V, lock 0.735 V, fb 0.5 ns early | 0.25 |
| ss_hot | 3.43 | 10.0 GHz, preset 0.76 V, lock 0.9 V, fb 0.5 ns early | 0.49 |

These are the model bench's hand runs with the band tables of the same corners (schematic block
figures, model). The specification allows 1.5 us.

## Cause

At ss_hot the ladder puts the upper zone's level at 0.76 V, so a lock point at 0.9 V is 0.14 V
away. The oscillator's gain at 0.9 V there is only 73 MHz/V in band 13, which gives a loop of
1.2 MHz and 40 degrees at that lock point. The same gain collapse fails the bandwidth and
phase-margin rows at ss_hot.

## Fix

None in the model. The oscillator's gain near 0.9 V at ss_hot must rise, or the band plan must
keep the ss_hot lock points away from the top of the window. Note also that the model is linear:
a tuning swing of 0.49 V from a preset of 0.76 V takes the pump past its 0.9 V compliance, where
the real loop would be slower still.
