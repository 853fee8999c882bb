# Pump steering timing and static phase error

## What failed

benches/cp_lock_tb.sp, with equal and aligned 150 ps up and dn pulses from sg13g2_buf_1 cells into the real filter, gave a net charge of -24.0, -24.4 and -15.6 fC a cycle at ss_hot, -2.6, -0.5 and +5.8 fC at tt and +1.0, +4.5 and +11.2 fC at ff_cold, with out at 0.3, 0.6 and 0.9 V (schematic). The pump's share of the static phase error allows 1.2 fC. The sign changed between corners, so a trim of the dn drivers (0.85u PMOS, chosen at tt) could not pass.

## Cause

Each source is steered by a pair of switches whose gates swing in opposite directions. The up pair is PMOS and the down pair NMOS, and each was driven by its own two inverters, sized for its own load. With symmetric edges both switches of a pair are off around the crossing, because the source node can't follow the gates there. The charge of that gap lands on whichever switch turns on next, and the source drops out of saturation while it waits. The PMOS pair therefore switches at the rising edges of its gates and the NMOS pair at the falling edges of its gates, at thresholds that move with out, through drivers of different strength. Those four edges track each other at no corner but the one they were trimmed at.

## Fix

Each pair now switches make-before-break. The last stage of every chain is skewed, so that the gate that turns its switch on moves first (a strong pull-down into the 48u PMOS gates, a strong pull-up into the 8u NMOS gates) and the other follows slowly. While both switches conduct, the current splits between out and the dump node, which A3 holds at out's level. An up interval then starts with a falling edge at upb and ends with a falling edge at up, and each passes through a chain of the same devices. The same holds for a down interval, at dnb and dn, because dn_drive is taken from dnb and dnb_drive from dn through three inverters each. Chain delays cancel within each interval, and the detector's up and dn sides are alike, so the two intervals match at every corner without trim. All four inputs present the same load to the detector.

A first version gated each slow edge with a cross-coupled NOR (PMOS pair) or NAND (NMOS pair). Its series pull-ups were too slow for a 150 ps pulse: the steer gate was still rising when the pulse ended, and the up interval came out 25 ps short of the down interval at tt (-10 fC a cycle with sg13g2_buf_1 pulses and the dump node held at out).

Weak cross-coupled inverters (0.5u/0.25u) between up_a and upb_a, and between dn_a and dnb_a, pull the crossing of each true and complement pair to mid-level, so the detector's own skew between up and upb is the same at both ends of a pulse.

benches/cp_lock_tb.sp now drives the pump through the real detector, from aligned reference and feedback edges, and the detector runs from its own supply source so that idd_ua is the pump's alone.

## Results

All figures are from the schematic, benches/cp_lock_tb.sp (300 ns into the real filter, net charge over the last 32 cycles).

| corner | out start (V) | before (fC/cycle) | after (fC/cycle) |
|---|---|---|---|
| tt | 0.3 | -2.6 | +4.6 |
| tt | 0.6 | -0.5 | +1.7 |
| tt | 0.9 | +5.8 | +3.2 |
| ss_hot | 0.3 | -24.0 | +3.6 |
| ss_hot | 0.6 | -24.4 | +1.4 |
| ss_hot | 0.9 | -15.6 | +3.2 |
| ff_cold | 0.3 | +1.0 | +5.8 |
| ff_cold | 0.6 | +4.5 | +2.2 |
| ff_cold | 0.9 | +11.2 | +22.5 |

The "before" column was driven by sg13g2_buf_1 pulses and the "after" column by the detector, so the two differ in their drive as well as in the pump. Each run took 600 to 710 CPU seconds on a shared machine.

## Open problem

The spread between tt and ss_hot is gone, but every case still shows +1.4 to +5.8 fC a cycle, against 1.2 fC. At ff_cold with out starting at 0.9 V, out ran up to 1.02 V during the run and the dump node sat 67 mV above it over the window, so A3 lost its hold there. That case gave +22.5 fC and needs A3 to be checked above 0.9 V at the cold corner. The same pump with out and the dump node held by sources gave -0.2, -1.2 and -3.1 fC at tt (48 ns, 10 cycles), so the remaining charge depends on the conditions at out and at the dump node, which the filter and A3 set in the lock bench. A3 holds the dump node 0.6 to 3.6 mV above out over the window, and its systematic offset is one candidate. The detector's reset pulse (160 ps at tt, 221 ps at ss_hot) was not shortened. This row is not met.

## Third attempt: up and down switching apart in time

### What failed

The pump bench (`model/pump_bench.py`, schematic, hand runs) put the zero-charge offset at -9.77, -3.90 and -7.32 ps at tt with out at 0.3, 0.6 and 0.9 V, at -8.95, -2.94 and -9.42 ps at ss_hot and at -11.36, -5.81 and -8.23 ps at ff_cold. A negative offset means the feedback edge has to lead for zero charge, so aligned edges left about +4 fC a cycle at the ends of the window. The bench holds vtune within a few millivolts of each level, so the +22.5 fC of the lock bench at ff_cold came from out running up to 1.02 V there, outside the window.

### Cause

The detector's up and dn intervals agree within 0.4 ps at the pump's inputs, but the pump switched them apart. The up chains have four inverters and end in the 48u PMOS gates, while the dn chains had three and end in the 8u NMOS gates. From the falling edge at upb to upb_drive took 152.8 ps at tt, from dnb to dn_drive 106.6 ps (213.9 and 150.5 ps at ss_hot, 111.8 and 77.5 ps at ff_cold). For 46 ps at each end of the pulse only one current flowed into out and into the dump node. out dipped and rose by 32 mV peak-to-peak, and the dump node moved from 25 mV below out to 71 mV above it in every cycle, so the make-before-break steps split the currents at different voltages at the two ends of each pulse.

With ideal pulses of equal width into out held by a source (15 ps edges, tt), the pump gave +1.55, +0.14 and +1.97 fC a cycle at 0.3, 0.6 and 0.9 V. Delaying the dn and dnb inputs by 46 ps alone brought this to -0.06, -0.49 and -0.31 fC, so the lag was the main cause. What is left, under 1 fC, is the sum of A3's offset, the current mismatch over the reset pulse and the steering within each pair, which were not separated.

### Fix

Each dn chain has two more inverters (3u/1.5u, balanced so that both edges keep their timing) between its middle stage and its last stage. The down chains now take 141 ps against the up chains' 135 ps with ideal input edges at tt. The delays scale alike over the corners, because both chains are inverters of the same kind. The ideal-pulse charge became -0.22, -0.35 and -0.86 fC. Skewed sizes in the new stages moved the dn chain's two ends apart by 12 ps and were not kept, and so were larger last stages.

The pump bench then gave, before the mismatch changes in the note Pump mismatch:

| corner | 0.3 V (ps) | 0.6 V (ps) | 0.9 V (ps) |
|---|---|---|---|
| tt | -1.65 | -0.53 | -0.21 |
| ss_hot | +0.46 | +1.41 | +0.65 |
| ff_cold | -2.79 | -1.81 | -1.48 |

With the mismatch changes as well, the figures are in the note Pump bench, section Results.
