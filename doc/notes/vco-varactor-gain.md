# vco: varactor gain across the tuning window

## What failed

The first varactor arrangement (three equal groups biased at 0.63, 0.82 and
1.02 V) gave an oscillator gain that peaked near 0.45 V and fell to almost
zero above 0.85 V. From 0.3 to 0.9 V the gain varied 2.3 to 1 in band 8
(benches/vco_tb.sp at tt, schematic), against the 1.5 to 1 allowed.

A second attempt that raised the top group to 1.21 V with 60 fF coupling put
1.58 V between the varactor gate and the substrate at ff_cold in band 15 with
vtune at 1.26 V (benches/vco_tb.sp at ff_cold, schematic).

## Cause

The sg13_lv_nmos varactor turns on near 0.45 V gate-to-channel, and the body
effect raises that as vtune rises, so a group only tunes where its peak gate
voltage reaches vtune plus about 0.45 V. The gate peak is the bias plus the
coupled tank swing, and it is bounded by the 1.5 V thin-oxide rule at the
corner with the highest vcc and the largest swing. This caps the top of the
useful range near 0.87 V at tt. The gate peak also grows as vtune rises,
because a depleted varactor takes a larger share of the coupled swing.

## Fix

The groups now have different roles:

| group | gate bias at tt | coupling | varactor | tunes mainly |
|---|---|---|---|---|
| lo | 0.78 V | 147 fF | w 9 um, l 0.25 um | 0.3 to 0.5 V |
| mid | 0.99 V | 137 fF | w 5.6 um, l 0.25 um | 0.4 to 0.7 V |
| hi | 1.20 V | 53 fF | w 98.5 um, l 0.25 um | 0.6 to 0.9 V |

The hi group is large and weakly coupled, so its gate swings little and its
bias can sit high. The tail was also cut from 3.5 to 3 mA to lower the swing.
In band 6 at tt the gain is 315, 301, 252 and 255 MHz/V over the four 0.15 V
steps from 0.3 to 0.9 V (benches/vco_tb.sp at tt, schematic), a ratio of
1.25. The largest varactor gate-to-substrate voltage is 1.43 V, at ff_cold in
band 15 with vtune at 1.26 V, and the largest gate-to-channel voltage is
1.33 V there with vtune at 0 V (benches/vco_tb.sp at ff_cold, schematic).

Note that the gain still falls toward the top of the window. Keep the hi
group's gate peak in view if you raise its bias or coupling.
