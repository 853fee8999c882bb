# tauwake

tauwake is a 10 GHz integer-N charge-pump PLL on IHP SG13G2. It is the transmit clock of a
half-rate serializer at 20 to 20.625 Gb/s, so it makes 10.0 GHz from a 312.5 MHz reference and
10.3125 GHz from 322.265625 MHz with N = 32. Its loop is built around a dual-compensated charge
pump, whose servo amplifiers hold the up and down currents equal to a resistor-defined reference
as the tuning voltage moves. A standby state keeps the band code, presets the tuning voltage to
the zone it left and relocks in about a microsecond. A wake whose lock point drifted past a window
edge while the loop was parked steps the band once and takes longer: in the model 1.67 us at tt
and 2.06 us at ss_hot with the lock point 10 mV past the edge, and longer nearer the edge, so such
a wake fails the relock row.

Every analog block is a transistor circuit, and the control logic (`rtl/`, top `tauwake_ctrl`)
calibrates the loop and runs standby. The oscillator's varactors are biased from a string fed by
the bias block's temperature- and supply-stable tuning reference, through a replica of the
varactor, so its gain holds within 1.3 times over the tuning window at every corner. The model
bench meets every one of its rows at tt, ss_hot and ff_cold except the stretch goal for the cold
lock and the relock row, which a wake after a drift past a window edge misses.
From a cold start the logic waits for the bias and the pump before it searches the band. A wake
from standby keeps its band while the lock point stays inside the window, though a wake with the
lock point at the window's edge can step it; where it drifted past a window edge, the window
monitor, armed at the wake's release, steps the band once without a new search. Every block runs
on transistors in the loop bench at each corner, in a ten-cycle run started in lock and a
settling run with a fitted oscillator, so the loop's lock at ss_hot and ff_cold rests on those two
runs. A full lock from a phase error with
every block on transistors has been run at tt only (`make lock-full`), and so has standby with
relock (`make standby`). The first divider stage, div_front, is drawn by a klayout.db script
(`layout/div_front.py`), signed off alone in `signoff/div_front.toml`, and simulated from its
extraction in every loop and model run. The oscillator core, vco, is drawn by `layout/vco.py`,
signed off alone in `signoff/vco.toml`, and simulated from its extraction in every loop, model,
pump and power-up run.

## Block diagram

```
 ref_p/ref_n -> ref_buffer -> pfd -> cp_dual -> loop_filter -> vtune -> vco --+--> out_buffer -> clk_p/clk_n
 312.5 MHz        |          ^  up/dn   ^ vref_cp        c0, cp <- vtune_preset |
                  |          |          |              c0 -+--> vtune_window    +--> div_front (/2)
                  |          |       ladder (vdd)                                      |
                  |          |       bias (vcc): vb_cml, ib_tune, vdd-side sinks    cml_div2 x3 (/8)
                  |          |                                                         |
                  |          +------------ fb <- tspc_div2 (/2) <- cml2cmos <----------+
                  v                        |
        tauwake_ctrl (ref/4): sequencer, band search, lock detect, window monitor, standby, registers
```

The oscillator, the CML dividers, the output buffer and the bias core run from vcc = 2.5 V. The
reference buffer, detector, pump, TSPC stage, comparators and logic run from vdd = 1.2 V. Each
block is one subcircuit in `ip/`; `ip/divider.sp` and `ip/pll_analog.sp` only instantiate them.
The datasheet (`doc/datasheet.md`) gives the ports, the registers and the block figures.

## Results

Every figure below comes from the CI run on a clean clone of commit 5df5589, with an empty HOME,
which runs each bench once at each corner through `make test`. CI runs the pump bench's mismatch
samples at tt alone; those at ss_hot and ff_cold come from a hand run of `signoff sim
signoff/tauwake.toml pump --corner ss_hot,ff_cold --samples 10` on the same code. In those runs
div_front and vco are simulated from their extracted layouts, and every other block from its
schematic. The vco's extraction is reduced for the loop's runs (parallel MOSFET fingers as one
device with a multiplier, coupling capacitors under 0.2 fF grounded), which moves the tank's band
ends by at most 0.04% (note vco: the extraction in the loop's simulations). The tank row comes
from the tank bench of `signoff/vco.toml` on Magic's own extraction of the vco, and the front row
from the front bench of `signoff/div_front.toml`, in the same CI run. Where a figure is the model's,
its parameters were measured in the same run. Random
jitter is an estimate from the oscillator's impulse sensitivity and .noise, because ngspice has no
periodic noise analysis. Open rows are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss_hot | ff_cold | run and source | status |
|---|---|---|---|---|---|---|
| front_max_input | at least 11.9 GHz | 39.3 GHz | 27.3 GHz | 53.9 GHz | front bench (extracted div_front) | met |
| tank_range_margin | at least 1.5% | 6.28% | 2.19% | 2.15% | tank bench (extracted vco, coil pi model, div_front and out_buffer loads) | met |
| vtune_10g | 0.3 to 0.9 V | 0.561 V, band 7 | 0.643 V, band 11 | 0.495 V, band 2 | model bench, band table | met |
| vtune_10g3125 | 0.3 to 0.9 V | 0.662 V, band 10 | 0.608 V, band 14 | 0.685 V, band 5 | model bench, band table | met |
| band_overlap | at least 30% | 47.9% | 41.5% | 53.5% | model bench, band table | met |
| kvco_spread (the project's own row) | at most 1.5 | 1.31 | 1.36 | 1.19 | model bench, band table | met |
| random_jitter (estimate) | at most 1.5 ps (stretch 1.2 ps) | 0.33 ps | 0.40 ps | 0.25 ps | model bench (model from sensitivities and .noise) | met |
| deterministic_jitter | at most 2 ps | 0.40 ps | 0.74 ps | 0.35 ps | model bench (model from supply sensitivities) | met |
| reference_spur | at most -42 dBc | -68.4 dBc | -70.8 dBc | -66.8 dBc | pump bench (oscillator's gain from two oscillator runs) | met |
| static_phase_error | within ±10 ps | -1.67 ps | +1.60 ps | -2.73 ps | pump bench | met |
| static_phase_error_mismatch | within ±10 ps in 10 samples | -15.59 to +15.27 ps, 3 of 10 outside | -18.79 to +21.69 ps, 3 of 10 outside | -14.26 to +9.49 ps, 1 of 10 outside | pump bench, fixed-seed samples (ss_hot and ff_cold in the hand run) | pending |
| pump_current_matching | at most 2% | 0.36% | 0.72% | 0.25% | pump bench | met |
| bandwidth | 3 to 6 MHz | 4.47 to 5.90 MHz | 3.85 to 5.34 MHz | 4.50 to 5.53 MHz | model bench (model) | met |
| phase_margin | at least 50 deg | 59.5 deg | 59.3 deg | 59.2 deg | model bench (model) | met |
| relock | at most 1.5 us | 1.67 us | 2.06 us | 1.34 us | wake with the lock point 10 mV past a window edge, longer nearer the edge; model bench (model, with the pump's measured wake and the window monitor's step) | pending |
| cold_lock (stretch) | at most 4 us | 6.41 us | 6.61 us | 6.33 us | model bench (model, with the bias wait and the measured wakes) | printed only |
| bias_enable (the project's own row) | at most 1.19 us, the logic's bias wait | 0.46 us | 0.78 us | 0.29 us | model bench, bias enable testbench | met |
| pump_cold_wake (the project's own row) | at most 0.5 us | 0.23 us | 0.34 us | 0.33 us | model bench, pump wake testbench | met |
| output_swing | at least 400 mV | 556 mV | 501 mV | 578 mV | model bench, oscillator and out_buffer | met |
| power | at most 50 mW at tt | 34.1 mW | | | loop bench, ten-cycle run | met |
| lock_typical_ratio, lock_ratio | 32 | 32 | 32 | 32 | loop bench, ten-cycle run | met |
| lock_typical_correction, lock_correction | 0.5 to 2 | 0.87 | 0.69 | 0.88 | loop bench, ten-cycle run against the model | met |
| lock_typical_settled, lock_settled | at most 2 ps | 0.22 ps | 0.23 ps | 0.020 ps | loop bench, settling run (fitted oscillator) | met |
| lock_typical_frequency, lock_frequency | within ±100 ppm | -2.2 ppm | -2.4 ppm | -0.21 ppm | loop bench, settling run (fitted oscillator) | met |
| model_agreement | at most 20% | 9.9% | 9.8% | 19.3% | loop bench, settling run against the model | met |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 7 cases, 0 unknown bits | 0, 14, 0 | | | logic bench (cocotb in Icarus around the model) | met |
| flow_routing | 0 violations | 0 | | | flow bench (stock OpenROAD flow, routed layout) | met |
| flow_setup_slow, flow_hold_slow | slack at least 0 ns | 0.225 ns, 0.348 ns | | | flow bench (slow Liberty alone, 5% derate, extracted parasitics) | met |
| flow_setup_fast, flow_hold_fast | slack at least 0 ns | 0.669 ns, 0.116 ns | | | flow bench (fast Liberty alone, 5% derate, extracted parasitics) | met |
| powerup (the project's own row) | 20 tails settled in each run | 20, 20 | 20, 20 | 20, 20 | power-up bench, the loop's power-up at both outputs' bands | met |

The oscillator core is drawn (`layout/vco.py`, 16046 um²) and every loop and model figure above
includes its extraction. Its outputs carry 30.0 and 31.4 fF of wiring against the former 10 fF
estimate, and the capacitance across the open bank switches cost more of the tuning range than
the wiring itself. The bank's capacitors grew by 6% and the fixed capacitor fell from 261 to
231 fF, so the extracted range reaches 2.2% past both outputs at the worst corners (note vco:
tuning range of the extracted core). The extraction costs CPU time: the loop bench now takes 719
to 807 CPU s a corner against 543 to 614 s, and the model bench 361 to 396 s against 209 to 235 s,
both with eight runs sharing the machine. The tank's top Kvco rose with the extraction, so the
bandwidth at tt reaches 5.90 MHz at the top of the window, under the 6 MHz limit.

## Setting up

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Python 3.11 and the
`signoff` command on the path. The commands install the Python packages they use (numpy, pytest,
cocotb and klayout).

```
make          # run the loop bench at typical and print its rows
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make CORNER=ss_hot` runs the loop bench at another corner and `make model CORNER=...` the model
bench. `make layout` draws div_front and vco into `build/layout/` in about a second, and
`make extract` also extracts both for hand runs of the Python benches (`python3 -m
sim.loop_bench --corner ...`), which read `build/extracted/div_front.spice` and the reduced
`build/extracted/vco_reduced.spice`. `make flow` takes
the logic through the kit's stock OpenROAD flow (`flow/`).

These targets run outside CI, and their results are recorded below and in the datasheet:

- `make lock-full` runs the whole loop on transistors from a phase error for 200 reference cycles
  and compares it, cycle by cycle, with a settling run and the model.
- `make standby` takes the loop on transistors through standby and wake, driven by the logic's
  own sequence.
- `make crossings` runs each block's shortest bench at the crossing corners and rewrites
  `doc/crossings.md`.
- `make band-table` regenerates the logic plant's band table (`model/band_table_tt.json`).
- `make powerup-bands` runs the loop's power-up at every band code at each corner and rewrites
  `doc/powerup-bands.md`.
- `make plots` redraws the plots in `doc/plots/`.

## Sign-off

The project's sign-off is the `signoff` command, which the project needs but does not contain.
`make test` draws and extracts the drawn cells and runs `signoff run` on the three configurations
side by side: `signoff/div_front.toml` (kind analog: the drawn div_front alone, with DRC, LVS,
extraction and its front bench on the extracted netlist), `signoff/vco.toml` (kind analog: the
drawn vco, with DRC, LVS, extraction and its tank bench on Magic's extracted netlist) and
`signoff/tauwake.toml` (kind models: every other row, with div_front and vco simulated from their
extractions). The two drawn cells' logs go to `build/*.signoff.log` and are printed after the
loop's. Only a last line of SIGNOFF PASS is signed off. While rows are open, the verdict is
SIGNOFF OPEN, and every open row is listed with its reason in `signoff/pending`, which CI prints.

Six faults are planted, each a slip that a designer could make. Each is a patch in
`tests/faults/` whose first lines say it is a deliberate test bug, and signoff applies it to a copy
of the project and expects the row named below to fail.

| fault | what it plants | caught by |
|---|---|---|
| `filter_r0_half_length` | R0 of the loop filter drawn at half its length | model bench, row phase_margin |
| `logic_search_sign` | the band search keeps a bit on the wrong side of the count | logic bench, row logic_bench |
| `logic_wake_arm` | the sequencer never arms the window monitor at a wake's release | logic bench, row logic_bench (the two wakes after a drift) |
| `div_front_hold_via` | the Via3 of the master hold pair's cross-coupling left out of the layout script | LVS in `signoff/div_front.toml` |
| `vco_varactor_via` | the Via2 that joins each varactor row to the tune_var spine left out of the layout script | LVS in `signoff/vco.toml` |
| `pump_matching` (`pump_replica_fingers.patch`) | cp_dual's up replica source drawn with 9 fingers instead of 8, so it is no longer a quarter of the up source | pump bench, row pump_current_matching |

## Full lock on transistors

`make lock-full` ran once at tt, on commit 63a34ec, before the pump bench's changes to cp_dual.
It ran 200 reference cycles with every block on transistors in 8224 CPU s (41.1 s a cycle), from
a first offset of -84.4 ps with the tank 0.30% below 10 GHz. Every cycle counted 32. The offset
peaked at +150.4 ps near cycle 40 and was +2.5 ps after 200 cycles, still falling by 0.09 ps a
cycle, so the run had not settled. A settling run with the fitted oscillator and the model, both
started from the same offset and frequency error, differ from it by at most 24.0% and 21.3% of
its peak. The datasheet gives the three cycle by cycle, and the note Full lock on transistors
explains the settling run's steps.

## Standby on transistors

`make standby` takes the whole loop on transistors at tt through standby and wake. The logic runs
in Icarus at the start of the run, and its recorded control edges are placed on the transistor
reference's edges and played into pll_analog through kit buffers (`doc/standby.md`). The run of
record was made on the circuits, logic and benches of commit 185f951, in band 6 with the lock
point at 0.889 V in the high zone, held through the override (no band at tt locks between 0.7 and
0.85 V). Every figure here is from that schematic run, with div_front extracted.

- The tank drifted by -0.45 ppm/ns through the preset, which held vtune within 2.8 mV of its
  0.800 V level.
- The detector's reset was released at 0.567 of the reference period, 101.4 reference cycles after
  the wake, and the logic drove the same sequence when the transistors' feedback edges were played
  back into it.
- Over the first 16 relock cycles the detector error grew from +158.1 to +335.9 ps while the loop
  pulled the tank up from 3124 ppm below its target. The model, started from the same state,
  stayed within 28.6 ps of it and gives a relock of 0.97 us after the wake.
- The logic held band 6 from the standby request to the end. C0 moved from 0.798 to 0.815 V while
  vtune went up to 0.932 V, and neither window flag was raised.

The run took 2246 CPU s, 1883 s of it in the wake part, and 38 minutes of wall time.

## Logic flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) as the command bench `flow`. `flow/run.py` runs the flow from `flow/config.mk` into
`build/flow`. It then times the routed block with its extracted parasitics at the slow and at the
fast Liberty, one at a time, with 5% derates on cells and nets, and prints the route violations
and the four slacks. The constraints (`flow/tauwake_ctrl.sdc`) clock the logic at ref/4
(78.125 MHz). The flow's own `make lvs` fails as installed, so the bench does not run it and the
logic has no LVS. signoff's LVS serves the drawn div_front only. On the logic of commit 2d5fa7d the
flow bench took 394 CPU s (241 s of wall time on two threads) in a hand run beside three model
bench runs, and 346 CPU s (285 s) in the CI run on 5df5589.

## Operating point

A plain operating point of the whole loop fails: ngspice starts every npn13G2 junction from the
saturation current at 27 C, and the self-heating node runs away on the first Newton step
(`doc/notes/loop-operating-point.md`). The loop bench therefore has no start-point search and no
retry. Each run of the loop harness starts from its own power-up, with every timed source held,
the coil's inductance shorted and no operating point, integrated by gear in three stretches:

| stretch | from | until | step |
|---|---|---|---|
| ramp | the supplies and the filter's nodes at zero, ramped over 1 us | vb_cml passes 0.5 V | 4 ns |
| turn-on | there | every tail on vb_cml carries half its design current | 0.25 ns |
| settle | there | 16 us from the start, for the pump's servos | 25 ns |

The gated tails of div_front, cml_div2 and out_buffer snap on as vb_cml passes their switches'
threshold, and the fastest tail current then grows by a factor e every 0.56 to 1.76 ns, which
4 ns steps could not follow (`doc/notes/loop-power-up-turn-on.md`). Both ends of the fine stretch
are read from the circuit, and the power-up fails by name if a tail turns on faster than one
e-fold a step. The power-up's final node voltages go into the run as `.ic`, which ngspice holds
through the operating point, so the operating point only fills in the devices' internal nodes.
`make powerup-bands` ran this power-up at every band code at tt, ss_hot and ff_cold, and all 48
started (`doc/powerup-bands.md`). The `powerup` row runs it at the bands of both outputs at each
corner and needs every tail and vdd-side sink settled in each run. The settling deck starts from
the same power-up state as a `.nodeset`. The runs that start from a held state factor their
matrix with KLU, which leaves out the nodes whose diagonal no device stamps
(`doc/notes/klu-start-nodes.md`).

## CPU time

Each bench prints the CPU seconds of each simulation it runs, and the loop, model, pump, power-up,
logic and flow benches print their wall time. The budgets are 20 CPU minutes a corner for the loop
bench, 6 for the model bench, 3 for the front, tank and pump benches and 10 for the flow bench.
Every figure below comes from the CI run on a clean clone of commit 5df5589, with an empty HOME,
on 8 cores.

| bench | tt | ss_hot | ff_cold | wall time, longest corner | time-out |
|---|---|---|---|---|---|
| loop bench | 713 s | 689 s | 809 s | 589 s | 45 min |
| model bench | 365 s | 395 s | 390 s | 503 s | 30 min |
| model bench, bias enable and pump wake testbenches | 9 s and 25 s | 8 s and 22 s | 9 s and 24 s | | |
| pump bench | 65 s | 61 s | 75 s | 126 s | 7 min |
| pump bench, each of ten mismatch samples | 25 to 35 s | | | 61 s | 7 min |
| power-up bench | 126 s | 130 s | 112 s | 93 s | 10 min |
| tank bench (Magic's extraction of the vco) | 58 s | 56 s | 58 s | 107 s for the check | 7 min |
| front bench (extracted div_front) | 56 s | 64 s | 62 s | 119 s for the check | 10 min |
| flow bench (no corners) | 346 s | | | 285 s | 20 min |
| logic bench (no corners) | 38 s | | | 38 s | 6 min |

The whole CI run took 26.0 minutes of wall time and 110.4 CPU minutes (109.0 user, 1.5 sys), over
the 100 CPU minutes that a 2-core machine allows; the spec check took 739 s and the faults check
791 s, of which the fault that halves R0 runs the model bench at three corners for 1194 CPU s. The
model bench misses its 6-minute budget at every corner, by 5 to 35 s. The
pump bench's time-out is 7 minutes, three times its 126 s of wall time at ff_cold and more. A
second CI run, on commit 72e22fd, gave the same figures for every row, and took 114.2 CPU minutes
(112.8 user, 1.4 sys) and 26.4 minutes of wall time; there the tank bench ran for up to 135 s at a
corner and the pump bench for up to 131 s, so both time-outs are 7 minutes. Both CPU figures
stand in `signoff/pending`. The same code and configuration, but for the vco's
layout and the logic plant's band table, took 79.6 CPU minutes and 19.2 minutes of wall time in
the CI run on commit 0e76926, and the flow and logic benches, which do not use the vco, took 41%
and 25% more CPU time in this run than in that one. A CI run on commit e5912df with at most four simulations at once took
115.3 CPU minutes and 40.2 minutes of wall time, so that change was reverted (note CI: whole CPU
time over 100 minutes). CPU time on this machine moves by up to 40% between runs of the same deck
when other benches run beside it.

## Files

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file |
| `rtl/` | the control logic, one module a file |
| `layout/` | the klayout.db scripts that draw div_front and vco, their shared drawing helpers, and the plot script |
| `benches/` | block testbenches, the loop decks and the behavioural oscillator |
| `model/` | the loop model alone: the sampled loop, the plant that the logic bench closes around, the tuning curves, the lock and relock times, and the noise and ripple algebra |
| `sim/` | the Python that runs ngspice: the runner, the waveform measurements, the loop harness and its power-up, the band table and noise runs, the command benches and the make targets' scripts |
| `signoff/` | the three configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, crossing table, failure notes and plots |
| `tests/` | unit tests beside the code they test (`tests/model/`, `tests/sim/`), the logic bench and its tests (`tests/logic/`), cases and fault patches |
