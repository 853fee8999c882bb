# Pump wake from standby

## What failed

With en_cp low the pump parked a1_x, a2_x, up_gate and down_gate at the rails. When en_cp rose, each servo had to recharge its 5 pF Miller capacitor through the 1/16 summing mirrors, about 125 nA, and down_gate slewed at about 25 mV/us. A1 waited on it, because the up replica's sink takes down_gate. Both currents took 20 to 39 us to settle, against 1.5 us for the whole relock.

## Cause

The servos need a low transconductance, because the replica node adds a gain of about 50 to each loop. At that transconductance the slew current is far too small to recharge a Miller capacitor whose voltage was moved by the park state. A servo that has to move its gate on wake can't settle in a fraction of a microsecond.

## Fix

The pump is no longer powered down in standby. en_cp stays high and the standby controller holds the detector's reset (pfd_rst), which keeps up and dn low, so both sources run into the dump node and the servos keep their operating point. On wake the controller releases pfd_rst on the reference edge, and the first detector pulse finds both currents at their final value.

en_cp remains a full power-down for cold start. A2's park state now sits closer to the operating point (a2_x and down_gate both at vss), which shortens its wake, but it still takes microseconds. a0_first stays parked at vss, because a park at vdd feeds A0's input pair backwards into its mirror and drew 58 uA in power-down. en_cp must therefore rise early in the cold-start sequence, before the band search, and never be used for standby.

| pin | standby entry | in standby | wake |
|---|---|---|---|
| pfd_rst | asserted | held high | released on a reference edge, after the preset and the divider release |
| en_cp | stays high | high | stays high |

## Results

All figures are from the schematic, benches/cp_wake_tb.sp, with vref_cp from the ladder, ibias from a sink built like the bias block's own, out held at 0.6 V and the dump node held at out's level.

| corner | run | settled within 2% after the step | Iup error at 0.3 us | Idn error at 0.3 us |
|---|---|---|---|---|
| tt | standby release | 10 ns | -0.02% | +0.03% |
| ss_hot | standby release | 10 ns | -0.01% | +0.02% |
| tt | en_cp rising | 8.9 us | -95% | -92% |
| ss_hot | en_cp rising | 9.8 us | -94% | -89% |

The 10 ns is the first averaging window, which holds the steering edge itself. The currents are read as 10 ns averages (100 ns in the cold start), because trap integration leaves an alternating error of a few percent from sample to sample in the held source. The deck took 272 CPU seconds at tt and 326 at ss_hot, most of it in the 40 us cold start. The cold start was 20 to 39 us before the park states were changed.
