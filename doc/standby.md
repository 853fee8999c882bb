# Standby and wake on transistors

`make standby` takes the whole loop on transistors through standby and wake at tt, driven by the
control logic's own sequence, and compares the first cycles of relock with the loop model. It runs
outside CI and takes about 1.5 CPU hours on one core. `CORNER=...` selects another corner, which
has not been run. Its results go to `runs/standby/<corner>/`, and `standby.json` there keeps the
figures and the cycle-by-cycle record. `python3 -m model.standby_run --report-only` measures the
waveforms of the last run again without simulating.

## How the run works

The logic is not simulated inside ngspice. benches/standby_sequence_tb.sv runs `tauwake_ctrl` in
Icarus at the start of every run. It takes the loop's band through the override register, locks on
an ideal feedback divider whose first edge comes as late after `run` as in the run's own fit,
requests standby four ref/4 clock cycles after lock, clears the request eight ref/4 cycles after
the oscillator has parked (48 reference cycles with the oscillator off in all), and stops 18
reference cycles after the detector's release. The zone comparators are
given the levels that the run's starting tuning voltage selects, and the run checks them against
the transistor comparators at standby entry. Every change of the logic's outputs goes to
`sequence.csv`.

The logic's clock is the buffered reference. Each recorded output edge is therefore placed on the
matching edge of the transistor ref node, rising or falling, plus the clock-to-output delay of the
flops that launch it. That delay is 0.18 ns for `run` and `pfd_rst`, which leave flops on the
reference, and twice that for the outputs of the ref/4 domain, whose clock is itself a flop's
output. The figure is from the kit's typical liberty for sg13g2_dfrbp_1 at its smallest load. The
edges drive sg13g2_buf_1 cells into pll_analog, as in the loop bench.

The run has three parts, each started from the node voltages at the end of the one before
(`wrnodev` at a `stop`). Every hand-over falls where the reference is low and the tank is at rest.

| part | from | to | integration |
|---|---|---|---|
| entry | the loop bench's power-up, started in lock as its ten-cycle run | two reference cycles after `run` falls | trap, 3 ps |
| park | the entry's end | the reference cycle before the wake's first control edge | gear, up to 100 ps |
| wake | the park's end | 16 reference cycles after the detector's release | trap, 3 ps |

After the run, the feedback edges of the wake part are played back into the logic in Icarus, and
the logic must drive exactly the recorded sequence. The run fails otherwise.

The model (`model/loop.py`) is built from the pump, charge, filter and tuning-port measurements of
the same run. It starts from the first detector error after the release and from the tank's
frequency at the preset level once the dividers and the output buffer run, read in cycles 2 to 4
after the release with the loop's own tuning moves taken out at the fitted gain.

## Results at tt

Two runs were made, both on the schematic with the extracted div_front. The first, of commit
e82d242, found the tank drifting through the preset, and the note "Standby: the oscillator drifts
through the wake's preset" gives the cause. The second, of commit dff80ee, includes that note's
change to the vco, which was later taken out again because it broke the loop's power-up at tt, so
the first run shows the design as it stands. The relock in both runs was made before the
detector's reset request passed a rising-edge stage, which now moves the release one reference
cycle later. The first run's waveforms were measured again with `--report-only` by the
second run's code, so both columns are read alike. Frequencies read "as simulated" carry the
0.3% phase lag of 3 ps trapezoidal steps, and the step-corrected ones are the circuit's.

| figure | first run, ladder cut in standby | second run, ladder kept on |
|---|---|---|
| band, fitted lock point, Kvco | 7, 0.435 V, 321 MHz/V | same |
| zone at standby entry (logic and transistor comparators) | low, preset level 0.4 V | same |
| detector reset at entry, within the reference period | 0.566 | 0.566 |
| vtune at entry and at wake | 0.445 V, 0.422 V | 0.445 V, 0.435 V |
| tank at the end of the entry part | 4 nV | 4 nV |
| oscillator at half its swing after en_vco rises | 11.9 ns | 11.5 ns |
| preset level (vp_lo) and vtune at the release | 0.4030 V, 0.4043 V | 0.4030 V, 0.4025 V |
| vtune within 2 mV of its release value after preset rises | 261 ns | 162 ns |
| tank drift before the dividers start | -16.9 ppm/ns | -0.27 ppm/ns |
| tank frequency before the dividers start, as simulated | -876 ppm | -3369 ppm |
| tank frequency at the preset level after the release, as simulated | -2693 ppm | -4131 ppm |
| the same, step-corrected | +255 ppm | -1196 ppm |
| pump currents in lock before standby (Iup, Idn) | 394.5 uA, 392.8 uA | same |
| largest pump current change through standby and preset | 0.92% | 0.92% |
| largest pump current change in the relock cycles | 2.73% | 0.37% |
| pump currents within 2% of lock for good, after the wake | 342 ns | from the start |
| `run` after the ref edge at the detector | 314 ps | 314 ps |
| detector release, within the reference period | 0.567 | 0.567 |
| detector release after the wake | 100.43 reference cycles | same |
| logic's sequence with the transistors' feedback edges | identical | identical |
| frequency over the last four relock cycles (transistors, model) | -4204 ppm, -4071 ppm | -1715 ppm, -1385 ppm |
| largest difference between transistors and model, cycles 1 to 16 | 11.0 ps | 7.4 ps |
| model relock from this start, after the first compare and after the wake | 0.65 us, 0.97 us | 0.66 us, 0.98 us |
| CPU seconds (wake part, entry, park, the rest) | 5284 (4374, 484, 119, 307) | 4741 (4018, 353, 95, 275) |
| wall time | 89 minutes | 79 minutes |

Detector error of each compare after the release, feedback minus reference:

| cycle | first run, transistors (ps) | first run, model (ps) | second run, transistors (ps) | second run, model (ps) |
|---|---|---|---|---|
| 1 | -195.8 | -194.6 | 46.5 | 48.3 |
| 2 | -186.4 | -184.4 | 59.7 | 61.0 |
| 3 | -175.3 | -172.4 | 71.9 | 73.1 |
| 4 | -162.7 | -158.8 | 83.4 | 84.5 |
| 5 | -149.2 | -144.2 | 94.4 | 95.2 |
| 6 | -135.1 | -128.9 | 104.5 | 105.1 |
| 7 | -120.6 | -113.2 | 114.1 | 114.3 |
| 8 | -105.8 | -97.3 | 123.0 | 122.8 |
| 9 | -91.0 | -81.6 | 131.4 | 130.6 |
| 10 | -76.3 | -66.1 | 139.2 | 137.8 |
| 11 | -61.6 | -50.9 | 146.5 | 144.2 |
| 12 | -47.3 | -36.3 | 153.2 | 150.1 |
| 13 | -33.3 | -22.2 | 159.4 | 155.3 |
| 14 | -19.4 | -8.8 | 165.1 | 160.0 |
| 15 | -6.0 | 4.0 | 170.4 | 164.2 |
| 16 | 6.8 | 16.0 | 175.2 | 167.8 |

The rest of each run's CPU time went to the band table, the power-up, the fit run and the block
measurements. Icarus took under 0.3 s in each.

## Reading the results

The sequence does what the standby controller is meant to do. The detector's reset rises and
falls near the middle of the reference period, the dividers restart 0.31 ns after a reference
edge, and the preset lands within 1.3 mV of its level. en_cp stays high through standby, so the
pump has no wake of its own. Its currents stay within 0.92% of their values in lock from the
standby request until the release. In the first run they then moved by up to 2.7% in the first
relock cycles, while the detector error was near 200 ps, and that, not the wake, set the 342 ns.
The run did not save the pump's dump node, so the cause of that move was not traced here. The
note "Pump charge after the detector's reset" describes how long pulses pull the dump node away
from out. In the second run, whose errors stay under 180 ps, the currents moved by 0.37% at most.

In the first run the tank did not hold its frequency during the preset, because the vco cut its
level ladder in standby. With the ladder kept on, the drift fell from -16.9 to -0.27 ppm/ns and
the preset settled in 162 ns instead of 261 ns. The tank then sits 760 ppm lower after the
release than before the dividers start, as the dividers and the output buffer come on. The band
table is measured with both running, so the frequency at the release is the one the preset level
was chosen for: -1196 ppm step-corrected at 0.4025 V, against about -1050 ppm from the fitted lock
point and Kvco.

Three effects of the simulation itself must be kept apart from the circuit:

- At 3 ps steps the tank runs 0.3% slow, so the loop in this run pulls toward a tuning voltage
  about 0.09 V above the real lock point, and its relock is longer than the chip's at tt. The
  model is given the simulated frequency so that both start alike.
- A transient has no noise. The tank starts from the run's own residue about 12 ns after
  en_vco, once the core's bias is up. Judging from its growth rate in this run, device noise
  would start it roughly a nanosecond sooner.
- The relock shown is 16 cycles long. The relock time is the model's.
