# Preset buffer static error

## What failed

The first vtune_preset cut mirrored each input pair five times into a plain
PMOS and NMOS output pair. With the loop closed at unity gain, the output sat
9.5 mV below vp_hi at 0.8 V and 8.8 mV above the level at 0.3 V, so the 5 mV
settling band could not be met at either end. This came from a DC sweep of the
selected tap and from benches/preset_tb.sp at tt, both on the schematic.

## Cause

The mirrors ran in weak inversion, where the copied current follows the drain
level strongly. The NMOS output device copied its diode 15% high with 0.44 V
more across it, and the NMOS copy that folds the PMOS pair's feedback half into
the PMOS diode was 14% high at low levels. Longer devices alone (2 um) did not
cure it.

## Fix

The ten-times output mirrors now have low-voltage cascodes on both the diode
and the output side, biased from two long diodes (vcn, vcp) fed from the gated
tail bias. The NMOS fold copy is a long narrow device (2/4 um) in moderate
inversion. The closed-loop error is now -1 to -3 mV over 0.4 to 0.8 V at tt
(DC sweep, schematic) and within 3.7 mV at every corner (benches/preset_tb.sp,
tt, ss_hot and ff_cold, schematic). If you change the output ratio, keep the
cascodes, because the output level still moves 0.4 V across the range.
