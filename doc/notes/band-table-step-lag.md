# Band table: the tank read slow at 2 ps steps

## What failed

Once the fit run stepped at 3 ps and took out the trapezoidal rule's phase lag, the loop bench's
lock points sat about 45 mV below the band table's (0.431 against 0.475 V at tt, schematic with
the extracted div_front). The band table's own points step at 2 ps with no such correction.

## Cause

At a fixed step h the trapezoidal rule runs an LC tank at (2/h) atan(w h / 2) instead of w, which
is 0.13% slow at 10 GHz with 2 ps steps and 0.3% with 3 ps. One band table point (band 11 at
0.3 V, ff_cold) read 10.8183, 10.8069 and 10.7875 GHz at 1, 2 and 3 ps steps, a spread of 2850
ppm. With the lag taken out the three read 10.8225, 10.8236 and 10.8248 GHz, within 240 ppm.

## Fix

`band_table.parse` takes the lag out of every point at the deck's 2 ps step, through the same
`measure.tank_frequency` that the fit run uses at 3 ps. The model bench's tuning voltages and the
logic plant's band table (`model/band_table_tt.json`, regenerated) now give the tank's frequency,
not the simulator's.
