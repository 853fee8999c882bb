"""Pump bench"""

import argparse
import math
import os
import re
import sys

import numpy as np

from sim import ngspice, waveforms
from sim.harness import Bench, BenchError, nodeset

FREF = 312.5e6
PERIOD = 1.0 / FREF
LEVELS = (0.3, 0.6, 0.9)
HARMONICS = 3

# Cycle 0 settles the pump after the detector's release; cycles 1 to 3 sit at these offsets from
# the aligned edges, in an order whose net charge leaves the dump node near its level.
SWEEP_OFFSETS = (0.0, 0.0, 10e-12, -10e-12)
SWEEP_CYCLES = (1, 2, 3)
SPUR_CYCLES = (1, 2, 3, 4)
FIRST_EDGE = 2.0e-9
STOP_MARGIN = 0.6e-9

# The pump's charge per picosecond of offset is its current, so a slope outside this range means
# the cycles did not see the detector's linear range.
SLOPE_RANGE = (150e-6, 800e-6)

# oscillator gain: the band of highest gain, and the step either side of each level
GAIN_BAND = 15
GAIN_STEP = 0.05
VCO_STEP = 2e-12
FREQUENCY_LINE = re.compile(r"^\s*f_(\d+)\s*=\s*(\S+)\s*$")
VOLTAGE_LOOP = re.compile(r"(?m)^(\s*foreach mv ).*$")

CURRENT_RANGE = (5e-6, 60e-6)
CHARGE_TRACES = ["i_pump", "ref", "fb", "vtune", "dump_error"]
OPERATING_POINT = "Initial Transient Solution"


class PumpBench(Bench):
    """The loop bench's deck runner, with its own run folder."""

    def __init__(self, corner=None):
        super().__init__(corner, runs="pump")


def stop_time(cycles):
    """End of a run that covers reference cycles 0 to cycles - 1 and the half period after."""
    return FIRST_EDGE + (cycles - 1) * PERIOD + 0.5 * PERIOD + STOP_MARGIN


# parsing and analysis

def edge_pairs(times, ref, fb, vdd):
    """Reference rising crossings and the detector offset (fb minus ref) of each."""
    half = 0.5 * vdd
    ref_edges = waveforms.crossings(times, ref, half, "rise")
    fb_edges = waveforms.crossings(times, fb, half, "rise")
    if len(ref_edges) < 2:
        raise BenchError("fewer than two reference edges")
    return ref_edges, waveforms.edge_offsets(ref_edges, fb_edges)


def cycle_charges(times, current, ref_edges, cycles):
    """Net charge into the filter over each listed cycle, from halfway before its reference edge
    to halfway after."""
    charges = []
    for cycle in cycles:
        if cycle >= len(ref_edges):
            raise BenchError(f"no reference edge of cycle {cycle}")
        centre = ref_edges[cycle]
        charges.append(waveforms.charge(times, current, centre - 0.5 * PERIOD, centre + 0.5 * PERIOD))
    return np.array(charges)


def zero_charge_offset(offsets, charges):
    """Offset of zero net charge on the straight line through (offset, charge), and its slope."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(offsets) < 2 or offsets.shape != charges.shape:
        raise BenchError("need at least two offsets with a charge each")
    if np.ptp(offsets) < 2e-12:
        raise BenchError(f"offsets span {np.ptp(offsets) * 1e12:.2f} ps, too little to fit")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not SLOPE_RANGE[0] < slope < SLOPE_RANGE[1]:
        raise BenchError(f"charge slope {slope * 1e6:.1f} uA is outside the pump's range")
    residual = charges - (slope * offsets + intercept)
    return -intercept / slope, slope, float(np.max(np.abs(residual)))


def ripple_tones(times, vtune, start, stop, harmonics=HARMONICS):
    """Peak amplitude of vtune at the reference rate and its harmonics over [start, stop].

    A straight line is taken out first, so the drift of a residual net charge does not read as
    a tone.
    """
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError("too few points in the ripple window")
    trend = np.polyval(np.polyfit(times[inside], vtune[inside], 1), times)
    return [waveforms.tone_amplitude(times, vtune - trend, harmonic * FREF, start, stop)
            for harmonic in range(1, harmonics + 1)]


def sideband_dbc(kvco, amplitude, frequency):
    """Narrow-band FM sideband of a tone of peak amplitude on the tuning voltage."""
    if kvco <= 0 or amplitude <= 0:
        raise BenchError(f"no sideband from gain {kvco:.3g} Hz/V and amplitude {amplitude:.3g} V")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


def parse_frequencies(log, millivolts):
    """Tank frequency at each listed tuning voltage (mV) from the oscillator deck's f_ lines."""
    found = {}
    for line in log.splitlines():
        match = FREQUENCY_LINE.match(line)
        if not match:
            continue
        mv = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable frequency in '{line.strip()}'") from None
        if mv in found:
            raise BenchError(f"frequency at {mv} mV printed twice")
        if not 5e9 < value < 15e9:
            raise BenchError(f"tank frequency {value:.4g} Hz at {mv} mV is implausible")
        found[mv] = value
    missing = [mv for mv in millivolts if mv not in found]
    if missing:
        raise BenchError(f"no frequency at {missing} mV")
    return found


def mismatch_pct(i_up, i_down):
    i_up = np.asarray(i_up, dtype=float)
    i_down = np.asarray(i_down, dtype=float)
    if len(i_up) == 0 or i_up.shape != i_down.shape:
        raise BenchError("no matched currents")
    if np.any(i_up <= 0) or np.any(i_down <= 0):
        raise BenchError("a pump current is not positive")
    return 200 * np.abs(i_up - i_down) / (i_up + i_down)


def operating_point(log):
    """Node voltages of a transient's operating point, from the table that ngspice prints."""
    lines = log.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.strip() == OPERATING_POINT)
    except StopIteration:
        raise BenchError("the run printed no operating point") from None
    state = {}
    for line in lines[first + 1:]:
        words = line.split()
        if len(words) != 2:
            if state:
                break
            continue
        try:
            value = float(words[1])
        except ValueError:
            continue
        if "#" not in words[0]:
            state[words[0]] = value
    if not state:
        raise BenchError("the operating point table holds no node")
    return state


def held_nodes(text):
    """Nodes that the deck's own .ic and .nodeset lines set."""
    lines = [line for line in ngspice.logical_lines(text)
             if line.lower().startswith((".ic", ".nodeset"))]
    return {node.lower() for node in re.findall(r"v\(([^)]+)\)", " ".join(lines))}


def with_start(text, state):
    """The deck with a .nodeset of another run's operating point on the nodes it leaves free."""
    held = held_nodes(text)
    free = {node: value for node, value in ngspice.startable(state, text).items()
            if node.lower() not in held}
    if not free:
        raise BenchError("no node of the operating point can start this deck")
    return text.replace("\n.control", "\n" + nodeset(free) + "\n.control", 1)


# runs

def bias_current(bench):
    """ib_cp of the bias block after its own supply ramp."""
    log = bench.simulate("bias", "pump_bias.sp")
    values = ngspice.measures(log)
    if "i_bias" not in values or "i_bias_start" not in values:
        raise BenchError("the bias run printed no ib_cp current")
    current, start = -values["i_bias"], -values["i_bias_start"]
    if not CURRENT_RANGE[0] < current < CURRENT_RANGE[1]:
        raise BenchError(f"ib_cp {current * 1e6:.2f} uA is implausible")
    if abs(current - start) > 1e-3 * current:
        raise BenchError(f"ib_cp still moves at the end of the ramp ({start * 1e6:.3f} to "
                         f"{current * 1e6:.3f} uA)")
    return current


def path_skew(bench):
    """Reference path delay minus feedback path delay from the clock source (s)."""
    values = ngspice.measures(bench.simulate("paths", "pump_paths.sp"))
    if "skew" not in values:
        raise BenchError("the path run printed no skew")
    skew = values["skew"]
    if not abs(skew) < 1e-9:
        raise BenchError(f"path skew {skew * 1e9:.3f} ns is implausible")
    return skew


def lock_run(bench, name, level, i_bias, skew, offsets, cycles, start=None):
    """Detector and pump at the given offsets from the aligned edges; the run's traces and its
    operating point.

    start names an earlier run of this deck and gives its operating point, which then starts the
    Newton iterations. From nothing, the pump's operating point needs dynamic gmin stepping (about
    1.3 CPU s at every corner), and from another level's solution about 30 iterations.
    """
    values = {"v_start": level, "i_bias": i_bias, "skew": skew, "t_stop": stop_time(cycles)}
    values.update({f"o{index}": offset for index, offset in enumerate(offsets)})
    text = ngspice.with_klu(bench.deck_text("pump_lock.sp", values))
    if start:
        text = with_start(text, start[1])
    (bench.workdir / "pump_lock.txt").unlink(missing_ok=True)
    origin = f" from the operating point of {start[0]}" if start else ""
    print(f"running {name}{origin}", flush=True)
    log, _ = bench.run_text(name, text)
    path = bench.workdir / f"{name}.txt"
    (bench.workdir / "pump_lock.txt").rename(path)
    return waveforms.read_wrdata(path, CHARGE_TRACES), operating_point(log)


def sweep(bench, level, i_bias, skew, start=None):
    """Zero-charge offset at one tuning voltage from three offsets."""
    name = f"sweep_{round(1000 * level)}"
    (times, traces), state = lock_run(bench, name, level, i_bias, skew, SWEEP_OFFSETS,
                                      len(SWEEP_OFFSETS), start)
    ref_edges, offsets = edge_pairs(times, traces["ref"], traces["fb"], bench.vdd)
    cycles = list(SWEEP_CYCLES)
    charges = cycle_charges(times, traces["i_pump"], ref_edges, cycles)
    chosen = offsets[cycles]
    zero, slope, residual = zero_charge_offset(chosen, charges)
    pairs = ", ".join(f"{offset * 1e12:+.2f} ps {charge * 1e15:+.3f} fC"
                      for offset, charge in zip(chosen, charges))
    print(f"  {level:.1f} V: {pairs}; zero charge at {zero * 1e12:+.2f} ps on a line of slope "
          f"{slope * 1e6:.1f} uA (largest residual {residual * 1e15:.3f} fC)", flush=True)
    # the clock source offset that puts the detector at the zero-charge offset
    lag = float(np.mean(chosen - np.array([SWEEP_OFFSETS[cycle] for cycle in cycles])))
    return {"zero": zero, "slope": slope, "source_offset": zero - lag,
            "start": (name, state)}


def spur(bench, level, i_bias, skew, found):
    """Ripple tones at vtune with every cycle at the zero-charge offset."""
    source = found["source_offset"]
    offsets = [source] * (max(SPUR_CYCLES) + 1)
    (times, traces), _ = lock_run(bench, f"spur_{round(1000 * level)}", level, i_bias, skew,
                                  offsets, len(offsets), found["start"])
    ref_edges, measured = edge_pairs(times, traces["ref"], traces["fb"], bench.vdd)
    cycles = list(SPUR_CYCLES)
    charges = cycle_charges(times, traces["i_pump"], ref_edges, cycles)
    # The window holds whole reference periods; the femtosecond keeps the count from rounding below it.
    start = ref_edges[cycles[0]] - 0.5 * PERIOD
    stop = start + len(cycles) * PERIOD + 1e-15
    tones = ripple_tones(times, traces["vtune"], start, stop)
    dump = waveforms.mean_over(times, traces["dump_error"], start, stop)
    print(f"  {level:.1f} V: offset {np.mean(measured[cycles]) * 1e12:+.2f} ps, net charge "
          f"{np.mean(charges) * 1e15:+.3f} fC a cycle, dump node {dump * 1e3:+.2f} mV from out, "
          "ripple " + ", ".join(f"{tone * 1e6:.1f} uV" for tone in tones)
          + f" at 1 to {HARMONICS} x fref", flush=True)
    return tones


def oscillator_gains(bench):
    """Oscillator gain (Hz/V) at each level, from runs either side of it in the highest band."""
    millivolts = []
    for level in LEVELS:
        millivolts += [round(1000 * (level - GAIN_STEP)), round(1000 * (level + GAIN_STEP))]
    text = bench.deck_text("pump_vco.sp", {"band": GAIN_BAND})
    if len(VOLTAGE_LOOP.findall(text)) != 1:
        raise BenchError("pump_vco.sp needs exactly one voltage loop")
    text = VOLTAGE_LOOP.sub(lambda match: match.group(1) + " ".join(str(mv) for mv in millivolts), text)
    print("running oscillator", flush=True)
    log, _ = bench.run_text("oscillator", text)
    found = parse_frequencies(log, millivolts)
    gains = {}
    for level in LEVELS:
        low = waveforms.tank_frequency(found[round(1000 * (level - GAIN_STEP))], VCO_STEP)
        high = waveforms.tank_frequency(found[round(1000 * (level + GAIN_STEP))], VCO_STEP)
        gains[level] = (high - low) / (2 * GAIN_STEP)
        print(f"  {level:.1f} V: Kvco {gains[level] / 1e6:.1f} MHz/V in band {GAIN_BAND}, "
              f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz", flush=True)
    return gains


def current_matching(bench, i_bias):
    bench.simulate("match", "pump_match.sp", {"i_bias": i_bias})
    table = np.loadtxt(bench.workdir / "pump_match.txt", ndmin=2)
    if table.shape[1] != 4 or len(table) < 7:
        raise BenchError("pump_match.txt does not hold the sweep")
    vout, i_up, i_down = table[:, 0], table[:, 1], table[:, 3]
    if vout[0] > LEVELS[0] + 1e-6 or vout[-1] < LEVELS[-1] - 1e-6:
        raise BenchError("the sweep does not cover the window")
    mismatch = mismatch_pct(i_up, i_down)
    worst = int(np.argmax(mismatch))
    print(f"  Iup {i_up.min() * 1e6:.1f} to {i_up.max() * 1e6:.1f} uA, Idn {i_down.min() * 1e6:.1f} to "
          f"{i_down.max() * 1e6:.1f} uA, worst {mismatch[worst]:.3f}% at {vout[worst]:.2f} V", flush=True)
    return float(mismatch[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(description="tauwake pump bench")
    parser.add_argument("--corner", default=None, help="corner for a hand run (signoff sets its own)")
    args = parser.parse_args(argv)
    bench = PumpBench(args.corner)
    sample = os.environ.get("SIGNOFF_SEED", "")
    what = f"mismatch sample {sample}" if sample else "nominal"
    print(f"pump bench at {bench.corner}, {what}, in {bench.workdir}", flush=True)
    figures = {}
    failures = []

    def attempt(what, step):
        try:
            return step()
        except (ngspice.SpiceError, BenchError, waveforms.MeasureError, ValueError, OSError) as error:
            print(f"{what} failed: {error}", flush=True)
            failures.append(what)
            return None

    # bias current and path skew
    i_bias = attempt("bias", lambda: bias_current(bench))
    skew = attempt("paths", lambda: path_skew(bench))
    found = {}
    if i_bias is not None and skew is not None:
        print(f"  ib_cp {i_bias * 1e6:.2f} uA, reference path {skew * 1e12:.1f} ps slower than "
              "the feedback path", flush=True)

        # zero-charge offset at each level
        print("static phase error: the detector offset (fb minus ref, at vdd/2 on the detector's "
              "inputs) of zero net charge a cycle, from a straight line through cycles 1 to 3 at "
              "0, +10 and -10 ps", flush=True)
        # start each level from the operating point of the level before
        start = None
        for level in LEVELS:
            result = attempt(f"sweep at {level} V",
                             lambda level=level: sweep(bench, level, i_bias, skew, start))
            if result:
                found[level] = result
                start = result["start"]
        if len(found) == len(LEVELS):
            worst = max(found.values(), key=lambda result: abs(result["zero"]))
            figures["static_phase_error_ps"] = worst["zero"] * 1e12
            for level, result in found.items():
                figures[f"zero_charge_{round(1000 * level)}_ps"] = result["zero"] * 1e12
                figures[f"charge_slope_{round(1000 * level)}_ua"] = result["slope"] * 1e6

    # the mismatch samples stop at the offset
    if not sample:
        tones = {}
        if len(found) == len(LEVELS):
            print("reference spur: vtune ripple at the zero-charge offset", flush=True)
            for level in LEVELS:
                result = attempt(f"spur at {level} V",
                                 lambda level=level: spur(bench, level, i_bias, skew, found[level]))
                if result:
                    tones[level] = result
        gains = attempt("oscillator gain", lambda: oscillator_gains(bench))
        if gains and len(tones) == len(LEVELS):
            sidebands = []
            for level in LEVELS:
                for harmonic, amplitude in enumerate(tones[level], start=1):
                    dbc = sideband_dbc(gains[level], amplitude, harmonic * FREF)
                    sidebands.append((dbc, level, harmonic))
            dbc, level, harmonic = max(sidebands)
            print(f"  worst sideband {dbc:.1f} dBc at {harmonic} x fref, {level:.1f} V", flush=True)
            figures["reference_spur_dbc"] = dbc
        elif len(found) == len(LEVELS):
            failures.append("reference spur")
        if i_bias is not None:
            print("current matching: out held at 0.3 to 0.9 V", flush=True)
            matching = attempt("current matching", lambda: current_matching(bench, i_bias))
            if matching is not None:
                figures["current_mismatch_pct"] = matching

    figures["cpu_seconds"] = sum(bench.cpu.values())
    figures["wall_seconds"] = bench.wall_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        print(f"pump bench failed: {', '.join(failures)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
