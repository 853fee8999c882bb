# vco: tuning range of the extracted core

## What failed

The first extraction of the drawn core (commit af92bd9) put the tank below its schematic, and
band 15 at 0.9 V no longer reached 10.3125 GHz at ss_hot. The tank bench
(`signoff sim signoff/vco.toml tank`, Magic's extraction) gave these band ends.

| corner | schematic, band 0 at 0.3 V / band 15 at 0.9 V | extracted, same points | range margin, extracted |
|---|---|---|---|
| tt | 9.344 / 11.080 GHz | 9.147 / 10.548 GHz | 2.29% |
| ss_hot | 8.934 / 10.625 GHz | 8.767 / 10.158 GHz | -1.50% |
| ff_cold | 9.809 / 11.590 GHz | 9.601 / 11.022 GHz | 3.99% |

The tt extraction comes from the layout of commit 49b355d, whose wiring on
outp and outn differs from af92bd9's by 2 fF.

## Cause

The extraction added about 46 fF a side with the bank switched in (band 0) and 77 fF with it
switched out (band 15). So the range shrank as well as moving down, and a smaller fixed
capacitor alone could not win it back.

To find where the range went, groups of capacitors were deleted from the tt extraction and the
tank bench was run again.

| capacitors left out | band 0 at 0.3 V | band 15 at 0.9 V |
|---|---|---|
| bank_p to bank_n across each switch (1.0, 2.1, 4.1 and 8.4 fF) | -0.00% | +1.06% |
| every capacitor on a bank node | +0.13% | +1.68% |
| every capacitor on a varactor gate node | +0.45% | +0.84% |
| every capacitor on outp or outn | +1.57% | +2.01% |

Most of the loss is the capacitance between the interleaved source and drain strips of the
bank switches. With a switch open, that capacitance sits in series with its bank capacitor, so
the bank no longer switches out as much capacitance as it did in the schematic.

With the bank left at its schematic size, the best fixed capacitor gave a margin of only 1.68%
at ss_hot and ff_cold. This figure comes from two fixed-capacitor sizes a corner, fitted as
1/f² against the capacitor's area.

## Fix

The bank capacitors grow by 6% in area (unit 23.8 fF), and the fixed capacitor shrinks from
261 fF to 231 fF differential (side 13.14 to 12.37 um). Both changes are in ip/vco.sp and in the
side constants of `layout/vco.py`, and the layout stays DRC clean and LVS matched.

The tank bench on the new extraction (commit a668a3d) gives the following, and the row needs at
least 1.5%.

| corner | band 0 at 0.3 V | band 15 at 0.9 V | range margin |
|---|---|---|---|
| tt | 9.338 GHz | 10.960 GHz | 6.27% |
| ss_hot | 8.940 GHz | 10.538 GHz | 2.18% |
| ff_cold | 9.784 GHz | 11.428 GHz | 2.16% |

Interleaving the switch strips differently would have won back range without a larger bank.
That was not tried. The strip capacitance grows with the switch width, and the width sets the
bank's on-resistance.
