# tauwake: 10 GHz integer-N PLL for IHP SG13G2

tauwake is a charge-pump PLL that clocks a half-rate serializer at 20 to 20.625 Gb/s. From a
312.5 MHz reference it makes 10.0 GHz, and from 322.265625 MHz it makes 10.3125 GHz, with a fixed
divide ratio of 32. The analog part (`pll_analog`) is a transistor netlist, and the control logic
(`tauwake_ctrl`) is synthesisable SystemVerilog that runs from the reference divided by four. After
reset the logic starts the loop, finds the band and closes the loop by itself, and you can watch and
steer it through an 8-bit register port. div_front, the first divider stage, and vco, the
oscillator core, are drawn, and every run that contains them simulates their extracted netlists
(capacitance only). Every other block is simulated from its schematic.

Features:

- 10.0 and 10.3125 GHz outputs from 312.5 and 322.265625 MHz references, N = 32
- LC oscillator with an npn13G2 core, four groups of staggered MOS varactors and a 4-bit MIM bank
  (16 bands), set by a counter-based binary band search
- varactor biases from a temperature- and supply-stable reference current through a replica of
  the varactor, so the oscillator's gain holds within 1.3 times over the tuning window at every
  corner
- dual-compensated charge pump, whose servo amplifiers hold the up and down currents equal to a
  resistor-defined reference across the 0.3 to 0.9 V tuning window
- third-order passive loop filter on chip
- standby that parks the oscillator and dividers, keeps the band, presets the tuning voltage to
  its zone on wake and releases the dividers on a reference edge
- window monitor that steps the band as the temperature drifts, in lock and after a wake, with
  lock and loss-of-lock detection
- CML output into 2 x 150 fF
- 2.5 V and 1.2 V supplies

Every figure on this page names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. The loop, model, pump, power-up, logic, flow, tank and front
bench figures come from the CI run on a clean clone of commit 5df5589, with an empty HOME, which
runs each bench once at each corner, with div_front and vco extracted. The vco's extraction is
reduced for the loop, model, pump and power-up runs, as the Oscillator section describes; the tank
bench runs on Magic's extraction of the vco as it is. CI runs the pump bench's mismatch samples at
tt alone, and those at ss_hot and ff_cold come from a hand run of `signoff sim
signoff/tauwake.toml pump --corner ss_hot,ff_cold --samples 10` on the same code. The logic
bench's plant takes the band table from the extracted vco. Where a figure is the model's, its
parameters were measured in the same run.

## Performance summary

| quantity | ss_hot | tt | ff_cold | source |
|---|---|---|---|---|
| tuning voltage at 10.0 GHz | 0.643 V (band 11) | 0.561 V (band 7) | 0.495 V (band 2) | model bench, band table |
| tuning voltage at 10.3125 GHz | 0.608 V (band 14) | 0.662 V (band 10) | 0.685 V (band 5) | model bench, band table |
| least band overlap | 41.5% | 47.9% | 53.5% | model bench, band table |
| Kvco spread over the window in both output bands | 1.36 | 1.31 | 1.19 | model bench, band table |
| bandwidth over outputs and window | 3.85 to 5.34 MHz | 4.47 to 5.90 MHz | 4.50 to 5.53 MHz | model bench, model |
| phase margin, worst | 59.3 deg | 59.5 deg | 59.2 deg | model bench, model |
| random jitter, 10 kHz to 100 MHz (estimate) | 0.40 ps rms | 0.33 ps rms | 0.25 ps rms | model bench, model |
| deterministic jitter, 20 mV pp on vdd | 0.74 ps pp | 0.40 ps pp | 0.35 ps pp | model bench, model |
| reference spur | -70.8 dBc | -68.4 dBc | -66.8 dBc | pump bench, schematic |
| static phase error, untrimmed | +1.60 ps | -1.67 ps | -2.73 ps | pump bench, schematic |
| relock from standby, a drift 10 mV past a window edge (longer nearer the edge) | 2.06 us, unmet | 1.67 us, unmet | 1.34 us, pending | model bench, model |
| cold lock (stretch, 4 us) | 6.61 us | 6.41 us | 6.33 us | model bench, model |
| bias settled after en_bias (2%) | 0.78 us | 0.46 us | 0.29 us | model bench, schematic |
| pump settled after en_cp (2%) | 0.34 us | 0.23 us | 0.33 us | model bench, schematic |
| output swing into 2 x 150 fF | 501 mV | 556 mV | 578 mV | model bench, vco extracted |
| power, both rails | 27.1 mW | 34.1 mW | 41.5 mW | loop bench, ten-cycle run |
| first divider, highest input frequency | 27.3 GHz | 39.3 GHz | 53.9 GHz | front bench, extracted div_front |
| tuning range past both outputs | 2.19% | 6.28% | 2.15% | tank bench, extracted vco |
| pump current mismatch over 0.3 to 0.9 V | 0.72% | 0.36% | 0.25% | pump bench, schematic |

The band table and the fit run correct each tank frequency for the trapezoidal rule's phase lag at
their step, and their lock points agree within 4 mV.

## Ports

### pll_analog

| port | direction | level | function |
|---|---|---|---|
| ref_p, ref_n | in | differential, 0.6 V common mode | reference clock |
| clk_p, clk_n | out | CML from vcc, about 590 mV differential peak-to-peak | serializer clock |
| band0 to band3 | in | 1.2 V CMOS | band code, 0 is the lowest frequency |
| en_bias | in | 1.2 V CMOS | bias reference enable |
| en_vco, en_div, en_out | in | 1.2 V CMOS | oscillator, divider and output buffer enables |
| run | in | 1.2 V CMOS | divider release; low holds every divider stage in reset |
| en_cp | in | 1.2 V CMOS | pump power-down; rises with en_bias and stays high through standby |
| pfd_rst | in | 1.2 V CMOS | holds both detector flip-flops cleared |
| preset | in | 1.2 V CMOS | connects the preset buffer to C0 and the pump node |
| lvl0, lvl1 | in | 1.2 V CMOS | preset level: 00 is 0.4 V, 01 is 0.6 V, 10 is 0.8 V (at vdd 1.2 V) |
| vt_lo, vt_hi | out | 1.2 V CMOS | C0, the filter's integrating node, below 0.33 V, above 0.85 V |
| zone_lo, zone_hi | out | 1.2 V CMOS | C0 below 0.5 V, above 0.7 V |
| ref, fb | out | 1.2 V CMOS | buffered reference and divided feedback, for the logic |
| vtune | analog | 0.3 to 0.9 V in lock | tuning voltage (probe) |
| vcc, vdd, vss | supply | | |

### tauwake_ctrl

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

You connect the logic's analog controls to the pll_analog ports of the same names. The comparator
inputs pass two-flop synchronisers, so they can come straight from pll_analog.

## Registers

| address | name | bits | reset | access | description |
|---|---|---|---|---|---|
| 0x0 | CONTROL.enable | [0] | 1 | R/W | runs the start-up sequence; 0 turns every block off and clears cal_fail |
| 0x0 | CONTROL.standby | [1] | 0 | R/W | 1 enters standby from lock or lock wait, 0 wakes |
| 0x0 | CONTROL.recal | [2] | 0 | W, reads 0 | 1 restarts the oscillator start and band search, then clears itself; ignored while off, biasing or in standby |
| 0x0 | CONTROL.override | [3] | 0 | R/W | takes the band from OVERRIDE instead of the search, and stops the window monitor |
| 0x0 | CONTROL.out_en | [4] | 1 | R/W | enables the output buffer once the loop is closed |
| 0x0 | CONTROL.monitor_en | [5] | 1 | R/W | lets the window monitor step the band |
| 0x1 | OVERRIDE | [3:0] | 0x8 | R/W | band used while override is set |
| 0x2 | STATUS.lock | [0] | 0 | R | in lock (four successive 256-cycle windows within ±1 count) |
| 0x2 | STATUS.cal_fail | [1] | 0 | R | calibration failed: no band reaches the reference, or the feedback did not start |
| 0x2 | STATUS.at_end | [2] | 0 | R | the window monitor wants a step beyond band 0 or 15 |
| 0x2 | STATUS.parked | [3] | 0 | R | in standby, oscillator and dividers parked |
| 0x2 | STATUS.searching | [4] | 0 | R | oscillator start or band search under way |
| 0x2 | STATUS.zone | [6:5] | 1 | R | zone of C0 recorded on entering standby: 0 below 0.5 V, 1 from 0.5 to 0.7 V, 2 above 0.7 V |
| 0x3 | BAND | [3:0] | 0x8 | R | band in use |
| 0x4 | COUNT_LOW | [7:0] | 0x00 | R | feedback count of the last 256-cycle window, low byte |
| 0x5 | COUNT_HIGH | [1:0] | 0x0 | R | feedback count, high bits |
| 0x6 | STEPS | [7:0] | 0x00 | R | band steps, saturating |
| 0x7 | SEARCHES | [7:0] | 0x00 | R | band searches started, saturating |
| 0x8 | LOSSES | [7:0] | 0x00 | R | losses of lock, saturating |
| 0x9 | STATE | [3:0] | 0x0 | R | sequencer state |

CONTROL reads 0x31 after reset. Unused bits and addresses 0xA to 0xF read 0, and writes to
read-only addresses are ignored. The
sequencer states are 0 off, 1 bias, 2 start, 3 search, 4 preset, 5 release, 6 settle, 7 check,
8 lock wait, 9 locked, 10 open, 11 park and 12 fail. After reset you must wait at least three
ctrl_clk cycles before the first register write, because the logic's own reset is released on
the second ctrl_clk edge.

## Operating conditions

| quantity | value |
|---|---|
| vcc (oscillator, CML divider, output buffer, bias core) | 2.5 V ± 5% |
| vdd (reference buffer, detector, pump, TSPC stage, comparators, logic) | 1.2 V ± 5% |
| temperature | -40 to 105 C |
| reference | differential, each side 0.45 to 0.75 V, from 50 ohm with 100 ps edges |
| output load | 150 fF on each of clk_p and clk_n |

The corners that CI runs are ss_hot (ss, resistors, capacitors and HBTs at their worst case, 105 C,
1.14/2.375 V), tt (27 C, 1.2/2.5 V) and ff_cold (ff, best case, -40 C, 1.26/2.625 V).

## Results

Every row of the specification is listed below, with the project's own power-up row. The last two
lines are transistor runs that the specification asks for (the whole loop reaching and holding lock
from a phase error, and standby with relock) and that have no locked row. A blank cell is a corner
at which the row is not held. A row marked unmet is open, and "not run yet" marks a bench that is
still being built. The front bench row comes from `signoff run signoff/div_front.toml` on the
extracted div_front alone, and the tank row from the tank bench of `signoff/vco.toml` on Magic's
extraction of the vco.

| row | limit | ss_hot | tt | ff_cold | source | run |
|---|---|---|---|---|---|---|
| vtune_10g | 0.3 to 0.9 V | 0.643 V, band 11 | 0.561 V, band 7 | 0.495 V, band 2 | div_front and vco extracted | model bench, band table |
| vtune_10g3125 | 0.3 to 0.9 V | 0.608 V, band 14 | 0.662 V, band 10 | 0.685 V, band 5 | div_front and vco extracted | model bench, band table |
| band_overlap | at least 30% | 41.5% | 47.9% | 53.5% | div_front and vco extracted | model bench, band table |
| kvco_spread (the project's own row) | at most 1.5 | 1.36 | 1.31 | 1.19 | div_front and vco extracted | model bench, band table |
| random_jitter | at most 1.5 ps rms | 0.40 ps | 0.33 ps | 0.25 ps | model (estimate from impulse sensitivity and .noise) | model bench |
| random_jitter_stretch | at most 1.2 ps rms (stretch) | 0.40 ps | 0.33 ps | 0.25 ps | model (estimate from impulse sensitivity and .noise) | model bench |
| deterministic_jitter | at most 2 ps pp | 0.74 ps | 0.40 ps | 0.35 ps | model (supply sensitivities) | model bench |
| reference_spur | at most -42 dBc | -70.8 dBc | -68.4 dBc | -66.8 dBc | schematic, vco extracted | pump bench |
| static_phase_error | within ±10 ps | +1.60 ps | -1.67 ps | -2.73 ps | schematic | pump bench |
| static_phase_error_mismatch | within ±10 ps, 10 mismatch samples | +21.69 ps worst, 3 of 10 outside, unmet | -15.59 ps worst, 3 of 10 outside, unmet | -14.26 ps worst, 1 of 10 outside, unmet | schematic | pump bench, fixed-seed samples (ss_hot and ff_cold in the hand run) |
| pump_current_matching | at most 2% | 0.72% | 0.36% | 0.25% | schematic | pump bench |
| bandwidth | 3 to 6 MHz | 3.85 to 5.34 MHz | 4.47 to 5.90 MHz | 4.50 to 5.53 MHz | model | model bench |
| phase_margin | at least 50 deg | 59.3 deg | 59.5 deg | 59.2 deg | model | model bench |
| relock, a drift 10 mV past a window edge (longer nearer the edge) | at most 1.5 us | 2.06 us, unmet | 1.67 us, unmet | 1.34 us, pending | model | model bench |
| cold_lock | at most 4 us (stretch) | 6.61 us, unmet | 6.41 us, unmet | 6.33 us, unmet | model | model bench |
| bias_enable (the project's own row) | at most 1.19 us | 0.78 us | 0.46 us | 0.29 us | schematic | model bench, `benches/bias_enable_tb.sp` |
| pump_cold_wake (the project's own row) | at most 0.5 us | 0.34 us | 0.23 us | 0.33 us | schematic | model bench, `benches/cp_wake_tb.sp` |
| output_swing | at least 400 mV | 501 mV | 556 mV | 578 mV | div_front and vco extracted | model bench |
| power | at most 50 mW at tt | 27.1 mW | 34.1 mW | 41.5 mW | transistor loop run, div_front and vco extracted | loop bench, ten-cycle run |
| model_agreement | at most 20% | 9.8% | 9.9% | 19.3% | transistor loop run (fitted oscillator) against the model | loop bench, settling run |
| lock_typical_ratio | exactly 32 at tt | | 32 | | transistor loop run | loop bench, ten-cycle run |
| lock_typical_correction | 0.5 to 2 at tt | | 0.87 | | transistor loop run against the model | loop bench, ten-cycle run |
| lock_typical_settled | at most 2 ps at tt | | 0.22 ps | | transistor loop run (fitted oscillator) | loop bench, settling run |
| lock_typical_frequency | within ±100 ppm at tt | | -2.2 ppm | | transistor loop run (fitted oscillator) | loop bench, settling run |
| lock_ratio | exactly 32 | 32 | 32 | 32 | transistor loop run | loop bench, ten-cycle run |
| lock_correction | 0.5 to 2 | 0.69 | 0.87 | 0.88 | transistor loop run against the model | loop bench, ten-cycle run |
| lock_settled | at most 2 ps | 0.23 ps | 0.22 ps | 0.020 ps | transistor loop run (fitted oscillator) | loop bench, settling run |
| lock_frequency | within ±100 ppm | -2.4 ppm | -2.2 ppm | -0.21 ppm | transistor loop run (fitted oscillator) | loop bench, settling run |
| logic_bench | 0 failures | | 0 | | RTL in Icarus around the model | logic bench |
| logic_cases | at least 7 cases | | 14 | | RTL in Icarus around the model | logic bench |
| logic_reset | 0 unknown bits | | 0 | | RTL in Icarus | logic bench |
| flow_routing | 0 violations | | 0 | | OpenROAD flow, routed layout with its extracted parasitics | flow bench |
| flow_setup_slow | slack at least 0 ns | | 0.225 ns | | OpenROAD flow, routed layout with its extracted parasitics | flow bench |
| flow_hold_slow | slack at least 0 ns | | 0.348 ns | | OpenROAD flow, routed layout with its extracted parasitics | flow bench |
| flow_setup_fast | slack at least 0 ns | | 0.669 ns | | OpenROAD flow, routed layout with its extracted parasitics | flow bench |
| flow_hold_fast | slack at least 0 ns | | 0.116 ns | | OpenROAD flow, routed layout with its extracted parasitics | flow bench |
| front_max_input | at least 11.9 GHz | 27.3 GHz | 39.3 GHz | 53.9 GHz | extracted layout | front bench |
| tank_range_margin | at least 1.5% | 2.19% | 6.28% | 2.15% | extracted layout (Magic's netlist) | tank bench, `signoff/vco.toml` |
| powerup (the project's own row) | 20 tails settled in each run | 20 and 20 | 20 and 20 | 20 and 20 | schematic, div_front and vco extracted, both outputs' bands | power-up bench |
| standby and wake on transistors | no locked row | | high zone, band 6 at 0.889 V: preset within 2.8 mV, tank drift -0.45 ppm/ns, release at 0.567 of the period, error +158.1 to +335.9 ps over 16 relock cycles, within 28.6 ps of the model, band kept, no window flag | | transistor loop run, logic's recorded sequence (commit 185f951, before the vco was drawn) | `make standby`, 2246 CPU s |
| lock from a phase error, every block on transistors | no locked row | | -84.4 ps and -0.30% at the start, peak +150.4 ps, +2.5 ps after 200 cycles (not settled), 32 in every cycle | | transistor loop run (before the pump bench's changes and the tap string) | `make lock-full`, 8224 CPU s |

Power is held at tt alone, and the ss_hot and ff_cold figures are printed for reference. Random
jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. The relock and cold lock figures come from the model. The relock adds the pump's measured wake
from standby, and the cold lock the sequencer's bias wait, the oscillator's start, the band search
and the preset before the loop's own settling. The relock is the worst of 64 wakes at each corner:
both outputs, four first-edge errors, lock points at each standby zone's edges inside the window
monitor's window, and lock points 10 mV past each window edge, which a drift while parked leaves
there. The model follows the window monitor through each wake, and where C0 holds a window flag it
steps the band and settles in the next band. The bias's settling and the pump's wake from
power-down are measured in the same model bench run (rows bias_enable and pump_cold_wake), and the
cold lock would wait for the pump if it came after the loop closes.

The open rows have these causes:

- Three of ten mismatch samples miss the static phase error at tt and at ss_hot, and one of ten at
  ff_cold, mostly from the detector's own timing spread (note Pump mismatch).
- A wake after a drift that leaves the lock point past a window edge fails the relock row. With
  the lock point 10 mV past the edge it relocks in 1.67 us at tt and 2.06 us at ss_hot. In the
  hand runs on commit 2d5fa7d, which gave 1.66 and 2.05 us, that was 0.25 us of preset and
  release, 0.67 and 0.81 us until C0 brought the window flag and the monitor stepped the band, and
  0.73 and 0.98 us of settling from the step's 1% frequency jump (note Window monitor: a wake after
  a drift past a window edge). At ff_cold the same wake relocks in 1.34 us. A lock
  point nearer the edge takes longer, because C0 nears the comparator more slowly, so the flag,
  the step and the settling in the next band all come later; the model bench does not run such a
  wake, so the 1.34 us at ff_cold holds for the 10 mV case alone. Wakes whose lock point stayed
  inside the window relock within the row: 1.17 us at tt, 1.38 us at ss_hot and 0.95 us at
  ff_cold at worst, counting those that step the band (the model's relock run on the block
  figures measured on commit 34f8018).
- The cold lock is a stretch row and gates nothing.

## Plots

![Tuning curves at tt](plots/tuning_curves.png)

The tuning curves of all 16 bands at tt, with the extracted div_front and out_buffer on the tank.
`make plots` draws them from `model/band_table_tt.json`, which `make band-table` generates from the
band table at tt (vco extracted, reduced as under Oscillator, on commit 8ae46f5).

![Settling run against the model, and the ten-cycle run](plots/lock_transient.png)

The settling run against the model, and vtune over the ten-cycle run, from the tt run of the
loop bench in the CI run on commit 5df5589, with div_front and vco extracted (drawn by
`sim/plots.py`).

![Output phase noise by source, tt](plots/phase_noise.png)

The output phase noise by source at tt, an estimate. The oscillator's impulse sensitivity comes
from 12 small charge kicks in one transient, its device noise from .noise at the cycle's bias
points, and the other sources from .noise at their operating points, each shaped by the loop model
(`sim/noise_runs.py` and `model/noise.py`, drawn by `sim/plot_noise.py` from a hand run of
`python3 -m sim.noise_runs --corner tt --band 7 --vtune 0.5609 --kvco 298.1e6 --delay 419e-12` on
commit 5df5589, at the model bench's lock point for 10.0 GHz, with div_front and vco extracted).
That run gives 0.32 ps rms of random jitter at 10.0 GHz; the model bench's 0.33 ps at tt is the
worse of its two outputs.

![div_front layout](plots/div_front_layout.png)

The drawn div_front, plotted from its GDS by `layout/plot.py div_front`.

![vco layout](plots/vco_layout.png)

The drawn oscillator core, plotted from its GDS by `layout/plot.py vco`: the coil's pads for outp
and outn and the vcc pad on the top edge, the tank columns and core above the tail, and the bias
block under its filter and tap caps below.

![Pump current matching, cp_dual against a plain pump](plots/pump_matching.png)

The current mismatch of cp_dual and of a plain pump over the output voltage at ss_hot, tt and
ff_cold, from the schematic DC sweep described in the next section.

## Dual-compensated charge pump

The dual-compensated charge pump (`cp_dual`) is the technique that sets tauwake apart. The
serializer's switching shares the 1.2 V rail with the pump, the detector and the divider back end,
so the pump's currents must not follow the supply or the tuning voltage. cp_dual sets Icp as the
ladder's vref_cp across its own rppd resistor with a servo amplifier (A0), which holds Icp·R0 to
vdd and resistor matching. Two further servo amplifiers (A1 and A2) with complementary input pairs
hold a replica node of each source at the output's voltage, so the up and down currents stay equal
to the reference as vtune moves. Both sources run all the time and are steered between the output
and a dump node, which A3 holds at the output's voltage. Each servo's output stage is referenced to
the rail of the device it drives.

To show what the compensation does, `benches/cp_plain.sp` holds a plain single-ended pump for
comparison. It has cp_dual's output sources, switches and input load, and mirrors both sources from
the same 20 uA bias current through diodes cut from the fingers of the devices they drive, with no
replica and no servo. Its down sink is 3% wider than cp_dual's, so that its up and down currents
match at 0.6 V at tt, the middle of the window. `benches/cp_matching_tb.sp` holds the outputs of both pumps at one voltage, sweeps it from 0.1 to
1.1 V in 10 mV steps with up on and then with dn on, and records Iup and Idn. The mismatch is
|Iup - Idn| as a share of the mean of the two currents at the same voltage.

| corner | cp_dual, worst over 0.3 to 0.9 V | plain pump, worst over 0.3 to 0.9 V | plain pump, mismatch at 0.6 V | Iup and Idn at 0.6 V, cp_dual | Iup and Idn at 0.6 V, plain pump |
|---|---|---|---|---|---|
| ss_hot | 0.73% (at 0.9 V) | 9.3% (at 0.9 V) | 0.13% | 339.2, 339.5 uA | 391.1, 391.6 uA |
| tt | 0.36% (at 0.9 V) | 11.0% (at 0.3 V) | 0.32% | 391.7, 392.1 uA | 411.8, 413.1 uA |
| ff_cold | 0.25% (at 0.33 V) | 14.8% (at 0.3 V) | 0.82% | 452.6, 453.3 uA | 440.0, 436.4 uA |

The figures are from the schematic, from one run of `python3 -m model.pump_matching`, now `sim.pump_matching` (also run by
`make plots`), which took 20.4 CPU seconds for the three corners. cp_dual's figures agree within
0.01% with the pump bench's current_mismatch_pct in the results table. The plain pump's down sink sits a switch drop
below its diode's drain voltage, and its channel follows the drain, so centred at 0.6 V it
still parts from the up source by 9 to 15% at the ends of the window, while cp_dual's currents
stay within 378 to 397 uA at tt. The plain pump's currents are set by the 20 uA bias current
through its mirrors, where cp_dual's follow vref_cp over its resistor.

## Blocks

| block | rail | current at tt | measured by |
|---|---|---|---|
| bias | vcc | 372 uA, 20 uA of it out of ib_tune | `benches/bias_tb.sp` |
| ladder | vdd | 100 uA | `benches/ladder_tb.sp` |
| vco | vcc | 3.0 mA | `benches/vco_tb.sp` |
| div_front | vcc | 2.01 mA | `benches/cml_chain_tb.sp` |
| cml_div2 (three) | vcc | 1.40 mA each | `benches/cml_chain_tb.sp` |
| cml2cmos | vcc, vdd | 263 uA, 35 uA | `benches/fbpath_tb.sp` |
| tspc_div2 | vdd | 9 uA | `benches/fbpath_tb.sp` |
| ref_buffer | vdd | 28 uA | `benches/fbpath_tb.sp` |
| pfd | vdd | 70 uA | `benches/pfd_tb.sp` |
| cp_dual | vdd | 0.89 mA idle | `benches/cp_dc_tb.sp` |
| vtune_preset | vdd | 161 uA on, 10 uA off | `benches/preset_tb.sp` |
| vtune_window | vdd | 45 uA | `benches/window_tb.sp` |
| out_buffer | vcc | 2.58 mA | `benches/out_buffer_tb.sp` |

### Oscillator

A cross-coupled npn13G2 pair on a 0.55 nH differential coil (a pi model with Q of 11 at 10 GHz) is
tuned by four groups of MOS varactors with staggered gate bias and a 4-bit binary-weighted MIM
bank. The varactor channels sit on their own node behind 400 ohm and 100 fF, so the tank's second
harmonic stays off the loop filter (`benches/vco_tb.sp`). The band table is measured with
div_front and out_buffer on the tank (`benches/band_table.sp`). At tt the 16 bands of the
extracted core run from 9.34 GHz (band 0 at 0.3 V) to 10.96 GHz (band 15 at 0.9 V), each band
1.6 to 2.1% wide, 0.8 to 1.1% apart (`make band-table` on commit 8ae46f5, div_front and vco
extracted).

The varactor gates and the band switches' on and off levels are taps of a string that the bias
block's ib_tune feeds. ib_tune is a current-mode bandgap's output, 20.3 uA at tt, and it stays
within 0.993 to 1.009 of 1.2 V over an rppd at every corner and crossing that was run
(`benches/bias_tune_tb.sp`, schematic, hand runs on commit e7db7d2). It comes within 2% 0.29 to
0.78 us after en_bias at the three corners, and the taps within 2 mV 1.2 to 1.9 us after it
(`benches/bias_enable_tb.sp` in the model bench). At the bottom of the string a diode-connected copy of one
varactor finger sets the lowest tap, and rppd sections set the others above it, so each tap is
the varactor's own threshold plus a fixed voltage. Each group's C-V edge then stays within 1 to
9 mV of its tt place at ss_hot and ff_cold.

| tap | drives | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| tune_lo | low varactor group | 0.664 V | 0.681 V | 0.643 V |
| bias_off | band switches' off level | 0.711 V | 0.729 V | 0.691 V |
| tune_mid | middle varactor group | 1.040 V | 1.057 V | 1.020 V |
| tune_hi | upper varactor group | 1.129 V | 1.146 V | 1.109 V |
| bias_on | band switches' on level | 1.200 V | 1.217 V | 1.180 V |
| ib_tune | top varactor group | 1.308 V | 1.324 V | 1.288 V |

The levels are from the vco's operating point with the bias contract fixture (schematic, hand
runs on commit 9b61613 recorded in the note vco: varactor taps from a reference current). The
string is not cut by en_vco, so every tap holds through standby and is within 1 mV of its final
level from the wake on at tt and ss_hot (`benches/vco_wake_tb.sp`). In standby the string draws
20.3 uA from vcc at tt, and the bias block's tuning reference as a whole draws 62.1 uA from vcc,
about 155 uW, in operation and in standby alike. With en_bias low the taps fall to zero. The
highest varactor gate peak is 1.41 V to vss at ff_cold (`benches/vco_tb.sp` in bands 0 and 15 at
0.3 and 0.9 V, three corners, hand runs on commit 9b61613, schematic), under the thin oxide's
1.5 V.

| quantity | ss_hot | tt | ff_cold | run |
|---|---|---|---|---|
| Kvco over 0.3 to 0.9 V in both output bands | 299 to 406 MHz/V | 299 to 393 MHz/V | 299 to 355 MHz/V | model bench, band table, CI run on 5df5589, vco extracted |
| kvco_spread (row, at most 1.5) | 1.36 | 1.31 | 1.19 | model bench, band table, CI run on 5df5589, vco extracted |
| band 0 at 0.3 V below 10.0 GHz, band 15 at 0.9 V above 10.3125 GHz | 10.60%, 2.19% | 6.62%, 6.28% | 2.15%, 10.83% | tank bench, CI run on 5df5589, Magic's extraction |

The extraction raised the Kvco at the top of the window. At tt, band 10, which holds 10.3125 GHz,
goes from 315 MHz/V at 0.6 V to 393 MHz/V at 0.9 V. On the schematic, where 10.3125 GHz falls in
band 7, the Kvco of that band was 306 to 333 MHz/V.

#### Layout

The core is drawn by `layout/vco.py` (plotted under Plots). It is 62.2 by 258.0 um, 16046 um²
(signoff's drawn check on commit 8ae46f5). The tank is a column on each side of the centre line, each with its
TopMetal2 trunk from the coil's pad on the top edge down over the varactor coupling caps, the bank
caps and the four core npn13G2 units. The tail's six units lie under the core, and the bias
devices lie under their filter and tap caps in the lower half. The coil stays outside the cell as
its pi model, and the routes from the cell's edge to the coil, div_front and out_buffer stay an
estimate of 15 fF a side in `pll_analog`. The layout passes the kit's DRC deck and matches the
schematic in LVS (`signoff run signoff/vco.toml`).

| net | schematic estimate | extracted, total | extracted, to vss |
|---|---|---|---|
| outp | 10 fF of tank wiring | 30.0 fF | 16.8 fF |
| outn | 10 fF of tank wiring | 31.4 fF | 17.9 fF |
| outp to outn | none | 2.4 fF | |
| tail | 5 fF | 18.5 fF | 7.7 fF |
| tune_var | 3 fF | 36.9 fF | 11.7 fF |
| bank3_p to bank3_n, across the open switch | none | 8.4 fF | |

The figures come from Magic's extraction of the layout at commit 8ae46f5. The former 5 fF routes
to div_front and to out_buffer were outside the cell and are part of the level above's estimate.
The capacitance across the open bank switches (1.0, 2.1, 4.1 and 8.4 fF for bits 0 to 3) took
more of the tuning range than the wiring on the outputs, so the bank's capacitors are 6% larger
than the bare tank's plan and the fixed capacitor 231 fF instead of 261 fF (note vco: tuning range
of the extracted core).

The loop, model, pump and power-up benches simulate a reduced form of Magic's netlist. Each set of
parallel MOSFET fingers is one finger with the kit's multiplier, and coupling capacitors under
0.2 fF are grounded at both ends. On the tank bench the two forms agree within 0.04% at every
corner, and the reduced one takes a tenth of the CPU time (note vco: the extraction in the loop's
simulations).

The band table at tt, schematic against extraction, both on the re-centred sizes. The schematic
runs are a hand run of `python3 -m sim.band_table --corner tt --schematic --mode full` on commit
5df5589, which gives the same figures as the hand run on commit a668a3d, and the extracted ones
come from `make band-table` on 8ae46f5.

| band | schematic, 0.3 V | schematic, 0.9 V | extracted, 0.3 V | extracted, 0.9 V | extracted against schematic at 0.6 V |
|---|---|---|---|---|---|
| 0 | 9.533 GHz | 9.686 GHz | 9.338 GHz | 9.488 GHz | -2.04% |
| 1 | 9.626 GHz | 9.784 GHz | 9.415 GHz | 9.569 GHz | -2.18% |
| 2 | 9.722 GHz | 9.884 GHz | 9.495 GHz | 9.653 GHz | -2.33% |
| 3 | 9.821 GHz | 9.988 GHz | 9.577 GHz | 9.740 GHz | -2.48% |
| 4 | 9.922 GHz | 10.095 GHz | 9.660 GHz | 9.829 GHz | -2.63% |
| 5 | 10.027 GHz | 10.205 GHz | 9.744 GHz | 9.918 GHz | -2.81% |
| 6 | 10.136 GHz | 10.320 GHz | 9.831 GHz | 10.011 GHz | -2.99% |
| 7 | 10.248 GHz | 10.439 GHz | 9.920 GHz | 10.105 GHz | -3.19% |
| 8 | 10.362 GHz | 10.559 GHz | 10.006 GHz | 10.197 GHz | -3.44% |
| 9 | 10.482 GHz | 10.686 GHz | 10.098 GHz | 10.294 GHz | -3.67% |
| 10 | 10.606 GHz | 10.818 GHz | 10.194 GHz | 10.396 GHz | -3.91% |
| 11 | 10.735 GHz | 10.954 GHz | 10.293 GHz | 10.500 GHz | -4.15% |
| 12 | 10.867 GHz | 11.094 GHz | 10.397 GHz | 10.608 GHz | -4.38% |
| 13 | 11.005 GHz | 11.241 GHz | 10.502 GHz | 10.718 GHz | -4.64% |
| 14 | 11.150 GHz | 11.394 GHz | 10.614 GHz | 10.836 GHz | -4.88% |
| 15 | 11.299 GHz | 11.553 GHz | 10.729 GHz | 10.957 GHz | -5.13% |

The extraction moves the upper bands down more than the lower ones, because the capacitance across
the open switches counts most when the bank is switched out.

### Divider

`div_front` is a CML input buffer and the first divide-by-2, followed by three `cml_div2` stages,
`cml2cmos` and the TSPC stage `tspc_div2`.

The front bench (`benches/front_tb.sp`) drives div_front at the tank's smallest swing, 0.744 V pp
differential (band 0 at 0.3 V at ss_hot, the oscillator bench on the schematic), through 114 ohm a
side, half the tank's parallel resistance there, and loads it with a cml_div2. It bisects for the
highest input frequency that still gives exactly one output transition per input cycle.

| quantity | ss_hot | tt | ff_cold | source |
|---|---|---|---|---|
| highest input frequency, extracted | 27.3 GHz | 39.3 GHz | 53.9 GHz | `signoff run signoff/div_front.toml` |
| highest input frequency, bare schematic | 34.4 GHz | 49.9 GHz | 63.8 GHz | `signoff sim signoff/div_front.toml front --schematic` |
| extracted against bare schematic | 0.79 | 0.79 | 0.85 | |

The bench's search stops at 64 GHz, so the ff_cold schematic figure is a lower bound and its ratio
an upper one. The block measures 55.4 x 64.6 um (3581 um2) and its wiring adds 149 fF in all, from
the extraction. The fast nets carry 3.2 fF (ckp, ckn), 5.0 to 5.2 fF (mqp, mqn), 6.8 to 7.4 fF
(outp, outn) and 4.3 fF (bp, bn). outn carries 0.7 fF more than outp, because the reset resistor
hangs on outn alone. In the layout plot the inputs and their couplers sit on the lower edge, the
outputs on the upper edge, and the tails on the vertical line of symmetry.

### Detector and pump

The NAND detector has a reset input for wake-up and complementary outputs. The pump's steering
switches make before they break, from matched inverter chains of the same length on the up and
down sides, so the up and down intervals match without trim.

| quantity | ss_hot | tt | ff_cold | bench |
|---|---|---|---|---|
| Icp at the 10.0 GHz lock point | 340 uA | 393 uA | 454 uA | `benches/pump_current.sp` in the loop bench |
| net current per volt of vdd at 10 MHz, worst of 0.3, 0.6, 0.9 V | 0.152 mA/V | 0.087 mA/V | 0.140 mA/V | `benches/cp_supply_tb.sp`, hand runs on 6b4dbac |
| zero-charge offset at the detector, out at 0.3 / 0.6 / 0.9 V | +0.29 / +1.61 / +0.85 ps | -1.67 / -0.33 / +0.65 ps | -2.73 / -1.65 / -1.21 ps | pump bench |
| reference spur, worst over the window | -71.8 dBc | -69.5 dBc | -68.0 dBc | pump bench |
| both currents within 2% after the standby release | 10 ns | 10 ns | 10 ns | `benches/cp_wake_tb.sp` in the model bench |
| both currents within 2% after en_cp rises from power-down | 0.34 us | 0.23 us | 0.33 us | `benches/cp_wake_tb.sp` in the model bench |
| pump gain near zero offset, 10.0 GHz lock point | 347 uA | 440 uA | 490 uA | `benches/pump_charge.sp` in the model bench |

The pump bench drives the detector from the transistor reference buffer and from a feedback edge
through the TSPC stage, holds the filter at 0.3, 0.6 and 0.9 V, and finds the offset at which the
net charge a cycle is zero from three cycles at 0, +10 and -10 ps. The spur is read from the
vtune ripple at the reference rate and its harmonics with the offset held there, and the
oscillator's gain comes from two oscillator runs at the corner. With fixed-seed device mismatch
three of ten samples fall outside ±10 ps at tt and ss_hot and one at ff_cold (note Pump mismatch),
mostly from the detector's own timing spread. The pump draws 0.89 mA from vdd when idle at tt.
After en_cp rises, a short wake ties each source's gate to the replica its servo senses and
holds each Miller capacitor's far plate at its working level, so both currents come within 2% in
0.23 to 0.34 us (note Pump: wake from power-down).

### Loop filter

| element | value |
|---|---|
| R0 | 4.5 kohm rppd, the width of the pump's reference resistor |
| C0 | 50.4 pF cap_cmim |
| C1 | 1.1 pF |
| R3 | 4.0 kohm |
| C3 | 0.3 pF, beside the oscillator's tuning port (0.88 to 0.93 pF measured at the lock points) |

### Control logic

`tauwake_ctrl` runs from the buffered reference divided by four (78.125 MHz at 312.5 MHz). It holds
the sequencer, the binary band search (each bit counts the feedback over 256 reference cycles, then
the end code is compared with its neighbour), lock and loss-of-lock detection, the window monitor,
the standby controller and the registers. The feedback is counted in its own domain in Gray code.
Yosys's generic `synth` of tauwake_ctrl, with the kit's cells read from its Liberty as black
boxes, maps the logic of commit 2d5fa7d to 1283 generic cells, 231 of them flip-flops (Yosys 0.69,
hand run).

After reset, or when you set CONTROL.enable, the sequencer raises en_bias and en_cp together and
waits before it starts the oscillator, so that every bias current, the tuning reference included,
has settled before the band search counts the oscillator. The pump wakes within the same wait.
The waits are counted in ctrl_clk cycles:

| state | wait | at 312.5 MHz | then |
|---|---|---|---|
| bias | 96 (parameter BIAS_CYCLES of tauwake_ctrl) | 1.23 us | start |
| start, oscillator on with the preset at 0.6 V | 16 | 205 ns | search, or preset under the override |
| preset, dividers held in reset | 20 | 256 ns | release |
| release | until the feedback has counted two edges, at most 16 | 205 ns | settle after a search, else lock wait, and fail if the feedback does not start |
| settle | 64 | 819 ns | check |
| lock wait | until lock, at most 640 | 8.19 us | locked |

The check steps the band once toward the window if vt_hi or vt_lo is set, and goes back to settle.
A second step that the check would need, or one beyond band 0 or 15, raises cal_fail. If lock wait
runs out after a search, the sequencer steps the band once by the sign of the count and settles
again, and it raises cal_fail if the band was already stepped or is at its end. If lock wait runs
out after a wake, a loss of lock or a step of the window monitor, it reruns the search. The bias
wait is half as long again as the bias block's settling after en_bias at ss_hot (note Sequencer:
bias wait before the band search), and the row bias_enable holds that settling within the wait at
each corner.

The window monitor steps the band by one when vt_hi or vt_lo has held for 8 ctrl_clk cycles
(32 reference cycles), up for vt_hi and down for vt_lo, and raises at_end where band 15 or 0
leaves no step. It arms at the first lock after the loop closes, whether after the search, a check
step or a rerun search, and again after each of its own steps, because the first cycles after a
close carry the first detector error and the pull-in from the preset level. Once armed it stays
armed through a loss of lock, so a drift that drops lock before the flags have held is still
followed by a step in lock wait. The comparators sense C0, which carries no proportional step from
the pump (note Window monitor: band step on a wake).

A wake arms the monitor at the release of the dividers, because lock detection refuses a lock
while a window flag is set, so a lock point that drifted past a window edge while the loop was
parked would never let it arm. Until the next lock or its own step it then steps on a flag that
has held for 2 ctrl_clk cycles, and waits for a fresh lock after that step. In the logic bench, a
wake after a drift from 0.84 to 0.86 V in standby steps band 7 to 8 and is settled within 100 ppm
and 10 ps 1.40 us after the wake, and one from 0.34 to 0.32 V steps to band 6 in 1.45 us, with no
new search; wakes at 0.84 and 0.34 V without a drift keep the band and raise no flag (logic bench,
hand run on 2d5fa7d, tt plant). In the model such a wake takes 1.67 us at tt and 2.06 us at ss_hot
with the lock point 10 mV past the edge, and longer with the lock point nearer the edge, which
fails the relock row (note Window monitor: a wake after a drift past a window edge).

The flow bench (`make flow`, `flow/run.py`) takes the logic through the kit's stock
OpenROAD flow at ref/4 and reads back the routed block. With one corner's Liberty loaded at a
time and a 5% derate on cells and nets, the routed layout with its extracted parasitics has the
slacks in the results table, and detailed routing leaves no violation and no antenna break.

| quantity | value | run |
|---|---|---|
| cell area, without fill | 27 221 um2 | flow bench, hand run on 2d5fa7d |
| instances, without fill | 1713 (logic, flip-flops, port buffers, clock tree and hold delay cells) | flow bench, hand run on 2d5fa7d |
| power at tt (1.2 V, 25 C) | 0.73 mW | flow bench, OpenSTA on the typical Liberty, hand run on 2d5fa7d |
| flow CPU time | 394 s (241 s of wall time on two threads, beside three model bench runs) in the hand run on 2d5fa7d, 346 s in the CI run on 5df5589 | flow bench |

The power assumes that the inputs toggle 0.1 times in a ctrl_clk cycle and that fb runs at
312.5 MHz. The flow's own `make lvs` fails as installed, so the flow bench does not run it, and
the logic has no LVS of its own.

To enter standby you set CONTROL.standby. The logic records the zone of C0, parks the oscillator and
dividers, keeps the band and holds the detector's reset while the pump stays biased (en_cp stays
high). When you clear the bit, it presets vtune to the zone's level, releases the dividers on a
reference edge and releases the detector's reset midway between reference edges once the feedback
runs. A lock point that drifted past a window edge while parked makes the window monitor step the
band once after the wake, without a new search. If lock is not reached within 640 ctrl_clk cycles
after a wake or a band step, it reruns the band search, and it raises cal_fail only if that search
fails.

## Closed loop on transistors

The loop bench (`make`, `sim/loop_bench.py`) fits a behavioural oscillator and divider to the
whole loop at the corner, settles the transistor detector, pump, filter and bias from a 100 ps step
against the model, and runs ten reference cycles with every block on transistors. The rows above
give its lock figures. The table below holds the rest, from the same CI run on 5df5589, with
div_front and vco extracted.

| quantity | ss_hot | tt | ff_cold | run |
|---|---|---|---|---|
| band holding 10.0 GHz, lock point | 11, 0.662 V | 7, 0.559 V | 2, 0.486 V | band table and fit run |
| Kvco at the lock point | 306 MHz/V | 298 MHz/V | 303 MHz/V | fit run |
| divider delay, tank to fb | 618 ps | 419 ps | 297 ps | fit run |
| Icp, pump gain near zero | 338 uA, 340 uA | 393 uA, 440 uA | 454 uA, 491 uA | pump runs in the loop and model benches |
| model bandwidth, phase margin | 3.97 MHz, 60.6 deg | 4.50 MHz, 59.9 deg | 4.58 MHz, 58.9 deg | loop model |
| static phase offset in the settling run | -7.0 ps | +0.8 ps | +0.3 ps | settling run |
| oscillator cycles per feedback cycle | 32 in each of ten | 32 in each of ten | 32 in each of ten | ten-cycle run |
| first offset in the ten-cycle run | 30.8 ps | 32.2 ps | 37.7 ps | ten-cycle run |
| vtune ripple at the reference rate, at twice the tank frequency | 0.62 mV, 0.96 mV | 0.95 mV, 1.34 mV | 1.47 mV, 1.61 mV | ten-cycle run |

The fit and ten-cycle runs step at 3 ps. The fit's tank frequency is corrected for the trapezoidal
rule's phase lag at that step. The ten-cycle run starts from the band table's tuning voltage and
runs its tank 0.3% slow, so its first cycles also correct that frequency error, which the model is
given with the first offset. Both runs start the dividers from rest, and the reference waits for
the third feedback edge, at 6.4 to 7.0 ns, because the cml2cmos coupling settles over about 10 ns
(note Loop: where the ten-cycle run places its reference).
