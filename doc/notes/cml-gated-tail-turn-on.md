# cml: gated tails snap on at power-up

## What failed

The first power-up run (`benches/powerup_tb.sp` at tt, schematic, 10 ns maximum step) stopped at
1.13 us, just after the supplies reached their level. ngspice reported NaN from the temperature
limiting function and a time step too small at the output buffer's tail (`xout.xqt`).

## Cause

`div_front`, `cml_div2` and `out_buffer` pass vb_cml to their tail bases (`vbt`) through an hv
PMOS whose gate sits at vss while enabled. That switch conducts only once vb_cml is a PMOS
threshold above its gate. Until then `vbt` floats near 0.13 V, and when vb_cml passes about
0.75 V the tail base jumps to vb_cml within about 30 ns. The Nx=5 output tail goes from off to
2.5 mA inside one 10 ns step, and the Newton iterate of that step runs its self-heating node
away.

## Fix

The power-up run uses a 2 ns maximum step, which resolves the turn-on. It then completes at tt,
ss_hot and ff_cold in 53 to 58 CPU s, and all 20 tails and sinks settle within 2% by 3 us
(powerup run, schematic).

The late, abrupt turn-on itself is still in the blocks. An hv NMOS pass driven from the shifted
vcc-level enable, as the oscillator's tail uses, would follow vb_cml from zero. It is listed for
the next pass of the three blocks.
