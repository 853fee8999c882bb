# Pump bench

The pump bench (`sim/pump_bench.py`, bench `pump`) measures the static phase error, the current matching and the reference spur on the schematic. Each figure comes from its own decks:

| deck | what it gives |
|---|---|
| `benches/pump_bias.sp` | the bias block's ib_cp current after a 1 us supply ramp (3 us, gear, `uic`) |
| `benches/pump_paths.sp` | the reference path's delay minus the feedback path's delay, from the sources to the detector's inputs |
| `benches/pump_lock.sp` | the reference buffer and `tspc_div2` (clocked at 625 MHz from a kit buffer) into the detector, the pump and the loop filter, with the feedback moved by a set offset in each reference cycle |
| `benches/pump_vco.sp` | the tank frequency of band 15 at 0.05 V either side of 0.3, 0.6 and 0.9 V, vco and coil alone |
| `benches/pump_match.sp` | Iup and Idn into out held at 0.3 to 0.9 V, one pump with up held and one with dn held |

The static phase error is the offset (fb minus ref, at vdd/2 on the detector's inputs) at which the net charge into the filter over one reference cycle is zero. At each of 0.3, 0.6 and 0.9 V, cycles 1 to 3 of a run sit at 0, +10 and -10 ps from the aligned edges, and a straight line through their charges gives the zero. Cycle 0 lets the pump settle after the detector's release. The spur run then holds every cycle at that offset and reads the vtune ripple at 1, 2 and 3 times the reference rate over cycles 1 to 4. The spur is the narrow-band FM sideband 20 log10(Kvco A / (2 fm)), worst over the levels and harmonics. Both choices make the spur read high: band 15 has the highest gain, and the tuning port's 0.6 to 0.9 pF is left off vtune, so R3 works against C3 alone. A mismatch sample (SIGNOFF_SEED set) runs the bias, path and offset runs only.

## Start

### What failed

A deck with the bias block and the pump stopped in its operating point with NaN at every node, at tt, and again at tt and ss_hot with the bias block's own settled state (from a ramp) held as `.ic` on its nodes. Given as `.nodeset`, the same state let the bias block alone solve directly at tt but not at ss_hot, where it still went through the self-heating NaN and gmin stepping.

### Cause

This is the npn13G2 start described in the note Loop: operating point of the whole loop. ngspice starts every junction at its critical voltage from the 27 C saturation current, and the first iterate runs the self-heating node away, whatever the node voltages are held at.

### Fix

The bias block runs alone from a supply ramp with `uic` (`benches/pump_bias.sp`, about 2 CPU s), loaded by the pump's bias diode and the other blocks' diodes. Its ib_cp current at the end of the ramp goes into the pump decks as a current sink of that value. The bench fails if the current still moves by 0.1% over the last 0.5 us. The pump takes only this current from the bias block, and its output resistance does not enter.

The pump deck's own operating point still needs dynamic gmin stepping at every corner, about 3 CPU s a run. A `.nodeset` on the detector's reset state and the reference buffer did not change that, and the pump's servo loops were not given starting values. Only the first lock run of each bench run now goes through it (see CPU time below).

## Time step

### What failed

With trapezoidal steps of at most 10 ps (reltol 1e-3) the offset deck took 80 CPU s at tt for 35 ns, more than the 3 minutes a corner allows for seven such runs. Longer maximum steps moved the answer. The zero-charge offset at tt and 0.6 V, from the charge at one offset and a slope of 0.39 fC/ps, was:

| steps (trtol 7 unless given) | zero-charge offset (ps) | CPU for 35 ns (s) |
|---|---|---|
| 5 ps, reltol 1e-4 | -4.38 | not kept |
| 10 ps | -4.35 | 80 |
| 20 ps | -5.1 | 64 |
| 50 ps | -9.3 | 52 |
| 50 ps, reltol 3e-3 | -5.0 | 35 |
| 20 ps, trtol 1 | -4.42 | 37 (KLU) |
| 50 ps, trtol 1 | -4.54 | 35 (KLU) |
| 100 ps, trtol 1 | -4.64 | 35 (KLU) |

These are hand runs of an early version of `benches/pump_lock.sp` on the schematic before the pump was changed.

### Cause

The net charge is the small difference of two 60 fC pulses. With the default trtol of 7, the local truncation error lets the step grow through the ends of the pulses, and a maximum step short enough to hide that makes every quiet part of the cycle as expensive as an edge.

### Fix

The deck holds the step to its local error with trtol=1 and allows 50 ps between edges. The matrix is factored by KLU, which halved the time with the same figures (33.8 against 64.2 CPU s at 20 ps). The operating point of this deck solves under KLU at tt, ss_hot and ff_cold. A run is four or five reference cycles.

## Results

These come from `signoff sim signoff/tauwake.toml pump --corner CORNER` with the pump as it stood when the bench was built (schematic), before the oscillator's bank was re-sized (commit a668a3d) and the drawn vco's extraction took its place. The spur and the band 15 gains below are therefore out of date, and the README's results table gives the current ones. The spur's worst sideband is the reference rate itself at every corner.

| corner | zero-charge offset at 0.3 / 0.6 / 0.9 V (ps) | worst current mismatch | reference spur | CPU |
|---|---|---|---|---|
| tt | -1.67 / -0.33 / +0.82 | 0.356% at 0.9 V | -73.9 dBc at 0.6 V | 124 s |
| ss_hot | +0.25 / +1.59 / +0.84 | 0.724% at 0.9 V | -77.6 dBc at 0.6 V | 111 s |
| ff_cold | -2.71 / -1.65 / -1.28 | 0.251% at 0.35 V | -68.9 dBc at 0.9 V | 136 s |

The spur runs at the zero-charge offset left at most 0.44 fC a cycle (tt, 0.9 V), about 1 ps, and the dump node sat 1.9 to 8.8 mV above out. The vtune ripple at the reference rate was 0.13 to 0.57 mV with the tuning port left off. Band 15 gave 65 to 416 MHz/V. A mismatch sample takes 38 to 55 CPU s at tt.

## CPU time

A lock run of `benches/pump_lock.sp` spends its CPU in three parts. In a hand run of the deck of tt sample 1 at 0.3 V with `rusage all`, ngspice took about 1.1 s to read and expand the netlist (mostly the kit's MOS subcircuits), 1.4 s for the operating point and 4.0 s for the transient of 728 accepted and 150 rejected steps. The transient has little to give. Its steps crowd at the clock and reference edges every 0.8 ns, and the measured windows cover cycles 1 to 3 without a gap. The last window ends 79 ps (ss_hot sample 7) to 363 ps (ff_cold) before the stop, with 3 to 16 steps after it, and the 0.95 ns before the detector's release hold about 32 steps. Cycle 0 must stay, because its feedback edge is the divider's first. Over the 99 sweeps of the old bench it sat -2.7 to +2.1 ps from the edge of cycle 1 and put -1.3 to +0.6 fC more into the filter. A mismatch sample runs the bias and path decks and three lock runs, so the operating point was about a fifth of its CPU.

### Operating point

From nothing, Newton's method fails at once (KLU reports a singular matrix at `xcp.xa1_zero`) and dynamic gmin stepping takes about 1230 iterations. In hand runs with a `.nodeset` from a solved operating point, Newton converged in about 30 iterations only when the nodes of both the pump (its servo amplifiers' inner nodes included) and `tspc_div2` were given. Either group alone still ended in gmin stepping. With both groups, a start from another corner or level, scaled with vdd, converged as well.

The bench therefore starts each lock run after the first from the operating point that ngspice printed for an earlier one. The sweep at 0.6 V starts from the sweep at 0.3 V, the sweep at 0.9 V from the one at 0.6 V, and each spur run from the sweep at its own level. The `.nodeset` covers every node that the deck's own `.ic` and `.nodeset` leave free, and the log names the run it came from (`running sweep_600 from the operating point of sweep_300`). A sample now runs gmin stepping once instead of three times, and the nominal run once instead of six times. The deck is unchanged, so every sample keeps its draws.

Three other changes were measured and not made. Running the three levels in one ngspice session with `alterparam` and `reset` kept the sample's draws (the 0.6 V charges of tt sample 1 matched the separate run in every printed digit), but `reset` reads and expands the netlist again, which saved only about 0.3 s a level, and every level still went through gmin stepping. A `gminfactor` of 3, 30 or 100 cut the stepping from 1231 to between 844 and 1020 iterations. The pump state of a lock run as a `.nodeset` for `benches/pump_match.sp` left its gmin stepping in place.

### Numerical scatter

A different start moves the operating point within Newton's tolerance, and the transient then takes slightly different steps. The offsets and charges of this deck scatter by up to about half a picosecond and half a femtocoulomb under any such change. The old decks, run by hand with numerically neutral changes, gave these zero-charge offsets (ps):

| run | as in the bench | print step 1.01 ps | reltol 0.999e-3 | new bench |
|---|---|---|---|---|
| tt nominal, 0.9 V | +0.65 | +1.14 | +0.45 | +1.36 |
| tt sample 5, 0.6 V | -1.07 | -0.86 | -1.43 | -0.84 |
| ss_hot sample 3, 0.9 V | +2.09 | +2.09 | +2.07 | +2.41 |
| ss_hot sample 8, 0.6 V | -4.42 | -4.92 | -5.30 | -4.91 |

The tt deck at 0.9 V also gave +1.18 ps when started from its own operating point. You should therefore read the zero-charge offset to about ±0.5 ps and the charge slope to about 5%. The level that still starts from nothing (0.3 V) gives the same figures as before to every printed digit.

### Results

Both versions of the bench were run side by side with `signoff sim signoff/tauwake.toml pump --corner CORNER -j 1`, one corner after the other, on one core each. The old one is commit d824955, run from a copy of that commit, and the new one commit a460e41. Between none and three other ngspice runs shared the 8 cores (mostly none or one, load average about 3). Every cell is simulated from its schematic except the vco, whose extracted layout (`build/extracted/vco_reduced.spice`) gives the oscillator gain and so only the reference spur. An earlier pair of runs with two cores each, on a busier machine, gave the same figures to every printed digit. The CPU of one run varied by about 20% with the load, so compare the sums rather than single runs.

CPU of the nominal run (s), before and after:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias | 0.9, 0.8 | 1.0, 1.4 | 1.0, 1.0 |
| paths | 1.3, 1.2 | 1.3, 1.5 | 1.1, 1.2 |
| sweep at 0.3 / 0.6 / 0.9 V | 7.7 / 8.3 / 8.7, 6.2 / 5.2 / 5.2 | 5.3 / 6.2 / 5.9, 5.6 / 4.1 / 4.5 | 6.5 / 7.3 / 7.2, 7.0 / 5.1 / 5.1 |
| spur at 0.3 / 0.6 / 0.9 V | 8.1 / 8.9 / 7.3, 8.4 / 10.2 / 6.7 | 6.9 / 7.0 / 6.2, 5.7 / 5.0 / 6.5 | 7.7 / 8.4 / 7.7, 6.0 / 5.6 / 5.5 |
| oscillator | 5.4, 5.6 | 6.8, 6.6 | 5.9, 5.9 |
| match | 3.0, 2.8 | 2.8, 4.2 | 3.8, 4.3 |
| whole run | 59.6, 52.3 | 49.4, 45.1 | 56.6, 46.7 |

CPU of a mismatch sample (s), mean over the ten samples before and after:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias | 1.12, 0.97 | 1.01, 0.95 | 1.06, 0.97 |
| paths | 1.46, 1.37 | 1.41, 1.33 | 1.29, 1.26 |
| sweep at 0.3 V | 6.75, 6.44 | 5.79, 5.81 | 7.12, 6.95 |
| sweep at 0.6 V | 7.17, 5.03 | 6.23, 4.47 | 8.09, 5.22 |
| sweep at 0.9 V | 7.27, 5.09 | 6.28, 4.36 | 7.71, 5.33 |
| one sample, range | 21.3 to 28.0, 17.6 to 20.5 | 19.1 to 22.9, 15.7 to 18.3 | 22.9 to 31.3, 18.3 to 22.0 |
| ten samples | 237.7, 189.0 | 207.2, 169.2 | 252.7, 197.3 |

The whole bench (nominal and ten samples) took 297, 257 and 309 CPU s at tt, ss_hot and ff_cold before, and 241, 214 and 244 s after. That is 863 s against 700 s in all (19% less), and the fault `pump_matching`, which reruns the nominal bench at the three corners, falls from 166 to 144 s.

Nominal figures before and after:

| corner | zero-charge offset at 0.3 / 0.6 / 0.9 V (ps) | charge slope at 0.9 V (uA) | reference spur (dBc) | worst current mismatch |
|---|---|---|---|---|
| tt | -1.67 / -0.33 / +0.65, -1.67 / -0.31 / +1.36 | 420.2, 393.4 | -68.34, -68.36 | 0.356%, 0.356% |
| ss_hot | +0.29 / +1.61 / +0.85, +0.29 / +1.60 / +0.85 | 405.4, 405.4 | -70.75, -70.75 | 0.723%, 0.723% |
| ff_cold | -2.73 / -1.65 / -1.21, -2.73 / -1.65 / -1.19 | 463.3, 463.2 | -66.75, -66.75 | 0.251%, 0.251% |

The charge slope at 0.3 and 0.6 V moved by at most 0.3 uA. The spur sits 2 to 7 dB above the Results table at every corner, with its worst sideband at 0.9 V, and band 15 now gives 350 to 511 MHz/V over the corners against 65 to 416 MHz/V there. The vco's bank was changed after that table was made.

Static phase error of each mismatch sample (ps), before and after:

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt before | +1.54 | +15.27 | -2.71 | +4.26 | -2.19 | -10.30 | -15.62 | -6.98 | +4.53 | -4.29 |
| tt after | +1.54 | +15.27 | -2.71 | +4.27 | -2.19 | -10.29 | -15.59 | -6.95 | +4.54 | -4.29 |
| ss_hot before | +3.89 | +21.75 | +2.09 | +4.52 | +1.26 | -13.35 | -18.80 | -7.69 | +5.98 | +1.93 |
| ss_hot after | +3.89 | +21.69 | +2.41 | +4.45 | +1.26 | -13.34 | -18.79 | -7.68 | +5.98 | +1.93 |
| ff_cold before | -2.96 | +9.48 | -3.93 | -3.43 | -2.73 | -9.21 | -14.30 | -9.08 | -3.44 | -5.80 |
| ff_cold after | -2.96 | +9.49 | -3.93 | -3.43 | -2.73 | -9.20 | -14.26 | -9.06 | -3.44 | -5.80 |

Seven samples are outside ±10 ps in both versions, the same ones. The largest moves were +0.32 ps in the static phase error (ss_hot sample 3, at 0.9 V), -0.50 ps in a zero-charge offset at another level (ss_hot sample 8, 0.6 V) and -16.8 uA in a charge slope (tt sample 5, 0.6 V).
