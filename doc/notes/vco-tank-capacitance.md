# vco: tank capacitance and band plan

## What failed

The first cut of the oscillator ran at 14.1 GHz in band 8 with a 0.8 nH coil,
swung 2.5 V peak-to-peak differentially and put 2.1 V across the core
collector-emitter junctions (benches/vco_tb.sp at tt, schematic). Band 0 sat at
11.9 GHz, so the bank moved the frequency about twice as far per step as the
plan allows, and the varactors did the same.

## Cause

The tank capacitance that the core, the loads and the bank leave behind was
about 0.32 pF per side, less than half of the hand estimate. Against so little
fixed capacitance a 20 fF bank unit is a 1.9% step instead of 0.9%, and the
high coil reactance gave a swing the npn13G2 breakdown can't take.

## Fix

A 272 fF differential cap_cmim (xfixed) is placed across the tank and the coil
was cut to 0.55 nH differential (0.276 nH per half, 1.55 ohm per half for Q 11
at 10 GHz). The bank unit stays near 20 fF. With the core bases biased at 2.0
V and the tail at 3 mA, the largest collector-emitter voltage is 1.50 V over
all 16 bands at tt and 1.55 V at ss_hot (benches/vco_tb.sp at tt and ss_hot,
schematic).

If you retune the band plan, change the fixed capacitor and the coil together:
the fixed capacitor sets the step and band width as a share of the tank, and
the coil then sets the absolute frequency.
