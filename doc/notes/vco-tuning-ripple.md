# vco: second harmonic on the tuning node

## What failed

The ten-cycle run of the whole loop at ff_cold showed about 20 mV peak-to-peak at 20 GHz on
vtune. `benches/vco_tb.sp` at ff_cold (band 1, 0.6 V through the loop filter, schematic) gave
15.5 mV peak-to-peak at the vtune port. The loop filter's 0.6 pF C3 had to sink that current,
and any ripple or spur figure read from vtune took it for tuning ripple.

## Cause

The varactors' drains and sources sat on the vtune port. Their gates carry the tank swing, whose
common-mode part at twice the oscillation frequency pushes charge into the channel node, so the
port saw the tank's second harmonic through the varactors.

## Fix

The varactor channels now sit on their own node (`tune_var`), fed from vtune through 400 ohm of
rppd (`xtune_r`) and held by a 100 fF cap_cmim (`xtune_c`). The second harmonic now stays on
`tune_var`, and the port ripple falls tenfold. The pole of the 400 ohm with the port's
low-frequency capacitance lies near 440 MHz, so it adds under 1 degree of phase at the
loop's 4 MHz bandwidth.

| figure (ff_cold, band 1, 0.6 V) | before | after |
|---|---|---|
| ripple at the vtune port, mV pp | 15.5 | 1.54 |
| ripple on the varactor channels, mV pp | 15.5 | 28.6 |
| port capacitance 3 ns after a 20 mV step, fF | 458 | 542 |
| port capacitance 29 ns after the step, fF | 822 | 918 |

The figures come from `benches/vco_tb.sp` at ff_cold on the schematic, with the real div_front
and out_buffer on the tank. The port capacitance is the charge taken by the port, integrated over
whole tank cycles, over the 20 mV step. It falls at higher frequencies because every varactor
gate is held by a 20 kohm bias resistor, so above a few MHz the gate follows vtune through its
coupling capacitor. The 3 ns figure stands for about 50 MHz and the 29 ns figure for 1 to 5 MHz.

Note that `xtune_c` adds about 100 fF to what the loop filter sees. To keep the third pole where
it was, take the same 0.1 pF out of C3.

At the other corners, with vtune through the loop filter where 10.0 GHz locks, the port ripple
is 0.67 mV pp at tt (band 6, 0.75 V) and 0.73 mV pp at ss_hot (band 11, 0.55 V). The port
capacitance there is 440 fF after 3 ns and 583 fF after 29 ns at tt, and 531 and 819 fF at
ss_hot (`benches/vco_tb.sp`, schematic, before the 3 fF wire estimate on `tune_var` was added).
