# Pump bench

The pump bench (`model/pump_bench.py`, bench `pump`) measures the static phase error, the current matching and the reference spur on the schematic. Each figure comes from its own decks:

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

The pump deck's own operating point still needs dynamic gmin stepping at every corner, about 3 CPU s a run. A `.nodeset` on the detector's reset state and the reference buffer did not change that, and the pump's servo loops were not given starting values.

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

These come from `signoff sim signoff/tauwake.toml pump --corner CORNER` with the pump as it now stands (schematic). The spur's worst sideband is the reference rate itself at every corner.

| corner | zero-charge offset at 0.3 / 0.6 / 0.9 V (ps) | worst current mismatch | reference spur | CPU |
|---|---|---|---|---|
| tt | -1.67 / -0.33 / +0.82 | 0.356% at 0.9 V | -73.9 dBc at 0.6 V | 124 s |
| ss_hot | +0.25 / +1.59 / +0.84 | 0.724% at 0.9 V | -77.6 dBc at 0.6 V | 111 s |
| ff_cold | -2.71 / -1.65 / -1.28 | 0.251% at 0.35 V | -68.9 dBc at 0.9 V | 136 s |

The spur runs at the zero-charge offset left at most 0.44 fC a cycle (tt, 0.9 V), about 1 ps, and the dump node sat 1.9 to 8.8 mV above out. The vtune ripple at the reference rate was 0.13 to 0.57 mV with the tuning port left off. Band 15 gave 65 to 416 MHz/V. A mismatch sample takes 38 to 55 CPU s at tt.
