# tauwake datasheet

tauwake is a 10 GHz integer-N charge-pump PLL for IHP SG13G2. It clocks a half-rate serializer at
20 to 20.625 Gb/s, making 10.0 GHz from a 312.5 MHz reference and 10.3125 GHz from
322.265625 MHz with a fixed divide ratio of 32. Its dual-compensated charge pump holds the up and
down currents equal to a resistor-defined reference across the tuning window, and a standby state
keeps the band code and relocks in about a microsecond. Every figure names the run that made it
and comes from the schematic unless it says otherwise. div_front, the first divider stage, is
drawn, and every run that contains it simulates its extracted netlist.

## Performance summary

| quantity | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| tuning voltage at 10.0 GHz | 0.433 V (band 7) | 0.559 V (band 11) | 0.574 V (band 1) | model bench, band table |
| tuning voltage at 10.3125 GHz | 0.531 V (band 10) | 0.552 V (band 14) | 0.513 V (band 5) | model bench, band table |
| least band overlap | 44.7% | 36.0% | 50.7% | model bench, band table |
| bandwidth over outputs and window | 3.52 to 5.13 MHz | 1.10 to 6.06 MHz (misses 3 to 6 MHz) | 4.21 to 5.65 MHz | model bench, model |
| phase margin, worst | 61.6 deg | 50.4 deg | 61.0 deg | model bench, model |
| random jitter, 10 kHz to 100 MHz (estimate) | 0.35 ps rms | 0.42 ps rms | 0.27 ps rms | model bench, model |
| deterministic jitter, 20 mV pp on vdd | 0.28 ps pp | 1.20 ps pp | 0.30 ps pp | model bench, model |
| relock from standby | 1.01 us | 2.94 us (misses 1.5 us) | 0.92 us | model bench, model |
| cold lock (stretch, 4 us) | 4.89 us | 4.84 us | 4.64 us | model bench, model |
| output swing into 2 x 150 fF | 544 mV | 486 mV | 570 mV | model bench, transistors |
| power, both rails | 33.8 mW | 26.9 mW | 41.2 mW | loop bench, ten-cycle run |
| first divider, highest input frequency | 39.3 GHz | 27.3 GHz | 53.9 GHz | front bench, extracted div_front |

The loop and model bench figures come from one hand run of each bench a corner
(`python3 -m model.loop_bench --corner ...` and `python3 -m model.model_bench --corner ...`),
with div_front simulated from its extracted layout and each other block from its schematic, as
measured in the same run. The band table and the fit run correct each tank frequency for the
trapezoidal rule's phase lag at their step, and their lock points agree within 4 mV.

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
| en_cp | in | 1.2 V CMOS | pump power-down for cold start; stays high through standby |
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
bank. The varactor channels sit on their own node behind 400 ohm and 100 fF, so the tank's second
harmonic stays off the loop filter (1.54 mV pp at the tuning port at ff_cold, against 15.5 mV
without it, `benches/vco_tb.sp`). The band table is measured with div_front and out_buffer on the
tank (`benches/band_table.sp`). At tt the 16 bands run from 9.38 GHz (band 0 at 0.3 V) to
10.98 GHz (band 15 at 0.9 V), each band 1.5 to 2.0% wide, about 0.9% apart.

![Tuning curves at tt](plots/tuning_curves.png)

The plot is drawn by `make plots` from `model/band_table_tt.json`, which `make band-table`
generates from the band table at tt. Kvco over 0.3 to 0.9 V stays within 1.33 times at tt and
1.50 at ff_cold, but spans 2.2 to 2.3 times at ss_hot, where the top varactor group's gate bias,
taken from vcc, no longer reaches the top of the window. The collector-emitter peak is 1.42 V at
tt and 1.46 V at ss_hot.

### Divider

`div_front` is a CML input buffer and the first divide-by-2, followed by three `cml_div2`
stages, `cml2cmos` and the TSPC stage `tspc_div2`. div_front is the one drawn block. Every loop
and model run simulates its extracted netlist (capacitance only), and the other blocks from
their schematics.

The front bench (`benches/front_tb.sp`) drives div_front at the tank's smallest swing, 0.744 V pp
differential (band 0 at 0.3 V at ss_hot, the oscillator bench on the schematic), through 114 ohm
a side, half the tank's parallel resistance there, and loads it with a cml_div2. It bisects for
the highest input frequency that still gives exactly one output transition per input cycle.

| quantity | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| highest input frequency, extracted | 39.3 GHz | 27.3 GHz | 53.9 GHz | `signoff run signoff/div_front.toml` |
| highest input frequency, bare schematic | 49.9 GHz | 34.4 GHz | 63.8 GHz | `signoff sim signoff/div_front.toml front --schematic` |
| extracted against bare schematic | 0.79 | 0.79 | 0.85 | |

The limit is 11.9 GHz at every corner. The bench's search stops at 64 GHz, so the ff_cold
schematic figure is a lower bound and its ratio an upper one. The block measures 55.4 x 64.6 um (3581 um2) and its
wiring adds 149 fF in all, from the extraction. The fast nets carry 3.2 fF (ckp, ckn), 5.0 to
5.2 fF (mqp, mqn), 6.8 to 7.4 fF (outp, outn) and 4.3 fF (bp, bn). outn carries 0.7 fF more than
outp, because the reset resistor hangs on outn alone.

![div_front layout](plots/div_front_layout.png)

The plot is drawn from the GDS by `layout/plot_div_front.py`. The inputs and their couplers sit on
the lower edge, the outputs on the upper edge, and the tails on the vertical line of symmetry.

### Detector and pump

The NAND detector has a reset input for wake-up and complementary outputs. `cp_dual` sets Icp as
vref_cp across its own rppd resistor with a servo amplifier (A0), and two further servo amplifiers
(A1 and A2, complementary input pairs) hold the up and down currents equal to it as vtune moves.
Both sources run all the time and are steered between the output and a dump node, which A3 holds
at the output's voltage. Each servo's output stage is referenced to the rail of the device it
drives, so the currents do not follow vdd. The steering switches make before they break, from
matched inverter chains.

| quantity | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| Icp | 386 uA | 341 uA | 452 uA | `benches/pump_current.sp` in the loop bench |
| worst current mismatch over 0.3 to 0.9 V | 0.36% | 0.73% | 0.30% | `benches/cp_dc_tb.sp` |
| net current per volt of vdd at 10 MHz, worst of 0.3, 0.6, 0.9 V | 0.067 mA/V | 0.115 mA/V | 0.124 mA/V | `benches/cp_supply_tb.sp` |
| net charge a cycle in lock, out at 0.3 / 0.6 / 0.9 V | +4.6 / +1.7 / +3.2 fC | +3.6 / +1.4 / +3.2 fC | +5.8 / +2.2 / +22.5 fC | `benches/cp_lock_tb.sp` |
| both currents within 2% after the standby release | 10 ns | 10 ns | not run | `benches/cp_wake_tb.sp` |
| pump gain near zero offset, 10.0 GHz lock point | 332 uA | 372 uA | 419 uA | `benches/pump_charge.sp` in the loop bench |

The net charge in lock is not yet within the 1.2 fC a cycle that the static phase error budget
allows. The pump draws 0.95 mA from vdd in lock at tt.

### Loop filter

| element | value |
|---|---|
| R0 | 5.0 kohm rppd, the width of the pump's reference resistor |
| C0 | 50.4 pF cap_cmim |
| C1 | 1.1 pF |
| R3 | 4.0 kohm |
| C3 | 0.3 pF, beside the oscillator's tuning port (0.61 to 0.87 pF measured at the lock points) |

### Control logic

`tauwake_ctrl` runs from the buffered reference divided by four (78.125 MHz at 312.5 MHz). It
holds the sequencer, the binary band search (each bit counts the feedback over 256 reference
cycles, then the end code is compared with its neighbour), lock and loss-of-lock detection, the
window monitor, the standby controller and the registers. The feedback is counted in its own
domain in Gray code, and the comparator outputs pass two-flop synchronisers. Yosys maps it to
1265 generic cells, 228 of them flip-flops.

In standby the logic records vtune's zone, parks the oscillator and dividers, keeps the band and
holds the detector's reset while the pump stays biased (en_cp stays high). On wake it presets
vtune to the zone's level, releases the dividers on a reference edge and releases the detector's
reset midway between reference edges once the feedback runs. If lock is not reached within 640
ctrl_clk cycles after a wake or a band step, it reruns the band search, and it raises cal_fail
only if that search fails.

| port | direction | function |
|---|---|---|
| ref_clk | in | buffered reference (pll_analog `ref`) |
| fb | in | divided feedback |
| rst_n | in | asynchronous reset, active low |
| vt_lo, vt_hi, zone_lo, zone_hi | in | window and zone comparators, asynchronous |
| ctrl_clk | out | ref/4, clocks the register port |
| reg_addr[3:0], reg_wdata[7:0], reg_write | in | register port, sampled on the rising edge of ctrl_clk |
| reg_rdata[7:0] | out | registered read data, one ctrl_clk after the address |
| band[3:0] | out | band code, reset 1000 |
| en_bias, en_vco, en_div, en_cp, en_out | out | enables, reset 0 |
| run | out | divider release, changes on a rising ref edge |
| pfd_rst | out | detector reset, changes on a falling ref edge, reset 1 |
| preset, lvl0, lvl1 | out | preset connect and level (00 is 0.4 V, 01 is 0.6 V, 10 is 0.8 V) |
| lock, cal_fail, at_end | out | status |

| address | register | bits | reset | meaning |
|---|---|---|---|---|
| 0x0 | CONTROL | [0] enable, [1] standby, [2] recal, [3] override, [4] out_en, [5] monitor_en | 0x31 | recal clears itself |
| 0x1 | OVERRIDE | [3:0] | 0x08 | band used while override is set |
| 0x2 | STATUS (read only) | [0] lock, [1] cal_fail, [2] at_end, [3] parked, [4] searching, [6:5] zone | 0x20 | zone 0 is below 0.5 V, 1 is 0.5 to 0.7 V, 2 is above 0.7 V |
| 0x3 | BAND (read only) | [3:0] | 0x08 | current band |
| 0x4, 0x5 | COUNT_LOW, COUNT_HIGH (read only) | [7:0], [1:0] | 0 | feedback count of the last 256-cycle window |
| 0x6 | STEPS (read only) | [7:0] | 0 | band steps, saturating |
| 0x7 | SEARCHES (read only) | [7:0] | 0 | band searches started, saturating |
| 0x8 | LOSSES (read only) | [7:0] | 0 | losses of lock, saturating |
| 0x9 | STATE (read only) | [3:0] | 0 | sequencer state |

After reset the host must wait at least three ctrl_clk cycles before the first register write.

## Closed loop on transistors

The loop bench (`make`, `model/loop_bench.py`) fits a behavioural oscillator and divider to the
whole loop at the corner, settles the transistor detector, pump, filter and bias from a 100 ps
step against the model, and runs ten reference cycles with every block on transistors. The
figures below come from hand runs of the bench at each corner, with the extracted div_front.

| quantity | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| band holding 10.0 GHz, lock point | 7, 0.435 V | 11, 0.563 V | 1, 0.575 V | band table and fit run |
| Kvco at the lock point | 321 MHz/V | 281 MHz/V | 300 MHz/V | fit run |
| divider delay, tank to fb | 419 ps | 573 ps | 269 ps | fit run |
| Icp | 395 uA | 341 uA | 452 uA | pump current run |
| model bandwidth, phase margin | 4.45 MHz, 61.5 deg | 4.32 MHz, 62.1 deg | 4.53 MHz, 61.1 deg | loop model |
| settling, last 32 cycles | 0.20 ps pp, -2.0 ppm | 0.048 ps pp, -0.49 ppm | 0.036 ps pp, -0.36 ppm | settling run, fitted oscillator |
| static phase offset in the settling run | -7.9 ps | 5.6 ps | -4.6 ps | settling run |
| model against the settling run | 21.5% of the step | 21.1% | 19.7% | settling run and model |
| oscillator cycles per feedback cycle | 32 in each of ten | 32 in each of ten | 32 in each of ten | ten-cycle run |
| first offset, correction against the model | 38.6 ps, 0.83 | 30.8 ps, 0.85 | 36.5 ps, 0.87 | ten-cycle run and model |
| vtune ripple at the reference rate, at twice the tank frequency | 1.27 mV, 0.71 mV | 0.80 mV, 0.36 mV | 1.84 mV, 1.01 mV | ten-cycle run |
| power, both rails | 33.8 mW | 26.9 mW | 41.2 mW | ten-cycle run |

The fit and ten-cycle runs step at 3 ps. The fit's tank frequency is corrected for the
trapezoidal rule's phase lag at that step. The ten-cycle run starts from the band table's tuning
voltage and runs its tank 0.3% slow, so its first cycles also correct that frequency error, which
the model is given with the first offset. Both runs start the dividers from rest, and the reference waits
for the third feedback edge, at 6.4 to 7.0 ns, because the cml2cmos coupling settles over about
10 ns (note Loop: where the ten-cycle run places its reference). The settling run is not
converged in its time step (note Loop time step of the settling run), which limits what the
model comparison shows.

![Settling run against the model, and the ten-cycle run](plots/lock_transient.png)

The lock plot is from the tt hand run above.

## Phase noise

![Output phase noise by source, tt](plots/phase_noise.png)

The phase noise is an estimate: the oscillator's impulse sensitivity comes from 20 small charge
kicks in one transient, the device noise from .noise at the cycle's bias points, and the other
sources from .noise at their operating points, each shaped by the loop model
(`model/jitter.py`, drawn by `model/plot_noise.py` from a tt run).
