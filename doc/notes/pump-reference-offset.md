# Pump reference servo offset

## What failed

The first reference servo A0 was a single-stage PMOS-input amplifier. At tt (schematic, operating point of the pump with benches/cp_dc_tb.sp), it held the reference resistor at 0.322 V instead of 0.300 V, which sets Icp 7% high.

## Cause

The amplifier's output sits near 0.66 V while its mirror diode sits near 0.34 V. The 0.3 V difference in drain voltage unbalances the load mirror, and the loop gain through the 3 kohm resistor is only about 100.

## Fix

A0 is now a two-stage amplifier with an NMOS second stage, a 1.5 pF Miller capacitor and a 3 kohm nulling resistor. The same operating point now gives 0.3007 V at tt (schematic), and benches/cp_stability_tb.sp at ss process and 1.14 V gives at least 61 degrees of phase margin for this loop.
