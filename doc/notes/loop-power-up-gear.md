# Loop power-up: output buffer tail at turn-on

## What failed

After div_front lost its wire-load estimates and its couplers were turned round for the layout,
the loop harness's power-up ramp failed at tt. At 1.14 us, 0.14 us after the supplies reached
their level, ngspice reported `temperature limiting function received NaN` and then `Timestep too
small` at the output buffer's tail (xpll.xout.xqt). The same ramp had run at every corner before
the change, and the failure at ss_hot in the previous work was at the same device.

## Cause

The ramp brings vb_cml up at about 4 V/us once the supplies are at their level. When the buffer's
gated tail base (xout.vbt) passed 0.87 V, its five-unit tail began to conduct and the emitter node
rose from 0.3 uV to 79 mV within 8 ns (waveform of the failing ramp, schematic). Trapezoidal
integration rings on such a stiff turn-on, the Newton iterate of the tail's junction overshot, and
the self-heating node took the overflow as NaN. The circuit itself settles: the same ramp at steps
of 1 ns instead of 2 ns ran through.

## Fix

The power-up runs (the ramp and its continuation) integrate by gear, which damps the turn-on. At
tt the gear ramp at 2 ns steps ran in 44.7 CPU s, against 84.5 s for trap at 1 ns, and its final
state agreed with the 1 ns trap ramp to 0.3 mV on every node (the pump's servos, still settling at
3 us, differ most). The ten-cycle, fit and settling runs keep trap, because they need the tank's
phase.

Gear also allows longer steps. With the ramp at 4 ns and its continuation at 25 ns instead of 2
and 10 ns, the power-up took 56, 56 and 44 CPU s at tt, ss_hot and ff_cold instead of 89, 88 and
75 s, and its final state agreed with the shorter steps within 0.15 mV on every node but two
internal nodes of the detector's flip-flops at ff_cold, which only leakage holds (5.9 mV).

The 4 ns ramp later failed at most band codes at tt and ss_hot, at the same tail's turn-on. The
power-up now follows that turn-on at 0.25 ns steps between points that the circuit sets (note
Loop power-up: gated tails and the step).
