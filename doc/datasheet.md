# tauwake datasheet

tauwake is a 10 GHz integer-N charge-pump PLL for IHP SG13G2. It clocks a half-rate serializer at
20 to 20.625 Gb/s, making 10.0 GHz from a 312.5 MHz reference and 10.3125 GHz from
322.265625 MHz with a fixed divide ratio of 32. This sheet describes the first-cut transistor loop.
Every figure names the run that made it and comes from the schematic unless it says otherwise.
Nothing has been drawn or extracted yet.

## Operating conditions

| quantity | value |
|---|---|
| vcc (oscillator, CML divider, output buffer, bias core) | 2.5 V ± 5% |
| vdd (reference buffer, detector, pump, TSPC stage, comparators, logic) | 1.2 V ± 5% |
| temperature | -40 to 105 C |
| reference | differential, each side 0.45 to 0.75 V, from 50 ohm with 100 ps edges |
| output load | 150 fF on each of clk_p and clk_n |

The corners that CI runs are tt (27 C, 1.2/2.5 V), ss_hot (ss, resistors, capacitors and HBTs at
their worst case, 105 C, 1.14/2.375 V) and ff_cold (ff, best case, -40 C, 1.26/2.625 V).

## Ports of pll_analog

| port | direction | level | function |
|---|---|---|---|
| ref_p, ref_n | in | differential, 0.6 V common mode | reference clock |
| clk_p, clk_n | out | CML from vcc, about 590 mV differential peak-to-peak | serializer clock |
| band0 to band3 | in | 1.2 V CMOS | band code, 0 is the lowest frequency |
| en_bias | in | 1.2 V CMOS | bias reference enable |
| en_vco, en_div, en_out | in | 1.2 V CMOS | oscillator, divider and output buffer enables |
| run | in | 1.2 V CMOS | divider release; low holds every divider stage in reset |
| en_cp | in | 1.2 V CMOS | pump enable; low leaves the pump output open |
| pfd_rst | in | 1.2 V CMOS | holds both detector flip-flops cleared |
| preset | in | 1.2 V CMOS | connects the preset buffer to C0 and the pump node |
| lvl0, lvl1 | in | 1.2 V CMOS | preset level: 00 is 0.4 V, 01 is 0.6 V, 10 is 0.8 V (at vdd 1.2 V) |
| vt_lo, vt_hi | out | 1.2 V CMOS | vtune below 0.33 V, above 0.85 V |
| zone_lo, zone_hi | out | 1.2 V CMOS | vtune below 0.5 V, above 0.7 V |
| ref, fb | out | 1.2 V CMOS | buffered reference and divided feedback, for the logic |
| vtune | analog | 0.3 to 0.9 V in lock | tuning voltage (probe) |
| vcc, vdd, vss | supply | | |

## Blocks

| block | rail | current at tt | measured by |
|---|---|---|---|
| bias | vcc | 308 uA | `benches/bias_tb.sp` |
| ladder | vdd | 100 uA | `benches/ladder_tb.sp` |
| vco | vcc | 3.0 mA | `benches/vco_tb.sp` |
| div_front | vcc | 2.01 mA | `benches/cml_chain_tb.sp` |
| cml_div2 (three) | vcc | 1.40 mA each | `benches/cml_chain_tb.sp` |
| cml2cmos | vcc, vdd | 263 uA, 35 uA | `benches/fbpath_tb.sp` |
| tspc_div2 | vdd | 9 uA | `benches/fbpath_tb.sp` |
| ref_buffer | vdd | 28 uA | `benches/fbpath_tb.sp` |
| pfd | vdd | 70 uA | `benches/pfd_tb.sp` |
| cp_dual | vdd | 0.82 mA idle, 0.91 mA in lock | `benches/cp_dc_tb.sp`, `benches/cp_lock_tb.sp` |
| vtune_preset | vdd | 161 uA on, 10 uA off | `benches/preset_tb.sp` |
| vtune_window | vdd | 45 uA | `benches/window_tb.sp` |
| out_buffer | vcc | 2.58 mA | `benches/out_buffer_tb.sp` |

### Oscillator

A cross-coupled npn13G2 pair on a 0.55 nH differential coil (a pi model with Q of 11 at 10 GHz)
is tuned by three groups of MOS varactors with staggered gate bias and a 4-bit binary-weighted MIM
bank. `benches/vco_tb.sp` at tt, with estimated divider and buffer loads, gives 16 bands from 9.38
to 10.97 GHz, steps of 0.8 to 1.0%, at least 47% overlap between neighbours (38% at ss_hot) and a
gain of 212 to 373 MHz/V. With the real divider and buffer on the tank (loop bench, tt) the
bands sit about 1.6% lower than in that bench.

### Divider

`div_front` is a CML input buffer and the first divide-by-2, followed by three `cml_div2`
stages, `cml2cmos` and the TSPC stage `tspc_div2`. `benches/cml_chain_tb.sp` shows the first stage
dividing up to 42 GHz at tt and 32 GHz at ss_hot, which leaves room for an extracted layout at
0.45 of the schematic's speed.

### Detector and pump

The NAND detector has a reset input for wake-up and complementary outputs. Its reset pulse is
160 ps at tt (`benches/pfd_tb.sp`). `cp_dual` sets Icp as vref_cp across its own rppd resistor
with a servo amplifier, and two further servo amplifiers (complementary input pairs) hold the up
and down currents equal to it as vtune moves. Both sources run all the time and are steered
between the output and a dump node, which a fourth amplifier holds at the output's voltage, and
the block drives its own switch gates. `benches/cp_dc_tb.sp` gives Icp of 401, 342 and 471 uA at
tt, ss_hot and ff_cold and a worst current mismatch of 1.07% (ss_hot, vtune 0.9 V).
`benches/cp_lock_tb.sp` gives a net charge of -0.5 fC a cycle at tt with the output at 0.6 V, but
-24 fC a cycle at ss_hot.

### Loop filter

| element | value |
|---|---|
| R0 | 5.2 kohm rppd |
| C0 | 36 pF cap_cmim |
| C1 | 1.1 pF |
| R3 | 4.0 kohm |
| C3 | 0.6 pF, plus the varactor load |

## Loop at tt

From the loop bench at tt (`make`), schematic. The model's parameters were measured in the same run.

| quantity | value | run |
|---|---|---|
| band holding 10.0 GHz | 8, at vtune 0.707 V | oscillator fit, whole loop loading |
| Kvco at the lock point | 291 MHz/V | oscillator fit |
| divider delay, tank to fb | 407 ps | oscillator fit |
| Icp (up, down) at the lock point | 390.2, 391.0 uA | pump current run |
| model bandwidth, phase margin | 4.38 MHz, 62.0 deg | loop model |
| settling from a +104 ps step, last 32 cycles | 0.0018 ps peak-to-peak, 0.018 ppm | settling run, fitted oscillator |
| static phase offset in the settling run | +5.3 ps (fb late) | settling run |
| model against the settling run | 22.0% of the step at worst | settling run and model |
| oscillator cycles per feedback cycle | 32 in each of ten cycles | ten-cycle run |
| vtune correction after ten cycles from a 32 ps offset | 19.7 mV, 1.20 times the model's 16.5 mV | ten-cycle run and model |
| power, both rails | 33.7 mW | ten-cycle run |

At ff_cold the same bench gives a correction 1.17 times the model's, 13.5% model error from a
100.1 ps step, +1.3 ps of static phase offset and 41.1 mW. The model's detector gain is Icp times
the offset, while `benches/pfd_tb.sp` shows 1.4 to 1.8 times that near zero offset, which is the
likely reason the model misses by 22% at tt.
