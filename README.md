# tauwake

tauwake is a 10 GHz integer-N charge-pump PLL on IHP SG13G2. It is the transmit clock of a
half-rate serializer at 20 to 20.625 Gb/s, so it makes 10.0 GHz from a 312.5 MHz reference and
10.3125 GHz from 322.265625 MHz with N = 32. Its loop is built around a dual-compensated charge
pump, whose servo amplifiers hold the up and down currents equal to a resistor-defined reference
as the tuning voltage moves. A standby state that keeps the band code and relocks fast is part of
the design; its logic is not written yet.

This is the first loop: every analog block exists as a transistor circuit, and the loop locks at
the typical corner. The loop bench also passes at ff_cold; ss_hot is not brought up yet. Nothing
is drawn yet.

## Block diagram

```
 ref_p/ref_n -> ref_buffer -> pfd -> cp_dual -> loop_filter -> vtune -> vco --+--> out_buffer -> clk_p/clk_n
 312.5 MHz                   ^  up/dn   ^ vref_cp        c0, cp <- vtune_preset |
                             |          |                  +--> vtune_window    +--> div_front (/2)
                             |       ladder (vdd)                                      |
                             |       bias (vcc): vb_cml and the vdd-side currents   cml_div2 x3 (/8)
                             |                                                         |
                             +------------ fb <- tspc_div2 (/2) <- cml2cmos <----------+
```

The oscillator, the CML dividers, the output buffer and the bias core run from vcc = 2.5 V. The
reference buffer, detector, pump, TSPC stage, comparators and logic run from vdd = 1.2 V. Each
block is one subcircuit in `ip/`; `ip/divider.sp` and `ip/pll_analog.sp` only instantiate them.
The datasheet (`doc/datasheet.md`) gives the ports and the block figures.

## Results

The loop figures come from the loop bench (`model/loop_bench.py`), run by hand at each corner
(`make CORNER=...`) on the schematic. Where a figure is the model's, the model's parameters were
measured on the schematic in the same run. Pending rows are listed with their reasons in
`signoff/pending`.

| row | limit | figure | run | source | status |
|---|---|---|---|---|---|
| lock_typical_ratio | 32 | 32 | ten-cycle run, tt | schematic | met |
| lock_typical_correction | 0.5 to 2 | 1.20 | ten-cycle run against the model, tt | schematic and model | met |
| lock_typical_settled | at most 2 ps | 0.0018 ps | settling run, tt | schematic, fitted oscillator | met |
| lock_typical_frequency | within ±100 ppm | 0.018 ppm | settling run, tt | schematic, fitted oscillator | met |
| power | at most 50 mW at tt | 33.7 mW | ten-cycle run, tt | schematic | met |
| model_agreement | at most 20% | 22.0% at tt, 13.5% at ff_cold | settling run from a 100 ps step against the model | model against schematic | pending (unmet at tt, not run at ss_hot) |
| lock_ratio | 32 at every corner | 32 at tt and ff_cold | ten-cycle run | schematic | pending at ss_hot |
| lock_correction | 0.5 to 2 at every corner | 1.20 at tt, 1.17 at ff_cold | ten-cycle run | schematic and model | pending at ss_hot |
| lock_settled | at most 2 ps at every corner | 0.0018 ps at tt, 0.00009 ps at ff_cold | settling run | schematic, fitted oscillator | pending at ss_hot |
| lock_frequency | within ±100 ppm at every corner | 0.018 ppm at tt, 0.0009 ppm at ff_cold | settling run | schematic, fitted oscillator | pending at ss_hot |
| vtune_10g, vtune_10g3125 | 0.3 to 0.9 V | not measured by its bench (the loop bench locks 10.0 GHz at 0.707 V in band 8 at tt) | model bench, not built | | pending |
| band_overlap | at least 30% | not measured by its bench (`benches/vco_tb.sp` gives 47% at tt and 38% at ss_hot) | model bench, not built | | pending |
| random_jitter | at most 1.5 ps (stretch 1.2 ps) | not estimated yet | model bench, not built | | pending |
| deterministic_jitter | at most 2 ps | not estimated yet | model bench, not built | | pending |
| bandwidth | 3 to 6 MHz | not measured by its bench (the loop bench's model gives 4.38 MHz at the tt lock point) | model bench, not built | | pending |
| phase_margin | at least 50 deg | not measured by its bench (the loop bench's model gives 62.0 deg at the tt lock point) | model bench, not built | | pending |
| relock | at most 1.5 us | not simulated | model bench and logic, not built | | pending |
| cold_lock (stretch) | at most 4 us | not simulated | model bench and logic, not built | | printed only |
| output_swing | at least 400 mV | not measured by its bench (`benches/out_buffer_tb.sp` gives 592 mV at tt, 565 mV at ss_hot) | model bench, not built | | pending |
| reference_spur | at most -42 dBc | not measured | pump bench, not built | | pending |
| static_phase_error | within ±10 ps | not measured by its bench (the settling run settles 5.3 ps late at tt, 1.3 ps at ff_cold) | pump bench, not built | | pending |
| static_phase_error_mismatch | within ±10 ps, 10 samples | not measured | pump bench, not built | | pending |
| pump_current_matching | at most 2% | not measured by its bench (`benches/cp_dc_tb.sp` gives 1.07% worst, at ss_hot) | pump bench, not built | | pending |
| logic_bench, logic_cases, logic_reset | 0 failures, 7 cases, 0 unknown bits | not run | logic bench, not built | | pending |
| flow_routing, flow_setup/hold slow/fast | 0 violations, no negative slack | not run | flow, not built | | pending |

## Setting up

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the `signoff`
command on the path. Both commands install the Python packages they use.

```
make          # run the loop bench at typical and print its rows
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make CORNER=ss_hot` runs the loop bench at another corner, `make lock-full` runs the whole loop
on transistors from a 100 ps phase error (outside CI), and `make plots` redraws the plots in
`doc/plots/` from the last typical run.

## Sign-off

The project's sign-off is the `signoff` command, which the project needs but does not contain.
`make test` runs `signoff run` on `signoff/tauwake.toml`. Only a last line of SIGNOFF PASS is
signed off. While rows are open, the verdict is SIGNOFF OPEN, and every open row is listed with
its reason in `signoff/pending`, which CI prints.

## CPU time

The loop bench prints the CPU seconds of each simulation it runs. At tt it took 1747 s in all
(29 minutes, over the 20-minute aim), measured while another loop bench shared the machine:

| simulation | CPU s at tt |
|---|---|
| start points (vcc sweeps, with failed attempts) | 341 |
| band search, two 3 ns runs | 98 |
| oscillator and divider fit, three 8 ns runs | 251 |
| filter and pump measurements | 2 |
| reference path, two cycles | 4 |
| settling run, 420 reference cycles | 395 |
| two 9 ns start runs that trim vtune and find the first feedback edge | 247 |
| ten-cycle run, every block on transistors | 409 |

At ff_cold the same bench took 1425 s. The whole loop on transistors from a phase error
(`make lock-full`, 420 cycles) was not run; at the ten-cycle run's rate of about 40 CPU seconds a
reference cycle it would need about 4.7 CPU hours a corner, which is why CI uses the two shorter
runs instead.

![Settling run against the model, and the ten-cycle run](doc/plots/lock_transient.png)

The plots are drawn by `make plots` (`model/plots.py`) from the tt run's files.

## Files

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file |
| `benches/` | block testbenches, the loop decks and the behavioural oscillator |
| `model/` | the loop model, the measurements and the loop bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |
| `tests/` | unit tests of the model and the measurements |
