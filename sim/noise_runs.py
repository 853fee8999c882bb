"""Noise and ripple runs"""

import argparse
import json
import math
import resource
import sys
import time
import weakref
from pathlib import Path

import numpy as np

from model import noise
from model.loop import Loop
from model.noise import JitterError, carrier_weights, fourier_fit, frozen_edge_noise, phase_noise_dbc
from sim import ngspice, waveforms
from sim.harness import Bench

BENCHES = ngspice.ROOT / "benches"

# The fit drops one cycle after each kick and keeps two. Dropping two cycles instead moved the
# ISF rms by 0.1%, and the harmonics above the fourth carry less than 0.1% of it (ff_cold and
# tt, schematic), so 12 kicks leave three degrees of freedom over the fit.
KICKS = 12
KICK_SPACING = 3
KICK_CHARGE = 3e-15
KICK_FIRST = 1.5e-9
KICK_SETTLE_CYCLES = 1.0
ISF_HARMONICS = 4
BIAS_POINTS = 16
COMMON_POINTS = 4
HOLD_INDUCTANCE = 1e6
NOISE_SWEEP = (1e4, 3e10, 5)
SUPPLY_STEP = 0.06
SUPPLY_SWEEP = (1e6, 1e8, 20)
GATE_NODES = ("xvco.var_lo_p", "xvco.var_mid_p", "xvco.var_hi_p", "xvco.var_top_p")
OSCILLATOR_BLOCKS = ("xvco.", "xfront.", "xout.", "xqref.", "xrref.")
OSCILLATOR_NETS = {"d2_p", "d2_n", "clk_p", "clk_n", "vb_cml", "eref", "en", "run",
                   "band0", "band1", "band2", "band3"}
PATH_SOURCES = {"vdd", "vcc", "ref_src_p", "ref_src_n", "clk_src_p", "clk_src_n", "run_src", "time"}
PATH_BLOCKS = ("xref.", "xconv.", "xtspc.", "xpfd.", "xqref.", "xrref.", "xbrun.")
REFERENCE_CHAIN = ("xref.o", "xref.o1", "xref.ck", "xref.qr", "ref",
                   "xpfd.ra", "xpfd.un2", "xpfd.un5", "xpfd.ut", "up")
FEEDBACK_CHAIN = ("xconv.o", "xconv.o1", "d16_cmos", "xtspc.qb", "fb",
                  "xpfd.fa", "xpfd.dn2", "xpfd.dn5", "xpfd.dt", "dn")


# tank crossings and kicks


def tank_crossings(times, tank):
    """Zero crossings of the differential tank, in time order, with 1 for rising."""
    rising = waveforms.crossings(times, tank, 0.0, "rise")
    falling = waveforms.crossings(times, tank, 0.0, "fall")
    edges = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(len(rising)), np.zeros(len(falling))])
    order = np.argsort(edges)
    return edges[order], kinds[order]


def kick_response(times, tank, kick_times, charge, settle_cycles=KICK_SETTLE_CYCLES):
    """Phase shift per unit charge of each kick and the kick's phase in the cycle.

    Each window between kicks, less its settling part, is fitted by a line with one slope
    and separate offsets for rising and falling crossings, which takes out the duty cycle.
    Both lines around a kick are carried to the kick with the mean of their slopes, so a
    slow drift of the frequency does not read as a shift. Phase zero is the rising zero
    crossing of the differential tank, and a positive shift is an advance.
    """
    edges, kinds = tank_crossings(times, tank)
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= 0):
        raise JitterError("kicks must be two or more, in time order")
    if len(edges) < 8:
        raise JitterError("too few tank crossings")
    index = np.arange(len(edges), dtype=float)
    half = float(np.median(np.diff(edges)))
    settle = 2 * settle_cycles * half

    # fit each window between kicks after it settles
    bounds = np.concatenate([[-np.inf], kick_times, [np.inf]])
    fits, residuals = [], []
    for number in range(len(kick_times) + 1):
        start = bounds[number] + (settle if number > 0 else 0.0)
        inside = (edges > start) & (edges < bounds[number + 1])
        if np.count_nonzero(inside & (kinds == 1)) < 2 or np.count_nonzero(inside & (kinds == 0)) < 2:
            raise JitterError(f"window {number} holds fewer than two settled crossings of each kind")
        matrix = np.column_stack([index[inside], kinds[inside], 1.0 - kinds[inside]])
        solution, *_ = np.linalg.lstsq(matrix, edges[inside], rcond=None)
        residuals.append(edges[inside] - matrix @ solution)
        slope, rise, fall = solution
        centre = float(np.mean(index[inside]))
        fits.append((slope, centre, 0.5 * (rise + fall) + slope * centre, rise))

    # carry the lines on either side to each kick
    period = 2 * float(np.median([fit[0] for fit in fits]))
    phases, shifts = [], []
    for number, kick in enumerate(kick_times):
        slope_before, centre_before, mid_before, rise_before = fits[number]
        slope_after, centre_after, mid_after, _ = fits[number + 1]
        slope = 0.5 * (slope_before + slope_after)
        at = float(np.interp(kick, edges, index))
        before = mid_before + slope * (at - centre_before)
        after = mid_after + slope * (at - centre_after)
        shifts.append(-(2 * np.pi / period) * (after - before))
        rises = np.nonzero((kinds == 1) & (edges < kick))[0]
        if len(rises) == 0:
            raise JitterError(f"no rising crossing before kick {number}")
        last_rise = rise_before + slope_before * rises[-1]
        phases.append(((kick - last_rise) / period) % 1.0)
    residual = np.concatenate(residuals)
    return {
        "phases": np.array(phases),
        "sensitivity": np.array(shifts) / charge,
        "period": period,
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


# ngspice files

def read_columns(path):
    """Vectors of an ngspice wrdata file written with wr_vecnames, each after its scale column.

    Returns the first scale column and a dict of vectors keyed by node name.
    """
    path = Path(path)
    if not path.exists():
        raise JitterError(f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise JitterError(f"unreadable {path}: {error}") from error
    if len(header) < 2 or len(header) % 2 or table.shape[1] != len(header) or len(table) < 2:
        raise JitterError(f"{path} has {table.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path} holds a non-finite value")
    vectors = {}
    for column, name in enumerate(header[1::2]):
        name = name.split("[")[0]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, 2 * column + 1]
    return table[:, 0], vectors


def read_blocks(path, count, expected_rows=None):
    """Split an appended wrdata file of count sweeps into (frequency, value) blocks."""
    path = Path(path)
    if not path.exists():
        raise JitterError(f"missing {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise JitterError(f"unreadable {path}: {error}") from error
    if table.shape[1] < 2 or len(table) % count or not np.all(np.isfinite(table)):
        raise JitterError(f"{path} holds {len(table)} rows, not {count} equal sweeps")
    rows = len(table) // count
    if expected_rows is not None and rows != expected_rows:
        raise JitterError(f"{path} sweeps hold {rows} points, expected {expected_rows}")
    blocks = [table[number * rows:(number + 1) * rows] for number in range(count)]
    for block in blocks:
        if not np.allclose(block[:, 0], blocks[0][:, 0], rtol=1e-9):
            raise JitterError(f"{path} sweeps differ in frequency")
    return blocks[0][:, 0], [block[:, 1:] for block in blocks]


def hold_text(nodes, points, analyses, title):
    """Include text that holds nodes through inductors and runs analyses at each bias point.

    points is a list of dicts of node voltages; analyses is a list of control lines run at
    every point. The tank and other named sources may be set through 'alter' keys.
    """
    lines = [f"* {title}", "* Generated by sim/noise_runs.py for this run; not edited by hand."]
    for number, node in enumerate(nodes):
        lines.append(f"lhold{number} {node} hold{number} {HOLD_INDUCTANCE:g}")
        lines.append(f"vhold{number} hold{number} 0 dc 0")
    lines += [".control", "set appendwrite"]
    for number, point in enumerate(points):
        lines.append(f"* bias point {number}")
        for source, value in point.get("alter", {}).items():
            lines.append(f"alter {source} dc = {value:.9g}")
        for index, node in enumerate(nodes):
            lines.append(f"alter vhold{index} dc = {point['nodes'][node]:.9g}")
        lines += point.get("analyses", analyses)
    lines += [".endc", ""]
    return "\n".join(lines)


def read_raw(path):
    """Node voltages of an ngspice binary raw file of one real analysis, by node name."""
    path = Path(path)
    if not path.exists():
        raise JitterError(f"missing {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise JitterError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + column].split()[1] for column in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise JitterError(f"unreadable header in {path}: {error}") from error
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise JitterError(f"{path} holds a complex analysis")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(values) != count * points:
        raise JitterError(f"{path} holds {len(values)} values for {points} points of {count}")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path} holds a non-finite value")
    vectors = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, column]
    return vectors


def read_complex(path, count):
    """Split an appended wrdata file of count complex sweeps of one vector each."""
    frequencies, blocks = read_blocks(path, count)
    for block in blocks:
        if block.shape[1] != 2:
            raise JitterError(f"{path} does not hold one complex vector a sweep")
    return frequencies, [block[:, 0] + 1j * block[:, 1] for block in blocks]


def crossing_slew(times, values, level, after):
    """Time and slope of the first crossing of level after a time, either way."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float) - level
    start = np.searchsorted(times, after)
    changes = np.nonzero(np.sign(values[start:-1]) * np.sign(values[start + 1:]) < 0)[0]
    if len(changes) == 0:
        raise JitterError(f"no crossing of {level:.3f} V after {after:.4g} s")
    index = start + changes[0]
    slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
    return times[index] - values[index] / slope, abs(slope)


def snapshot(times, vectors, names, at):
    """Every named node's voltage at one time, by linear interpolation."""
    if not times[0] <= at <= times[-1]:
        raise JitterError(f"bias point at {at:.4g} s lies outside the run")
    return {name: float(np.interp(at, times, vectors[name])) for name in names}


# runs

_results = weakref.WeakKeyDictionary()


def _memo(bench):
    try:
        return _results.setdefault(bench, {})
    except TypeError:
        return {}


def _simulate(bench, name, deck, values):
    """Run one deck through the bench and print its CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = bench.simulate(name, BENCHES / deck, values)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"  {name}: {cpu:.1f} s of CPU", flush=True)
    _memo(bench).setdefault("cpu", {})[name] = cpu
    return log


def _fresh(bench, *files):
    for name in files:
        (Path(bench.workdir) / name).unlink(missing_ok=True)


def _run_name(name, lock):
    """Run name with its output, isf_kicks_10g or isf_kicks_10g3125, so each run keeps its CPU time."""
    whole, _, fraction = f"{float(lock[2]) / 1e9:.6f}".rstrip("0").rstrip(".").partition(".")
    return f"{name}_{whole}g{fraction}"


def _band_values(lock):
    try:
        band, v_tune, target = lock
        band, v_tune, target = int(band), float(v_tune), float(target)
    except (TypeError, ValueError) as error:
        raise JitterError(f"lock point {lock!r} is not (band, vtune, target_hz)") from error
    if not (0 <= band <= 15 and 0 < v_tune < 1.5 and target > 0):
        raise JitterError(f"lock point {lock} is out of range")
    values = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    values["v_tune"] = v_tune
    return values


def _noise_sweep(output, source="vcc", sweep=NOISE_SWEEP, file="noise.txt"):
    low, high, per_decade = sweep
    return [f"noise {output} {source} dec {per_decade} {low:g} {high:g}", "setplot previous",
            f"wrdata {file} onoise_spectrum"]


def _sweep_points(sweep=NOISE_SWEEP):
    low, high, per_decade = sweep
    return int(math.floor(per_decade * math.log10(high / low) + 1e-9)) + 1


# oscillator

def oscillator_cycle(bench, lock):
    """The kick run: impulse sensitivity, its Fourier fit and the bias points of one cycle."""
    memo = _memo(bench)
    key = ("oscillator", tuple(lock))
    if key in memo:
        return memo[key]
    values = _band_values(lock)
    target = float(lock[2])
    values.update(f_target=target, kicks=KICKS, spacing=KICK_SPACING, q_kick=KICK_CHARGE,
                  t_first=KICK_FIRST)
    _fresh(bench, "isf_tank.txt", "isf_snap.raw")
    _simulate(bench, _run_name("isf_kicks", lock), "isf_kicks.sp", values)
    workdir = Path(bench.workdir)

    # read the tank and fit each kick's phase step
    try:
        table = np.loadtxt(workdir / "isf_tank.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"unreadable tank waveform: {error}") from error
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 100:
        raise JitterError("tank waveform does not hold outp and outn")
    times, outp, tank = table[:, 0], table[:, 1], table[:, 1] - table[:, 3]
    gap = (KICK_SPACING + 1.0 / KICKS) / target
    kicks = KICK_FIRST + np.arange(KICKS) * gap + 1.5e-12
    response = kick_response(times, tank, kicks, KICK_CHARGE, KICK_SETTLE_CYCLES)
    harmonics = min(ISF_HARMONICS, (KICKS - 2) // 2)
    coefficients = fourier_fit(response["phases"], response["sensitivity"], harmonics)
    period = response["period"]

    # place the bias points on the first full cycle of the saved window
    snap = read_raw(workdir / "isf_snap.raw")
    for name in ("time", "outp", "outn", "vtune", "d2_p", "d2_n"):
        if name not in snap:
            raise JitterError(f"bias point file has no {name}")
    snap_times = snap["time"]
    rising = waveforms.crossings(snap_times, snap["outp"] - snap["outn"], 0.0, "rise")
    if len(rising) == 0 or rising[0] + period > snap_times[-1]:
        raise JitterError("bias point window does not hold a full cycle")
    nodes = [name for name in snap if "#" not in name and not name.startswith(("n.", "i("))
             and (name.startswith(OSCILLATOR_BLOCKS) or name in OSCILLATOR_NETS)]
    points = []
    for number in range(BIAS_POINTS):
        at = rising[0] + number * period / BIAS_POINTS
        value = snapshot(snap_times, snap, nodes + ["outp", "outn", "vtune"], at)
        points.append({"phase": number / BIAS_POINTS, "nodes": {node: value[node] for node in nodes},
                       "alter": {"vtank_p": value["outp"], "vtank_n": value["outn"],
                                 "vtune_hold": value["vtune"]}})
    divided, divided_slew = crossing_slew(snap_times, snap["d2_p"] - snap["d2_n"], 0.0, snap_times[0])
    value = snapshot(snap_times, snap, nodes + ["outp", "outn", "vtune"], divided)
    divider_point = {"nodes": {node: value[node] for node in nodes},
                     "alter": {"vtank_p": value["outp"], "vtank_n": value["outn"],
                               "vtune_hold": value["vtune"]}}

    settled = times > KICK_FIRST
    result = {
        "kicks": response, "coefficients": coefficients, "period": period,
        "frequency": 1.0 / period, "nodes": nodes, "points": points,
        "divider_point": divider_point, "divider_slew": divided_slew,
        "amplitude": 0.5 * float(np.ptp(outp[settled])),
    }
    print(f"  kicks: oscillator at {result['frequency'] / 1e9:.4f} GHz, fit residual "
          f"{response['residual_rms'] * 1e15:.2f} fs rms", flush=True)
    memo[key] = result
    return result


def oscillator_bias_runs(bench, lock):
    """Noise and rail response of the oscillator at the bias points of its cycle."""
    memo = _memo(bench)
    key = ("oscillator_bias", tuple(lock))
    if key in memo:
        return memo[key]
    cycle = oscillator_cycle(bench, lock)
    target = float(lock[2])
    low, high, per_decade = SUPPLY_SWEEP
    supply_ac = ["alter vcc ac = 0", "alter vdd ac = 1",
                 f"ac dec {per_decade} {low:g} {high:g}",
                 "wrdata supply_vco.txt i(vtank_p)", "wrdata supply_vco.txt i(vtank_n)"]
    restore = ["alter vdd ac = 0", "alter vcc ac = 1"]

    # weight the tank noise at the carrier and read the rail response at every point
    # The common-mode tank noise feeds only the small low-frequency term, so it is read at
    # every fourth point to save operating points.
    weight_p, weight_n = carrier_weights(cycle["coefficients"], [point["phase"] for point in cycle["points"]])
    points = []
    for number, point in enumerate(cycle["points"]):
        analyses = [f"alter hweight_p gain = {weight_p[number] * 1e-12:.9g}",
                    f"alter hweight_n gain = {weight_n[number] * 1e-12:.9g}",
                    f"noise v(weighted) vcc lin 2 {target:g} {1.001 * target:g}", "setplot previous",
                    "wrdata noise_carrier.txt onoise_spectrum"]
        if number % (BIAS_POINTS // COMMON_POINTS) == 0:
            analyses += _noise_sweep("v(sense_p,sense_m)", file="noise_vco.txt")
        points.append({**point, "analyses": analyses + supply_ac + restore})

    # read the varactor gates, coil and tank capacitance at the first point, the divider on its edge
    extra = []
    for gate in GATE_NODES:
        extra += _noise_sweep(f"v({gate})", file="noise_vco.txt")
    extra += _noise_sweep("v(coil_sense)", file="noise_vco.txt")
    extra += ["alter vcc ac = 0", "alter vdd ac = 1", f"ac dec {per_decade} {low:g} {high:g}"]
    extra += [f"wrdata supply_vco.txt v({gate})" for gate in GATE_NODES]
    extra += ["alter vdd ac = 0", "alter vtank_p ac = 1", f"ac lin 1 {target:g} {target:g}",
              "wrdata tank_vco.txt i(vtank_p)", "alter vtank_p ac = 0", "alter vcc ac = 1"]
    points.append({**cycle["points"][0], "analyses": extra})
    points.append({**cycle["divider_point"],
                   "analyses": _noise_sweep("v(d2_p,d2_n)", file="noise_vco.txt")})

    include = hold_text(cycle["nodes"], points, [], "oscillator bias points from the kick run")
    _fresh(bench, "noise_vco.txt", "noise_carrier.txt", "supply_vco.txt", "tank_vco.txt")
    (Path(bench.workdir) / "bias_points.inc").write_text(include)
    values = _band_values(lock)
    values["f_target"] = target
    _simulate(bench, _run_name("noise_vco", lock), "noise_vco.sp", values)

    # read the sweeps back in the order they were written
    workdir = Path(bench.workdir)
    count = COMMON_POINTS + len(GATE_NODES) + 2
    frequencies, blocks = read_blocks(workdir / "noise_vco.txt", count, _sweep_points())
    spectra = [block[:, 0] ** 2 for block in blocks]
    _, carrier = read_blocks(workdir / "noise_carrier.txt", BIAS_POINTS, 2)
    supply_frequencies, supply = read_complex(workdir / "supply_vco.txt",
                                              2 * BIAS_POINTS + len(GATE_NODES))
    _, tank = read_complex(workdir / "tank_vco.txt", 1)
    result = {
        "frequencies": frequencies,
        "carrier": np.array([block[0, 0] ** 2 for block in carrier]) * 1e24,
        "common": spectra[:COMMON_POINTS],
        "gates": spectra[COMMON_POINTS:COMMON_POINTS + len(GATE_NODES)],
        "coil": spectra[COMMON_POINTS + len(GATE_NODES)],
        "divider": spectra[-1],
        "supply_frequencies": supply_frequencies,
        "supply": [supply[2 * number:2 * number + 2] for number in range(BIAS_POINTS)],
        "supply_gates": supply[2 * BIAS_POINTS:],
        "tank_admittance": -tank[0][0],
    }
    memo[key] = result
    return result


# reference and feedback paths

def path_edges(bench):
    """The path run: delays at both rail levels, the detector's overlap and the edge snapshots."""
    memo = _memo(bench)
    if "paths" in memo:
        return memo["paths"]
    values = {"dvdd": SUPPLY_STEP, "t_ref": 2e-9, "t_clock": 1.52e-9, "t_run": 1.2e-9,
              "t_supply": 6e-9, "t_return": 9.3e-9, "t_stop": 12.2e-9}
    _fresh(bench, "supply_paths.raw")
    _simulate(bench, "supply_paths", "supply_paths.sp", values)
    vectors = read_raw(Path(bench.workdir) / "supply_paths.raw")
    for name in ("time", "vdd", "ref_p", "ref_n", "d16_p", "d16_n", "up", "dn") + REFERENCE_CHAIN + FEEDBACK_CHAIN:
        if name not in vectors:
            raise JitterError(f"path run has no {name}")
    times = vectors["time"]
    half = 0.5 * vectors["vdd"]

    # time the last edge before the rail rises, while it is up, and after it returns
    # The raised edge is read against the mean of its neighbours, so a slow drift of the
    # delay through the run does not read as rail sensitivity.
    def delays(source, output):
        inputs = waveforms.crossings(times, source, 0.0, "rise")
        outputs = waveforms.crossings(times, output - half, 0.0, "rise")
        chosen = []
        for start, stop in ((values["t_run"] + 1e-9, values["t_supply"]),
                            (values["t_supply"] + 1e-9, values["t_return"]),
                            (values["t_return"] + 1e-9, times[-1])):
            inside = outputs[(outputs > start) & (outputs < stop)]
            if len(inside) == 0:
                raise JitterError("no path edge in a measuring window")
            chosen.append(inside[-1])
        found = [waveforms.stage_delay(inputs, [edge]) for edge in chosen]
        return found, chosen[0]

    reference = vectors["ref_p"] - vectors["ref_n"]
    clock = vectors["d16_p"] - vectors["d16_n"]
    (ref_nominal, ref_raised, ref_after), ref_edge = delays(reference, vectors["ref"])
    (fb_nominal, fb_raised, fb_after), fb_edge = delays(clock, vectors["fb"])
    ref_slope = (ref_raised - 0.5 * (ref_nominal + ref_after)) / values["dvdd"]
    fb_slope = (fb_raised - 0.5 * (fb_nominal + fb_after)) / values["dvdd"]

    # time both pump switches on around the last nominal reference edge
    window = (times > ref_edge - 1e-9) & (times < ref_edge + 1.6e-9)
    level = half[window]
    edges = {}
    for name in ("up", "dn"):
        rise = waveforms.crossings(times[window], vectors[name][window] - level, 0.0, "rise")
        fall = waveforms.crossings(times[window], vectors[name][window] - level, 0.0, "fall")
        if len(rise) == 0 or len(fall) == 0 or fall[-1] < rise[0]:
            raise JitterError(f"no {name} pulse around the reference edge")
        edges[name] = (rise[0], fall[fall > rise[0]][0])
    overlap = min(edges["up"][1], edges["dn"][1]) - max(edges["up"][0], edges["dn"][0])

    # take snapshots along each chain, each node on its own edge
    held = [name for name in vectors
            if name not in PATH_SOURCES and "#" not in name and not name.startswith(("n.", "i("))
            and (name.count(".") == 0 or name.startswith(PATH_BLOCKS))]
    chains = {}
    for label, chain, start_signal, anchor in (
            ("reference", REFERENCE_CHAIN, reference, ref_edge),
            ("feedback", FEEDBACK_CHAIN, clock, fb_edge)):
        starts = waveforms.crossings(times, start_signal, 0.0, "rise")
        at = starts[starts < anchor][-1]
        stages = []
        for node in chain:
            at, slew = crossing_slew(times, vectors[node] - half, 0.0, at)
            stages.append({"node": node, "time": at, "slew": slew,
                           "nodes": snapshot(times, vectors, held, at)})
        chains[label] = stages
    slews = {}
    for label, signal, anchor in (("reference", reference, ref_edge), ("feedback", clock, fb_edge)):
        starts = waveforms.crossings(times, signal, 0.0, "rise")
        slews[f"{label}_input_slew"] = crossing_slew(times, signal, 0.0, starts[starts < anchor][-1] - 1e-12)[1]
    result = {
        **slews, "vdd": float(bench.vdd),
        "reference_delay": ref_nominal, "feedback_delay": fb_nominal,
        "reference_slope": ref_slope, "feedback_slope": fb_slope,
        "overlap": overlap, "held": held, "chains": chains,
    }
    print(f"  paths: reference {ref_nominal * 1e12:.1f} ps, feedback stages {fb_nominal * 1e12:.1f} ps, "
          f"both switches on {overlap * 1e12:.1f} ps", flush=True)
    memo["paths"] = result
    return result


def path_noise(bench, fref):
    """Input-referred time noise (s^2/Hz) of the reference and feedback edges at the detector.

    Every stage's edge takes the noise of its node above the edge's own corner. The first
    stage of each path also takes its low-frequency noise referred to its input, over the
    input's slew, which carries its flicker.
    """
    memo = _memo(bench)
    if "path_noise" in memo:
        return memo["path_noise"]
    paths = path_edges(bench)
    points = []
    for label, source in (("reference", "vref_p"), ("feedback", "vclk_p")):
        for number, stage in enumerate(paths["chains"][label]):
            analyses = _noise_sweep(f"v({stage['node']})", file="noise_paths.txt")
            if number == 0:
                analyses += _noise_sweep(f"v({stage['node']})", source, file="noise_paths.txt")[:-1]
                analyses += ["wrdata noise_inputs.txt inoise_spectrum"]
            points.append({"nodes": stage["nodes"], "analyses": analyses})
    include = hold_text(paths["held"], points, [], "path bias points from the path run")
    _fresh(bench, "noise_paths.txt", "noise_inputs.txt")
    (Path(bench.workdir) / "path_points.inc").write_text(include)
    _simulate(bench, "noise_paths", "noise_paths.sp",
              {"dvdd": 0.0, "t_ref": 2e-9, "t_clock": 1.52e-9, "t_run": 1.2e-9, "t_supply": 1.0,
               "t_return": 2.0, "t_stop": 12.2e-9})
    workdir = Path(bench.workdir)
    frequencies, blocks = read_blocks(workdir / "noise_paths.txt", len(points), _sweep_points())
    _, inputs = read_blocks(workdir / "noise_inputs.txt", 2, _sweep_points())
    result = {"frequencies": frequencies}
    position = 0
    below = frequencies < fref / 2
    for index, label in enumerate(("reference", "feedback")):
        total = np.zeros(len(frequencies))
        for number, stage in enumerate(paths["chains"][label]):
            spectrum = blocks[position][:, 0] ** 2
            position += 1
            total = total + frozen_edge_noise(frequencies, spectrum, stage["slew"], paths["vdd"], fref)
        total = total + np.where(below, inputs[index][:, 0] ** 2 / paths[f"{label}_input_slew"] ** 2, 0.0)
        result[label] = total
    memo["path_noise"] = result
    return result


# pump and filter

def pump_runs(bench, lock):
    memo = _memo(bench)
    key = ("pump", tuple(lock))
    if key in memo:
        return memo[key]
    values = {"v_tune": _band_values(lock)["v_tune"]}
    workdir = Path(bench.workdir)
    _fresh(bench, "noise_pump.txt", "noise_filter.txt", "supply_pump.txt")
    _simulate(bench, _run_name("noise_pump", lock), "noise_pump.sp", values)
    frequencies, blocks = read_blocks(workdir / "noise_pump.txt", 2, _sweep_points((1e4, 1e9, 5)))

    # read the filter resistors without the pump, whose operating point each analysis repeats
    _simulate(bench, _run_name("noise_filter", lock), "noise_filter.sp", values)
    filter_frequencies, resistors = read_blocks(workdir / "noise_filter.txt", 2, len(frequencies))
    if not np.allclose(filter_frequencies, frequencies, rtol=1e-9):
        raise JitterError("the pump and filter noise sweeps differ in frequency")
    _simulate(bench, _run_name("supply_pump", lock), "supply_pump.sp", values)
    supply_frequencies, supply = read_complex(workdir / "supply_pump.txt", 2)
    spectra = [block[:, 0] ** 2 for block in blocks + resistors]
    result = {"frequencies": frequencies, "on": spectra[0], "off": spectra[1],
              "r0": spectra[2], "r3": spectra[3],
              "supply_frequencies": supply_frequencies, "supply_on": supply[0], "supply_off": supply[1]}
    memo[key] = result
    return result


# the two figures

def _carrier(lock):
    return float(lock[2])


def random_jitter(bench, loop, lock):
    """Integrated random jitter from 10 kHz to 100 MHz, an estimate, from the runs at one lock point."""
    carrier = _carrier(lock)
    fref = float(loop.fref)
    cycle = oscillator_cycle(bench, lock)
    runs = oscillator_bias_runs(bench, lock)
    paths = path_edges(bench)
    edges = path_noise(bench, fref)
    pump = pump_runs(bench, lock)
    result, spectra = noise.random_jitter(loop, carrier, cycle, runs, paths, edges, pump)
    _memo(bench)["spectra"] = spectra
    return result


def deterministic_jitter(bench, loop, lock):
    """Worst peak-to-peak output jitter for 20 mV pp of rail ripple, from the runs at one lock point."""
    carrier = _carrier(lock)
    cycle = oscillator_cycle(bench, lock)
    runs = oscillator_bias_runs(bench, lock)
    paths = path_edges(bench)
    pump = pump_runs(bench, lock)
    return noise.deterministic_jitter(loop, carrier, cycle, runs, paths, pump)


def cpu_seconds(bench):
    return dict(_memo(bench).get("cpu", {}))


# hand runs

class HandBench:
    """Runs decks one at a time with the loop bench's header and cells, outside signoff."""

    def __init__(self, corner):
        self.base = Bench(corner)
        self.corner = self.base.corner
        self.workdir = ngspice.ROOT / "runs" / "jitter" / self.corner
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = self.base.vdd
        self.vcc = float(ngspice.corners()[self.corner]["params"]["vcc"])

    def simulate(self, name, deck, values=None):
        text = self.base.deck_text(deck, values)
        log, _ = ngspice.run(text, self.workdir, name)
        return log


def hand_loop(bench, v_tune, kvco, delay):
    """Loop at the lock point from the filter and pump benches, with a given gain and delay."""
    filter_values = ngspice.measures(_simulate(bench, "filter", "filter_values.sp", None))
    pump = ngspice.measures(_simulate(bench, "pump", "pump_current.sp", {"v_out": v_tune}))
    try:
        return Loop(i_up=pump["i_up"], i_down=pump["i_down"], kvco=kvco, n=32, fref=312.5e6,
                    r0=filter_values["r0"], c0=filter_values["c0"], c1=filter_values["c1"],
                    r3=filter_values["r3"], c3=filter_values["c3"], divider_delay=delay)
    except KeyError as error:
        raise JitterError(f"filter or pump bench printed no {error}") from error


def oscillator_frequency(bench, band, v_tune, target):
    """Frequency of the oscillator with its loads at one band and tuning voltage, no kicks."""
    values = _band_values((band, v_tune, target))
    values.update(f_target=target, kicks=2, spacing=5, q_kick=0.0, t_first=2e-9)
    _fresh(bench, "isf_tank.txt")
    _simulate(bench, f"frequency_b{band}_{v_tune:.3f}", "isf_kicks.sp", values)
    table = np.loadtxt(Path(bench.workdir) / "isf_tank.txt", ndmin=2)
    edges = waveforms.crossings(table[:, 0], table[:, 1] - table[:, 3], 0.0, "rise")
    return waveforms.mean_frequency(edges, start=1.5e-9)


def find_lock(bench, band, target, step=0.009):
    """Band and tuning voltage for target, and the gain there, from short oscillator runs."""
    for _ in range(3):
        middle = oscillator_frequency(bench, band, 0.6, target)
        move = round(math.log(target / middle) / step)
        print(f"  band {band}: {middle / 1e9:.4f} GHz at 0.6 V", flush=True)
        if move == 0 or not 0 <= band + move <= 15:
            break
        band += move
    upper = oscillator_frequency(bench, band, 0.75, target)
    kvco = (upper - middle) / 0.15
    v_tune = 0.6 + (target - middle) / kvco
    return band, v_tune, kvco


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter estimates at one corner, by hand")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vtune", type=float, default=None, help="lock voltage; searched when left out")
    parser.add_argument("--kvco", type=float, default=291e6, help="oscillator gain at the lock point (Hz/V)")
    parser.add_argument("--delay", type=float, default=407e-12, help="divider delay (s)")
    parser.add_argument("--target", type=float, default=10e9)
    args = parser.parse_args(argv)

    bench = HandBench(args.corner)
    print(f"jitter estimates at {bench.corner} in {bench.workdir}", flush=True)
    started = time.process_time()
    try:
        band, v_tune, kvco = args.band, args.vtune, args.kvco
        if v_tune is None:
            band, v_tune, kvco = find_lock(bench, band, args.target)
            print(f"  lock point: band {band}, {v_tune:.4f} V, {kvco / 1e6:.1f} MHz/V", flush=True)
        lock = (band, v_tune, args.target)
        loop = hand_loop(bench, v_tune, kvco, args.delay)
        search = dict(cpu_seconds(bench))
        random = random_jitter(bench, loop, lock)
        deterministic = deterministic_jitter(bench, loop, lock)
    except (ngspice.SpiceError, waveforms.MeasureError, JitterError) as error:
        print(f"jitter estimates failed: {error}", flush=True)
        return 1

    cpu = cpu_seconds(bench)
    figures = {**random, **deterministic}
    figures["cpu_seconds_figures"] = sum(value for name, value in cpu.items() if name not in search)
    figures["cpu_seconds_python"] = time.process_time() - started
    spectra = _memo(bench)["spectra"]
    summary = {
        "corner": bench.corner, "lock": list(lock), "kvco_hz_per_v": kvco, "figures": figures,
        "cpu_seconds": cpu,
        "frequencies_hz": list(spectra["frequencies"]),
        "phase_noise_dbc": {name: list(phase_noise_dbc(spectrum)) for name, spectrum in spectra["output"].items()},
        "free_running_oscillator_dbc": list(phase_noise_dbc(spectra["free_running"])),
    }
    (bench.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"cpu_seconds_{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
