# Pump servo loop stability

## What failed

With A1 and A2 built as two-stage amplifiers at about 3.5 MHz unity gain, benches/cp_stability_tb.sp at ss_hot (schematic) found both loops crossing at 150 to 230 MHz with negative phase margin, and a 20 mV step on out left the up and down gates swinging by 70 mV.

## Cause

The replica node adds its own gain of about 50 (34 dB for A2, 31 dB for A1) and a pole near 8 MHz for A2, so each loop crossed far above the amplifier's second pole.

## Fix

The mirrors that sum the complementary pairs into the amplifier's high-impedance node now run at 1/16 of the pair currents, with 1 uA tails and a 5 pF Miller capacitor with a 3 kohm nulling resistor. The second stage runs at 24 uA to keep the gate pole above the loop. The same bench at ss process and 1.14 V (schematic) now gives at least 70 degrees for A1 and 62 degrees for A2, from 105 to -40 C and over out = 0.3 to 0.9 V.

## Measuring the loops

A return ratio read back from the replica node's tracking of out, T = H/(1-H), is wrong here. The amplifier's common-mode response is comparable with the 1/50 gate change the loop needs, and it turned the low-frequency reading negative. The bench therefore takes the plant from a test current into the gate and the amplifier from a test current into the replica node, both through hierarchical node names, and multiplies the two. For A1 the down gate is held by a 1 F capacitor, because it is the only path from A2 into the A1 loop.
