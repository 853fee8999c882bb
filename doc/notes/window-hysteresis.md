# Window comparator hysteresis

## What failed

Each comparator in vtune_window gets its hysteresis from a cross-coupled pair
beside the diode loads of its input pair. With the cross devices 1.1 times the
loads, the trip points of the NMOS-input comparators split by only 0.2 to
0.3 mV and those of the PMOS-input comparators by 1.2 to 1.5 mV
(benches/window_tb.sp, tt, schematic). At 1.4 times the split jumped to 12 to
29 mV.

## Cause

The latch only forms once the cross devices outweigh the loads by more than
their drain-level difference, so the hysteresis is a steep function of the
ratio close to 1. The NMOS loads of the PMOS-input comparators reach that point
sooner than the PMOS loads.

## Fix

The ratio is 1.3 for the PMOS loads (vt_hi, zone_hi) and 1.15 for the NMOS
loads (zone_lo, vt_lo). This gives 4.2 to 8.0 mV over tt, ss_hot and ff_cold
(benches/window_tb.sp, schematic). Note that the hysteresis will move with load
mismatch because of this steep dependence. A mismatch run has not been made.
