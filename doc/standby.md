# Standby and wake on transistors

`make standby` takes the whole loop on transistors through standby and wake at tt, driven by the
control logic's own sequence, and compares the first cycles of relock with the loop model. It runs
outside CI and takes about 40 CPU minutes on one core. By default it locks at 10.0 GHz in the band
whose lock point lies in the high zone, above 0.7 V, where the wake presets vtune to 0.8 V;
`STANDBY_ZONE=centre` takes the band nearest the window's centre instead. `CORNER=...` selects
another corner, which has not been run. Its results go to `runs/standby/<corner>/`, and
`standby.json` there keeps the figures and the cycle-by-cycle record. `python3 -m
model.standby_run --report-only` measures the waveforms of the last run again without simulating.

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

The run of record was made on the circuits, logic and benches of commit 185f951 (schematic, with
the extracted div_front), with the window comparators on c0, the monitor's arming at the first
lock, the bias wait of 96 cycles and the pump's fast wake from power-down in place. The logic has
since changed in the monitor's arming and hold after a wake, which the override keeps out of this
run; the run was not made again. At tt the two output rates lock
at 0.545 and 0.551 V in bands 7 and 10, and the band below each locks at 0.890 and 0.897 V. No
band at tt puts a lock point between the high zone's 0.7 V and the window comparator's 0.85 V, so
the run holds band 6 at 0.889 V through the override. The search itself would not pick that band,
and C0 at that lock point sits above vt_hi. Without the override, a wake arms the window monitor
at the release, and it would step the band once C0 had held vt_hi for two ctrl_clk cycles. The
override stops the monitor in this run.

| figure | value |
|---|---|
| band, fitted lock point, Kvco | 6, 0.889 V, 288 MHz/V |
| zone at standby entry (logic and transistor comparators) | high, preset level 0.8 V |
| detector reset at entry, within the reference period | 0.566 |
| vtune at entry and at wake | 0.899 V, 0.891 V |
| tank at the end of the entry part | 4 nV |
| oscillator at half its swing after en_vco rises | 11.6 ns |
| preset level (vp_hi) and vtune at the release | 0.8003 V, 0.7974 V |
| vtune within 2 mV of its release value after preset rises | 146 ns |
| tank drift before the dividers start | -0.45 ppm/ns |
| tank frequency before the dividers start, as simulated | -4944 ppm |
| tank frequency at the preset level after the release, as simulated | -6042 ppm |
| the same, step-corrected | -3124 ppm |
| pump currents in lock before standby (Iup, Idn) | 379.3 uA, 379.8 uA |
| largest pump current change through standby and preset | 2.96% |
| largest pump current change in the relock cycles | 3.22% |
| `run` after the ref edge at the detector | 307 ps |
| detector release, within the reference period | 0.567 |
| detector release after the wake | 101.43 reference cycles |
| logic's sequence with the transistors' feedback edges | identical |
| window flags (vt_hi, vt_lo) in the 16 relock cycles | neither raised |
| c0 and vtune over the 16 relock cycles | 0.798 to 0.815 V, 0.807 to 0.932 V |
| band held by the logic from the standby request to the end | 6 throughout |
| frequency over the last four relock cycles (transistors, model) | -2460 ppm, -1613 ppm |
| largest difference between transistors and model, cycles 1 to 16 | 28.6 ps |
| model relock from this start, after the first compare and after the wake | 0.64 us, 0.97 us |
| CPU seconds (wake part, entry, park, the rest) | 2246 (1883, 168, 54, 142) |
| wall time | 38 minutes |

Detector error of each compare after the release, feedback minus reference:

| cycle | transistors (ps) | model (ps) |
|---|---|---|
| 1 | 158.1 | 160.6 |
| 2 | 175.8 | 178.5 |
| 3 | 192.4 | 194.7 |
| 4 | 208.1 | 209.4 |
| 5 | 223.0 | 222.6 |
| 6 | 237.0 | 234.6 |
| 7 | 250.2 | 245.5 |
| 8 | 262.5 | 255.4 |
| 9 | 274.1 | 264.4 |
| 10 | 284.9 | 272.5 |
| 11 | 294.9 | 279.9 |
| 12 | 304.3 | 286.6 |
| 13 | 313.0 | 292.7 |
| 14 | 321.1 | 298.1 |
| 15 | 328.7 | 303.0 |
| 16 | 335.9 | 307.3 |

The rest of the CPU time went to the band table, the power-up, the fit run and the block
measurements. Icarus took under 0.1 s.

Two earlier runs, both in the low zone in band 7 at 0.435 V and before the tap string, were made on
commits e82d242 and dff80ee. The first found the tank drifting by -16.9 ppm/ns through the preset,
because the vco then cut its level ladder in standby (note Standby: the oscillator drifts through
the wake's preset). The second, with the ladder kept on, drifted by -0.27 ppm/ns, and its
transistors and model stayed within 7.4 ps of each other over the 16 relock cycles. A first try of
the run of record stalled in the loop's power-up at 0.89 V (note Standby run: power-up stalled in
the high zone).

## Reading the results

The sequence does what the standby controller is meant to do. The detector's reset rises and
falls near the middle of the reference period, the dividers restart 0.31 ns after a reference
edge, and the preset lands within 2.8 mV of its level. The tank held its frequency through the
preset to within 0.45 ppm/ns.

C0 rose only from 0.798 to 0.815 V in the 16 relock cycles, while vtune, which carries the pump's
proportional step, went up to 0.932 V. vtune's cycle mean passed vt_hi's trip point in the fifth
cycle and stayed above it. On C0 neither flag was raised. In this band the lock point itself lies
above vt_hi, so C0 will set the flag too as it nears 0.889 V, later than the run shows. Without
the override the monitor, armed since the release, would then step the band, as the logic bench's
wakes after a drift from 0.84 to 0.86 V and from 0.34 to 0.32 V do in the plant. At lock points
of 0.84 and 0.34 V, inside the window, C0 stays below the trip points through the pull-in, as the
logic bench's wakes there show in the plant; with the lock point at the window's edge and a 500 ps
first error, C0 can hold a flag long enough for the monitor to step the band, as 4, 2 and 4 of the
model's wakes at tt, ss_hot and ff_cold do (note Window monitor: a wake after a drift past a
window edge).

The pump's currents follow the output's voltage. At the 0.8 V preset Iup sits 3.0% and Idn 2.0%
above their values in lock at 0.889 V, and they come back as vtune returns, so the 2.96% and 3.22%
changes are the pump's output conductance and not its wake. en_cp stays high through standby, and the pump
has no wake of its own there.

The tank starts 3124 ppm below the target, since the preset sits 89 mV under the lock point, so
the detector's error grows for the 16 cycles while the loop pulls the tank up. The model follows
the transistors to within 3 ps over the first six cycles and then falls behind by up to 28.6 ps
(8.5% of the error) by cycle 16. Its relock from this start is 0.97 us after the wake.

Three effects of the simulation itself must be kept apart from the circuit:

- At 3 ps steps the tank runs 0.3% slow, so the loop in this run pulls toward a tuning voltage
  about 0.09 V above the real lock point, and its relock is longer than the chip's at tt. The
  model is given the simulated frequency so that both start alike.
- A transient has no noise. The tank starts from the run's own residue about 12 ns after
  en_vco, once the core's bias is up. Judging from its growth rate in this run, device noise
  would start it roughly a nanosecond sooner.
- The relock shown is 16 cycles long. The relock time is the model's.
