# Pump dump node and switch drive

## What failed

In the settling run of the whole loop at tt (schematic), the pump's dump node wandered 0.1 to 0.3 V away from out and the loop settled with a static phase offset of +110 ps (fb late), about 44 fC a cycle. benches/cp_lock_tb.sp reproduces it without the loop. With equal, aligned 150 ps up and dn pulses from sg13g2_buf_1 cells, the first cut of cp_dual lost 39 to 47 fC a cycle from the filter at tt, 33 to 38 fC at ss_hot and 28 to 38 fC at ff_cold (schematic), with the dump node 42 to 158 mV above out over the last 100 ns.

## Cause

The dump node is not the main cause. When the same bench holds the dump node at out with an ideal source, tt (schematic) still loses 48 fC a cycle. The charge comes from the switch drive. A minimum cell can't swing the 48u up switch and steer gates within a 150 ps pulse (upb only falls to 0.58 V at tt), while the 8u down switch gates follow, so the down switch conducts for about 45 ps longer. The dump node's offset follows from the same imbalance. With ideal 30 ps edges on the switch gates, the first cut gives +1.3 fC a cycle at tt with out at 0.6 V.

## Fix

Two changes are made to cp_dual.

- Each of up, upb, dn and dnb now drives its switch gate through two inverters inside the block. They are sized at a fanout of about 5 to the switch they drive. The dn and dnb output PMOS are trimmed to 0.85u, so the dn and upb edges meet at tt.
- A3, a third servo amplifier, holds the dump node at out's voltage. It has complementary input pairs with 1 uA tails like A1 and A2, 1 to 1 summing mirrors, and a 16 uA PMOS output stage against an NMOS sink from bias_n, with a 1 pF Miller capacitor and a 3 kohm nulling resistor. It needs to carry only the static difference of the two sources, and the 0.5 pF dump cap takes the steering edges.

A3 draws 23 uA (idle supply 0.823 mA against 0.800 mA at tt in benches/cp_dc_tb.sp). The local drivers move the switch gate charge from the detector's supply into the pump's, about 50 uA at tt, so the pump takes 0.906 mA at tt during lock (0.830 mA before) in benches/cp_lock_tb.sp. In the DC sweep with only one switch toward out, A3 must carry the full Icp of the other source into the dump node, so the supply then reads about 1.2 mA at tt.

## Results

All figures are from the schematic.

| corner | out start (V) | before (fC/cycle) | after (fC/cycle) | dump - out after, last 100 ns (mV) |
|---|---|---|---|---|
| tt | 0.3 | -39.0 | -2.6 | 3.4 |
| tt | 0.6 | -46.6 | -0.5 | 3.4 |
| tt | 0.9 | -44.9 | +5.8 | 2.8 |
| ss_hot | 0.3 | -33.0 | -24.0 | 37.0 |
| ss_hot | 0.6 | -37.7 | -24.4 | 14.7 |
| ss_hot | 0.9 | -38.4 | -15.6 | 33.6 |
| ff_cold | 0.3 | -32.9 | +1.0 | 2.2 |
| ff_cold | 0.6 | -38.2 | +4.5 | 2.3 |
| ff_cold | 0.9 | -27.7 | +11.2 | 1.8 |

Icp and matching are unchanged. benches/cp_dc_tb.sp gives the same figures before and after over out = 0.3 to 0.9 V.

| corner | Iup (uA) | Idn at 0.3 V (uA) | worst mismatch (%) | equal pulses before (fC) | equal pulses after (fC) |
|---|---|---|---|---|---|
| tt | 380.1 to 401.1 | 402.4 | 0.56 | -0.18 | +1.97 |
| ss_hot | 320.7 to 342.3 | 343.6 | 1.07 | -0.12 | -9.44 |
| ff_cold | 447.3 to 470.7 | 472.1 | 0.35 | -0.36 | +2.78 |

The last two columns are that bench's equal-pulse charge at out 0.6 V, with ideal 15 ps edges. They show that the trim of the dn drivers depends on the input edge as well as on the corner.

The first table comes from benches/cp_lock_tb.sp (300 ns, charge integrated over the last 32 cycles). A3 holds the dump node within 2 to 5 mV of out in DC at every corner. benches/cp_stability_tb.sp gives A3 at least 69 degrees of phase margin at ss process and 1.14 V, at 105 and -40 C, over out = 0.3 to 0.9 V.

## Open problem

Only tt at mid-range meets the 1.2 fC a cycle that the pump's 3 ps share of the static phase error allows. What remains is edge timing. The PMOS up switch and the NMOS down switch turn on at thresholds that move with out in opposite directions, and the trim of the dn drivers does not hold at ss_hot. You will need faster switch edges, or drivers whose up and down paths track each other (for example the same device types in both), before this row can pass at every corner.
