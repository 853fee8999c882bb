# tauwake

tauwake is a 10 GHz integer-N charge-pump PLL on IHP SG13G2. It is the transmit clock of a
half-rate serializer at 20 to 20.625 Gb/s, so it makes 10.0 GHz from a 312.5 MHz reference and
10.3125 GHz from 322.265625 MHz with N = 32. Its loop is built around a dual-compensated charge
pump, whose servo amplifiers hold the up and down currents equal to a resistor-defined reference
as the tuning voltage moves. A standby state that keeps the band code and relocks fast is part of
the design; its logic is not written yet.

This is the first loop: every analog block exists as a transistor circuit, and the loop locks at
the typical corner. Nothing is drawn yet, and the other corners are not brought up.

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

RESULTS_TABLE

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

CPU_TABLE

## Files

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file |
| `benches/` | block testbenches, the loop decks and the behavioural oscillator |
| `model/` | the loop model, the measurements and the loop bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |
| `tests/` | unit tests of the model and the measurements |
