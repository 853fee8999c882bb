# Pump charge sharing at the switch nodes

## What failed

The first cut of cp_dual put the up and down switches between the sources and out, and turned the sources off between pulses. With equal 150 ps up and dn pulses, benches/cp_dc_tb.sp at tt (schematic) measured a net charge of 16 fC a cycle into out held at 0.6 V, which is about 40 ps of Icp. Moving the switches to the supply side of the sources cut this to 5.7 fC, but each switch edge then kicked the up and down gates by up to 0.13 V through the sources' gate capacitance, and the current took more than 1 ns to recover.

## Cause

A source that is off lets its drain node run to the rail. When the switch closes, that node's charge is shared with out, and on the supply side the same swing couples into the servo-held gate.

## Fix

Both sources now run all the time and are steered between out and a dump node by up/upb and dn/dnb. The dump node carries a 0.5 pF cap_cmim and needs no buffer, because the up and down currents are matched at vtune and the node settles there by itself. The source drains and the gates stay still while the pump switches. The same bench at tt (schematic) now gives -0.18 fC a cycle for equal pulses. The cost is 400 uA that flows at all times, so you will see 0.80 mA on vdd at tt.
