# cml: reset level set by the switch

## What failed

In reset, each divider pulls its outn down through an rppd and an hv NMOS switch so that outp rests high. The first cut used 4.2 kohm and a 5 um switch, and the output rested only 166 mV high at tt (`reset_f1_v` in `benches/cml_chain_tb.sp`, schematic), about half the intended 300 mV.

## Cause

The switch's gate sees only vdd, so its on-resistance (about 4 kohm at that size) was as large as the resistor and set the pull current.

## Fix

The resistor is now 1.6 kohm and the switch 10 um in four fingers. The rest level is 338 mV at tt, 202 mV at ss_hot and 525 mV at ff_cold (`benches/cml_chain_tb.sp`, schematic). Every stage still starts from the same state at every corner, but the level follows the switch's corner. Driving the switch from a shifted vcc-level gate would make the level track the loads, and is left for the next pass.
