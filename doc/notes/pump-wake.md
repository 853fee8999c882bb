# Pump wake from standby

## What failed

With en_cp low the pump parked a1_x, a2_x, up_gate and down_gate at the rails. When en_cp rose, each servo had to recharge its 5 pF Miller capacitor through the 1/16 summing mirrors, about 125 nA, and down_gate slewed at about 25 mV/us. A1 waited on it, because the up replica's sink takes down_gate. Both currents took 20 to 39 us to settle, against 1.5 us for the whole relock.

## Cause

The servos need a low transconductance, because the replica node adds a gain of about 50 to each loop. At that transconductance the slew current is far too small to recharge a Miller capacitor whose voltage was moved by the park state. A servo that has to move its gate on wake can't settle in a fraction of a microsecond.

## Fix

The pump is no longer powered down in standby. en_cp stays high and the standby controller holds the detector's reset (pfd_rst), which keeps up and dn low, so both sources run into the dump node and the servos keep their operating point. On wake the controller releases pfd_rst on the reference edge, and the first detector pulse finds both currents at their final value.

en_cp remains a full power-down for cold start. A2's park state now sits closer to the operating point (a2_x and down_gate both at vss). a0_first stays parked at vss, because a park at vdd feeds A0's input pair backwards into its mirror and drew 58 uA in power-down. After en_cp rises, a timed force state brings both currents within 2% in 0.23 to 0.34 us (note Pump cold wake), well inside the band search. en_cp is still never used for standby, whose release settles within its first 10 ns window.

| pin | standby entry | in standby | wake |
|---|---|---|---|
| pfd_rst | asserted | held high | released on a reference edge, after the preset and the divider release |
| en_cp | stays high | high | stays high |

## Results

All figures are from the schematic, benches/cp_wake_tb.sp at commit 6b4dbac, with vref_cp from a ladder for each pump, ibias from a sink built like the bias block's own, out held at 0.6 V and the dump node held at out's level.

| corner | run | settled within 2% after the step | Iup error at 0.3 us | Idn error at 0.3 us |
|---|---|---|---|---|
| tt | standby release | 10 ns | -0.02% | +0.03% |
| ss_hot | standby release | 10 ns | -0.01% | +0.02% |
| ff_cold | standby release | 10 ns | -0.03% | +0.03% |
| tt | en_cp rising | 230 ns | -1.47% | +0.40% |
| ss_hot | en_cp rising | 340 ns | -1.52% | +2.69% |
| ff_cold | en_cp rising | 330 ns | +2.61% | +1.59% |

The 10 ns is the first averaging window, which holds the steering edge itself. The currents are read as 10 ns averages in both runs, because trap integration leaves an alternating error of a few percent from sample to sample in the held source. The deck runs the standby release for 0.5 us and the cold start for 1 us, and took 17.2, 15.3 and 16.7 CPU seconds at tt, ss_hot and ff_cold. The cold start took 20 to 39 us before the park states were changed, and 6.4 to 7.1 us before the force state.
