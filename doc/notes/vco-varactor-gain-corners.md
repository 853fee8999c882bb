# vco: varactor gain at ss_hot

## What failed

At ss_hot the oscillator gain falls at the top of the window. In the band that locks 10.0 GHz
(band 11) the chord gain over the four 0.15 V steps from 0.3 to 0.9 V is 343, 270, 322 and
150 MHz/V, a ratio of 2.3 against the 1.5 allowed. Band 14 (10.3125 GHz) gives 363, 294, 358 and
169 MHz/V. At tt the ratio is 1.33 (band 6) and at ff_cold 1.50 (band 1). These come from the
band tables on the schematic (`python3 -m model.band_table` at each corner). A finer sweep at
0.1 V steps shows bumps between the groups at every corner (1.74 at tt in band 6, 3.5 at ss_hot
in band 11).

## Cause

The three varactor groups take their gate bias from a ladder on vcc, so their taps move with the
supply: the top tap is 1.200 V at tt, 1.136 V at ss_hot and 1.272 V at ff_cold. The window
itself is fixed in volts. At ss_hot the top group's gate then no longer reaches vtune plus its
threshold near 0.9 V, and nothing else tunes there. The top tap can't be raised to cover this,
because at ff_cold its gate would pass the 1.5 V thin-oxide limit once vtune rises toward vdd.

Two trial ladders were run at 0.1 V steps in one band per corner. Raising the top tap by 40 mV
lifted the top step at ss_hot from 98 to 154 MHz/V but opened a gap between the middle and top
groups (195 MHz/V at tt, 166 MHz/V at ff_cold). Raising the middle tap by 30 mV as well left
the ratios at 2.2 (ss_hot), 1.84 (ff_cold) and 1.60 (tt). Neither was kept.

## Still open

The taps now come from a string fed by the bias block's reference current, with a replica of one
varactor finger in it, and a fourth varactor group holds the top of the window. The worst ratio
in a target band is 1.12 at tt, 1.17 at ss_hot and 1.13 at ff_cold (note vco: varactor taps from
a reference current, which gives the runs). What stays open is the bias block's side: the taps
are only as steady as ib_tune is a fixed voltage over an rppd.
