"""Standby and wake on transistors"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model import tuning
from model.lock import lock_time
from model.loop import Loop, ModelError
from model.plant import ZONE_HIGH, ZONE_LOW
from sim import band_table, blocks, ngspice, waveforms
from sim.harness import (BENCHES, DIVIDE, FREF, PERIOD, SETTLE_DECK, SETTLE_TRACES, STEP,
                         TARGET, TEN_CYCLE_OFFSET, Bench, BenchError, band_bits,
                         initial_conditions, inline_benches, reference_edge, set_params)

DECK = "standby_loop.sp"
SEQUENCE_BENCH = BENCHES / "standby_sequence_tb.sv"
TRACES = ["tank", "ref", "fb", "vtune", "cp", "c0", "pfd_rst", "run", "en_vco", "preset", "zone_lo",
          "zone_hi", "vt_lo", "vt_hi", "vp_lo", "vp_mid", "vp_hi", "i_vcc", "i_vdd", "i_up", "i_down"]
PERIOD_PS = 3200

# the logic's sequence, in its own clock's cycles (ref/4) and in reference cycles
HOLD_CLOCKS = 4
PARK_CLOCKS = 8
RELOCK_CYCLES = 16

# the transistor run
ENTRY_EDGE = 2
PARKED_CYCLES = 2
PARK_STEP = 100e-12
EDGE = 50e-12

# The logic's outputs leave flops. The kit's typical liberty gives sg13g2_dfrbp_1 0.17 to 0.19 ns
# from clock to output at its smallest load, and the ref/4 clock is itself a flop's output, so the
# outputs of that domain leave two flop delays after the reference edge.
CLOCK_TO_OUTPUT = 0.18e-9
REFERENCE_CLOCKED = {"run", "pfd_rst"}

# deck sources of the logic's outputs
SOURCES = {
    "vband0": ("band0_src", "band0"), "vband1": ("band1_src", "band1"),
    "vband2": ("band2_src", "band2"), "vband3": ("band3_src", "band3"),
    "vbias": ("en_bias_src", "en_bias"), "vvco": ("en_vco_src", "en_vco"),
    "vdiv": ("en_div_src", "en_div"), "vrun": ("run_src", "run"), "vcp": ("en_cp_src", "en_cp"),
    "vout": ("en_out_src", "en_out"), "vrst": ("rst_src", "pfd_rst"),
    "vpre": ("preset_src", "preset"), "vlvl0": ("lvl0_src", "lvl0"), "vlvl1": ("lvl1_src", "lvl1"),
}
LOCKED = {"en_bias": 1, "en_vco": 1, "en_div": 1, "run": 1, "en_cp": 1, "en_out": 1, "pfd_rst": 0,
          "preset": 0, "lvl0": 1, "lvl1": 0}
STATE_LINE = re.compile(r"^\.ic v\((\S+)\) = (\S+)\s*$")

PUMP_TOLERANCE = 0.02
END_CYCLES = 4


class Sequence:
    """Control outputs of tauwake_ctrl through standby and wake, as one Icarus run recorded them."""

    def __init__(self, path):
        self.path = Path(path)
        self.rows, self.marks, self.title = [], {}, ""
        names = None
        for line in self.path.read_text().splitlines():
            if line.startswith("# tauwake_ctrl"):
                self.title = line[2:].strip()
            elif line.startswith("# "):
                word, _, value = line[2:].partition(" ")
                self.marks[word] = int(value)
            elif names is None:
                names = line.split(",")
            else:
                fields = line.split(",")
                if len(fields) != len(names):
                    raise BenchError(f"{self.path}: {len(fields)} fields in '{line}', expected {len(names)}")

                # the outputs are unknown until reset reaches them, and never after
                if any("x" in field or "z" in field for field in fields) and not self.rows:
                    continue
                try:
                    self.rows.append({name: int(field) for name, field in zip(names, fields)})
                except ValueError:
                    raise BenchError(f"{self.path}: unreadable row '{line}'") from None
        if names is None or not self.rows:
            raise BenchError(f"{self.path} holds no control rows")
        missing = [mark for mark in ("standby", "wake", "end") if mark not in self.marks]
        if missing:
            raise BenchError(f"{self.path} has no {', '.join(missing)} mark")

    def levels(self, row):
        levels = {name: row[name] for name in LOCKED}
        levels.update({f"band{bit}": (row["band"] >> bit) & 1 for bit in range(4)})
        return levels

    def at(self, time_ps):
        """Outputs in force at a time (ps)."""
        current = None
        for row in self.rows:
            if row["time_ps"] > time_ps:
                break
            current = row
        if current is None:
            raise BenchError(f"no control row before {time_ps} ps")
        return current

    def first(self, name, level, after):
        for row in self.rows:
            if row["time_ps"] > after and row[name] == level:
                return row["time_ps"]
        raise BenchError(f"{name} never goes to {level} after {after} ps")

    def transitions(self, after):
        """(time_ps, output, level) of every output change after a time."""
        changes = []
        previous = self.levels(self.at(after))
        for row in self.rows:
            if row["time_ps"] <= after:
                continue
            levels = self.levels(row)
            changes += [(row["time_ps"], name, level) for name, level in levels.items()
                        if level != previous[name]]
            previous = levels
        return changes

    def after_wake(self):
        return [row for row in self.rows if row["time_ps"] > self.marks["wake"]]


def cpu_run(command, cwd):
    """Run a command and return its CPU seconds; a failure fails."""
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read().decode(errors="replace")
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"{command[0]} failed:\n{output}")
    return usage.ru_utime + usage.ru_stime


def record_sequence(workdir, name, band, zone_lo, zone_hi, fb_delay, edges=None):
    """Run tauwake_ctrl in Icarus through lock, standby and wake, and read what it drove."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    build = workdir / "standby_sequence.vvp"
    sources = sorted(str(path) for path in (ngspice.ROOT / "rtl").glob("*.sv")) + [str(SEQUENCE_BENCH)]
    cpu = cpu_run(["iverilog", "-g2012", "-o", str(build), *sources], workdir)
    output = workdir / f"{name}.csv"
    output.unlink(missing_ok=True)
    arguments = [f"+band={band}", f"+zone_lo={int(zone_lo)}", f"+zone_hi={int(zone_hi)}",
                 f"+fb_delay={fb_delay * 1e12:.3f}", f"+hold={HOLD_CLOCKS}", f"+park={PARK_CLOCKS}",
                 f"+relock={RELOCK_CYCLES + 2}", f"+out={output.name}"]
    if edges is not None:
        arguments.append(f"+edges={Path(edges).resolve()}")
    cpu += cpu_run(["vvp", "-n", str(build), *arguments], workdir)
    return Sequence(output), cpu


class Timeline:
    """Places the recorded sequence on the transistor run's reference.

    The logic is clocked by the buffered reference, so an output that leaves on a rising edge of
    its clock is placed at the rising edge of the ref node, and the detector reset, which leaves
    on a falling edge, at the ref node's falling edge. Reference edge ENTRY_EDGE of the run is the
    edge on which the logic opens the pump for standby.
    """

    def __init__(self, sequence, t_ref, ref_rise, ref_fall, vdd):
        self.sequence, self.t_ref, self.vdd = sequence, t_ref, vdd
        self.ref_rise, self.ref_fall = ref_rise, ref_fall
        self.anchor = sequence.first("pfd_rst", 1, sequence.marks["standby"]) // PERIOD_PS
        locked = sequence.levels(sequence.at(self.anchor * PERIOD_PS - 1))
        wrong = {name: level for name, level in locked.items()
                 if name in LOCKED and level != LOCKED[name]}
        if wrong:
            raise BenchError(f"the logic is not in lock before standby: {wrong}")
        self.band = sequence.at(self.anchor * PERIOD_PS - 1)["band"]

        # start as the ten-cycle run starts, then follow the logic from its lock on
        start = dict(locked, run=0, pfd_rst=1)
        self.edges = {name: [(0.0, level)] for name, level in start.items()}
        self.edges["run"].append((225e-12, 1))
        self.edges["pfd_rst"].append((t_ref - 1.55e-9, 0))
        for time_ps, name, level in sequence.transitions(self.anchor * PERIOD_PS - 1):
            self.edges[name].append((self.place(time_ps, name), level))

    def edge_index(self, time_ps):
        return time_ps // PERIOD_PS - self.anchor + ENTRY_EDGE

    def place(self, time_ps, name):
        phase = time_ps % PERIOD_PS
        if phase not in (0, PERIOD_PS // 2):
            raise BenchError(f"{name} moves at {time_ps} ps, off the reference's edges")
        delay = CLOCK_TO_OUTPUT * (1 if name in REFERENCE_CLOCKED else 2)
        edge = self.ref_rise if phase == 0 else self.ref_fall
        return self.t_ref + self.edge_index(time_ps) * PERIOD + edge + delay

    def edge(self, index):
        """Crossing of the reference source's rising edge."""
        return self.t_ref + index * PERIOD

    def recorded_time(self, t):
        """A transistor run's time as the logic's own, in ps."""
        return (t - self.t_ref - self.ref_rise) * 1e12 + (self.anchor - ENTRY_EDGE) * PERIOD_PS

    def level(self, name, t):
        level = self.edges[name][0][1]
        for when, new in self.edges[name]:
            if when <= t:
                level = new
        return level

    def sources(self, origin, stop):
        """Deck sources of the logic's outputs for a run whose time zero is origin."""
        lines = []
        for element, (node, name) in SOURCES.items():
            points = [(0.0, self.level(name, origin))]
            for when, level in self.edges[name][1:]:
                if abs(when - origin) < EDGE:
                    raise BenchError(f"{name} moves at {when * 1e9:.3f} ns, where a run starts")
                if origin < when <= origin + stop:
                    points += [(when - origin - EDGE / 2, points[-1][1]), (when - origin + EDGE / 2, level)]
            if len(points) == 1:
                lines.append(f"{element} {node} 0 {{{self.vdd * points[0][1]:.6g}}}")
            else:
                wave = " ".join(f"{when:.6g} {self.vdd * level:.6g}" for when, level in points)
                lines.append(f"{element} {node} 0 pwl({wave})")
        return "\n".join(lines)


def read_state(path):
    state = {}
    for line in Path(path).read_text().splitlines():
        match = STATE_LINE.match(line)
        if match:
            state[match.group(1)] = float(match.group(2))
    if not state:
        raise BenchError(f"no node voltages in {path}")
    return state


class StandbyBench(Bench):
    def __init__(self, corner=None):
        super().__init__(corner, runs="standby")

    def part(self, values, controls, start, gear=False):
        """Deck of one part of the sequence."""
        text = set_params((BENCHES / DECK).read_text(), values)
        text = text.replace("* logic controls\n", f"* logic controls\n{controls}\n", 1)
        text = text.replace("* run start\n", f"* run start\n{start}\n", 1)
        if gear:
            text = text.replace(".options method=trap", ".options method=gear", 1)
        text = ngspice.compose(inline_benches(text), self.header, self.netlist).replace("$ROOT", str(ngspice.ROOT))
        return text

    def run_part(self, name, text, held):
        """Run one part from held node voltages; returns its traces and the node voltages at its end."""
        text = text.replace("\n.options", "\n" + held + "\n.options", 1)
        for stale in ("standby.txt", "standby_state.ic"):
            (self.workdir / stale).unlink(missing_ok=True)
        print(f"running {name}", flush=True)
        self.run_text(name, ngspice.with_klu(text))
        times, traces = waveforms.read_wrdata(self.workdir / "standby.txt", TRACES)
        (self.workdir / "standby.txt").rename(self.workdir / f"{name}.txt")
        state_path = self.workdir / f"{name}_state.ic"
        (self.workdir / "standby_state.ic").rename(state_path)
        return times, traces, read_state(state_path)

    def reference_edges(self, fit, c_vtune):
        """Delay of the reference buffer to its rising and falling output edges."""
        values = self.settle_values(fit, c_vtune)
        self.simulate("ref_path", SETTLE_DECK, values)
        times, traces = waveforms.read_wrdata(self.workdir / "settle.txt", SETTLE_TRACES)
        source = waveforms.crossings(times, traces["ref_p"] - traces["ref_n"], 0.0, "rise")
        half = 0.5 * self.vdd
        rise = waveforms.stage_delay(source, waveforms.crossings(times, traces["ref"], half, "rise"))
        fall = waveforms.stage_delay(source, waveforms.crossings(times, traces["ref"], half, "fall"))
        return rise, fall


def join(parts):
    """Traces of consecutive parts on one time axis, each part's first point dropped after the first."""
    times, traces = [], {name: [] for name in TRACES}
    for index, (origin, part_times, part_traces) in enumerate(parts):
        keep = slice(1 if index else 0, None)
        times.append(part_times[keep] + origin)
        for name in TRACES:
            traces[name].append(part_traces[name][keep])
    return np.concatenate(times), {name: np.concatenate(values) for name, values in traces.items()}


def first_after(edges, t, what):
    later = edges[edges > t]
    if not len(later):
        raise BenchError(f"no {what} after {t * 1e9:.3f} ns")
    return float(later[0])


def last_before(edges, t, what):
    earlier = edges[edges < t]
    if not len(earlier):
        raise BenchError(f"no {what} before {t * 1e9:.3f} ns")
    return float(earlier[-1])


def detector_errors(ref, fb, release, cycles):
    """fb minus ref edge for each compare after the release, taken in order as the detector does."""
    ref = ref[ref > release][:cycles]
    fb = fb[fb > release][:cycles]
    if len(ref) < cycles or len(fb) < cycles:
        raise BenchError(f"{len(ref)} reference and {len(fb)} feedback edges after the release, "
                         f"expected {cycles}")
    return ref, fb, fb - ref


def frequency_ppm(errors, cycles=END_CYCLES):
    """Feedback frequency over the last cycles from the detector errors, against the reference."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) <= cycles:
        raise BenchError(f"{len(errors)} errors, need more than {cycles}")
    period = PERIOD + (errors[-1] - errors[-1 - cycles]) / cycles
    return (PERIOD / period - 1.0) * 1e6


def cycle_means(times, values, edges):
    return np.array([waveforms.mean_over(times, values, left, right)
                     for left, right in zip(edges[:-1], edges[1:])])


def settling_time(times, values, edges, start, final, tolerance=PUMP_TOLERANCE):
    """Time from start until the cycle means stay within tolerance of final."""
    edges = edges[edges >= start]
    means = cycle_means(times, values, edges)
    outside = np.nonzero(np.abs(means / final - 1.0) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(means) - 1:
        raise BenchError("the pump current has not settled by the end of the run")
    return float(edges[outside[-1] + 1] - start)


def high_zone_band(table, scale):
    """The measured band whose lock point lies highest, which must be in the high zone."""
    points = [(vtune, band) for band in range(tuning.BANDS) if table.complete(band)
              for vtune in [tuning.vtune_for(table, band, TARGET)] if vtune is not None]
    if not points:
        raise BenchError("no measured band reaches the target inside the window")
    vtune, band = max(points)
    if vtune <= ZONE_HIGH * scale:
        raise BenchError(f"the highest lock point, {vtune:.3f} V in band {band}, is not in the high zone")
    return band


def simulate(bench, zone="centre"):
    """Fit the loop, record the logic's sequence and run the three parts; returns the run's facts."""
    workdir = bench.workdir
    scale = bench.vdd / 1.2

    # fit oscillator and divider as the loop bench does, in the band nearest the window centre or
    # in the one whose lock point lies in the high zone
    table = band_table.measure_lock(bench, TARGET)
    fit = bench.fit_oscillator(table, high_zone_band(table, scale) if zone == "high" else None)
    band = fit["band"]
    print(f"band {band}: lock at {fit['v_lock']:.4f} V, Kvco {fit['kvco'] / 1e6:.1f} MHz/V", flush=True)

    # measure pump, detector, filter and tuning port for the model
    filter_values = blocks.filter_values(bench)
    pump = blocks.pump_current(bench, fit["v_lock"])
    offsets, charges = blocks.pump_charge(bench, fit["v_lock"])
    port = blocks.vtune_capacitance(bench, "port", band, fit["v_lock"])
    ref_rise, ref_fall = bench.reference_edges(fit, port["c_vtune"])
    print(f"reference path {ref_rise * 1e12:.1f} ps to the rising ref edge, "
          f"{ref_fall * 1e12:.1f} ps to the falling one", flush=True)

    # record the logic's own sequence at this band and zone
    v_start = fit["v_guess"]
    zone_lo, zone_hi = v_start < ZONE_LOW * scale, v_start > ZONE_HIGH * scale
    fb_delay = float(fit["fb"][0]) - 225e-12
    print("recording tauwake_ctrl through standby and wake in Icarus", flush=True)
    sequence, cpu = record_sequence(workdir, "sequence", band, zone_lo, zone_hi, fb_delay)
    bench.cpu["logic"] = cpu
    t_ref = reference_edge(fit, ref_rise, TEN_CYCLE_OFFSET)
    timeline = Timeline(sequence, t_ref, ref_rise, ref_fall, bench.vdd)
    if timeline.band != band:
        raise BenchError(f"the logic holds band {timeline.band}, the fit band {band}")

    # place the three parts of the run
    marks = sequence.marks
    run_fall = sequence.first("run", 0, marks["standby"])
    wake_first = min(when for when, _, _ in sequence.transitions(marks["wake"]))
    release = sequence.first("pfd_rst", 0, marks["wake"])
    hand_park = timeline.edge(timeline.edge_index(run_fall) + PARKED_CYCLES) + 0.75 * PERIOD
    hand_wake = timeline.edge(timeline.edge_index(wake_first) - 1) + 0.75 * PERIOD
    end = timeline.edge(timeline.edge_index(release) + RELOCK_CYCLES) + 0.95 * PERIOD
    print(f"entry to {hand_park * 1e9:.2f} ns, park to {hand_wake * 1e9:.2f} ns, wake to "
          f"{end * 1e9:.2f} ns", flush=True)

    # enter standby from lock, as the ten-cycle run starts
    values = {"t_ref": t_ref, "t_stop": hand_park + 10 * STEP, "t_max": STEP, "t_hold": hand_park,
              "v_start": v_start, **band_bits(band)}
    start = ".ic v(xpll.cp)={v_start} v(xpll.c0)={v_start} v(vtune)={v_start}\n" \
            ".include $ROOT/benches/loop_kick.sp"
    text = bench.part(values, timeline.sources(0.0, hand_park), start)
    held = bench.start_point(DECK, text)
    entry_times, _, state = bench.run_part("entry", text, held)
    origins = [0.0, float(entry_times[-1])]

    # park at long steps
    origin = origins[-1]
    stop = hand_wake - origin
    values = {"t_ref": timeline.edge(int(np.ceil((origin - t_ref) / PERIOD))) - origin,
              "t_stop": stop + 10 * PARK_STEP, "t_max": PARK_STEP, "t_hold": stop}
    text = bench.part(values, timeline.sources(origin, stop), "", gear=True)
    park_times, _, state = bench.run_part("park", text, initial_conditions(state, text))
    origins.append(origin + float(park_times[-1]))

    # wake, preset, release and relock at the ten-cycle run's step
    # The tank gets no kick here. It starts from the transient's own residue once the core's
    # bias is up, which a noiseless run can only place a little later than noise would.
    origin = origins[-1]
    stop = end - origin
    values = {"t_ref": timeline.edge(int(np.ceil((origin - t_ref) / PERIOD))) - origin,
              "t_stop": stop + 10 * STEP, "t_max": STEP, "t_hold": stop}
    text = bench.part(values, timeline.sources(origin, stop), "")
    bench.run_part("wake", text, initial_conditions(state, text))

    facts = {
        "corner": bench.corner, "origins_s": origins, "t_ref_s": t_ref, "ref_rise_s": ref_rise,
        "ref_fall_s": ref_fall, "band": band, "v_start": v_start, "zone_lo": bool(zone_lo),
        "zone_hi": bool(zone_hi), "fb_delay_s": fb_delay,
        "fit": {key: value for key, value in fit.items() if key != "fb"},
        "pump": pump, "charge_offsets_s": list(offsets), "charges_c": list(charges),
        "c_vtune_f": port["c_vtune"], "filter": filter_values, "cpu_seconds": bench.cpu,
    }
    (workdir / "parts.json").write_text(json.dumps(facts, indent=1, default=float))
    return facts


def report(bench, facts, started):
    """Measure a finished run from its folder, replay its feedback into the logic, compare the model."""
    workdir = bench.workdir
    half = 0.5 * bench.vdd
    origins = facts["origins_s"]
    fit = facts["fit"]
    sequence = Sequence(workdir / "sequence.csv")
    timeline = Timeline(sequence, facts["t_ref_s"], facts["ref_rise_s"], facts["ref_fall_s"], bench.vdd)
    parts = []
    for origin, name in zip(origins, ("entry", "park", "wake")):
        part_times, part_traces = waveforms.read_wrdata(workdir / f"{name}.txt", TRACES)
        parts.append((origin, part_times, part_traces))
    times, traces = join(parts)
    results = measure_run(times, traces, timeline, sequence, origins, half, fit["kvco"])

    # replay the transistors' feedback edges into the logic
    fb_rise = waveforms.crossings(times, traces["fb"], half, "rise")
    fb_fall = waveforms.crossings(times, traces["fb"], half, "fall")
    edges = sorted([(timeline.recorded_time(t), 1) for t in fb_rise if t > origins[2]] +
                   [(timeline.recorded_time(t), 0) for t in fb_fall if t > origins[2]])
    edge_file = workdir / "feedback_edges.txt"
    edge_file.write_text("".join(f"{when:.3f} {level}\n" for when, level in edges))
    print("replaying the feedback edges of the wake into tauwake_ctrl", flush=True)
    replay, cpu = record_sequence(workdir, "sequence_replayed", facts["band"], facts["zone_lo"],
                             facts["zone_hi"], facts["fb_delay_s"], edge_file)
    replay_match = int(sequence.after_wake() == replay.after_wake())

    # The model starts from the first compare and from the oscillator's frequency at the preset
    # level in the relock configuration, read after the release, as the 3 ps steps simulate it.
    loop = Loop(i_up=facts["pump"]["i_up"], i_down=facts["pump"]["i_down"], kvco=fit["kvco"], n=DIVIDE,
                fref=FREF, divider_delay=fit["delay"], charge_offsets=facts["charge_offsets_s"],
                charge_values=facts["charges_c"], c_vtune=facts["c_vtune_f"], **facts["filter"])
    errors = results["errors"]
    offset = results["frequency_release"] - TARGET
    modelled, _, _ = loop.step_response(errors[0] - loop.static_offset, RELOCK_CYCLES, offset)
    modelled = modelled + loop.static_offset
    try:
        model_lock = lock_time(loop, errors[0] - loop.static_offset, offset)
    except BenchError as error:
        print(f"model relock from this start: {error}", flush=True)
        model_lock = float("nan")

    figures = {
        "standby_band": facts["band"],
        "standby_v_lock_v": fit["v_lock"],
        "standby_kvco_mhz_per_v": fit["kvco"] / 1e6,
        "standby_zone_lo": int(facts["zone_lo"]),
        "standby_zone_hi": int(facts["zone_hi"]),
        "standby_reset_fraction": results["entry_fraction"],
        "standby_vtune_entry_v": results["vtune_entry"],
        "standby_vtune_wake_v": results["vtune_wake"],
        "standby_park_droop_mv": (results["vtune_wake"] - results["vtune_entry"]) * 1e3,
        "standby_tank_parked_mv": results["tank_parked"] * 1e3,
        "standby_oscillator_start_ns": results["oscillator_start"] * 1e9,
        "preset_level_v": results["preset_level"],
        "preset_vtune_v": results["vtune_preset"],
        "preset_error_mv": (results["vtune_preset"] - results["preset_level"]) * 1e3,
        "preset_settle_ns": results["preset_settle"] * 1e9,
        "preset_frequency_drift_ppm_per_ns": results["frequency_drift"] / TARGET * 1e6 * 1e-9,
        "preset_frequency_error_ppm": (results["frequency_preset"] / TARGET - 1.0) * 1e6,
        "release_frequency_error_ppm": (results["frequency_release"] / TARGET - 1.0) * 1e6,
        "release_frequency_error_step_corrected_ppm":
            (waveforms.tank_frequency(results["frequency_release"], STEP) / TARGET - 1.0) * 1e6,
        "pump_up_locked_ua": results["i_up_locked"] * 1e6,
        "pump_down_locked_ua": results["i_down_locked"] * 1e6,
        "pump_settle_after_wake_ns": results["pump_settle_wake"] * 1e9,
        "pump_standby_deviation_pct": results["pump_standby_deviation"] * 100,
        "pump_relock_deviation_pct": results["pump_relock_deviation"] * 100,
        "run_after_reference_ps": results["run_delay"] * 1e12,
        "release_fraction": results["release_fraction"],
        "release_after_wake_cycles": results["release_after_wake"] / PERIOD,
        "sequence_replay_match": replay_match,
        "relock_vt_hi_cycles": results["vt_hi_cycles"],
        "relock_vt_lo_cycles": results["vt_lo_cycles"],
        "relock_c0_min_v": results["c0_range"][0],
        "relock_c0_max_v": results["c0_range"][1],
        "relock_vtune_min_v": results["vtune_range"][0],
        "relock_vtune_max_v": results["vtune_range"][1],
        "band_kept": int(results["bands"] == [facts["band"]]),
    }
    for index, error in enumerate(errors):
        figures[f"relock_error_{index + 1}_ps"] = error * 1e12
    figures["relock_frequency_end_ppm"] = frequency_ppm(errors)
    for index, error in enumerate(modelled):
        figures[f"model_error_{index + 1}_ps"] = error * 1e12
    figures["model_frequency_end_ppm"] = frequency_ppm(modelled)
    figures["model_worst_difference_ps"] = float(np.max(np.abs(modelled - errors))) * 1e12
    figures["model_relock_after_first_compare_us"] = model_lock * 1e6
    figures["model_relock_after_wake_us"] = (model_lock + results["first_compare_after_wake"]) * 1e6
    cpu_seconds = dict(facts["cpu_seconds"])
    if started is not None:
        cpu_seconds["logic"] = cpu_seconds.get("logic", 0.0) + cpu
    for name, value in cpu_seconds.items():
        figures[f"cpu_seconds_{name}"] = value
    figures["cpu_seconds_total"] = sum(cpu_seconds.values())
    if started is not None:
        figures["wall_seconds"] = time.monotonic() - started

    record = {
        "corner": facts["corner"],
        "sequence": f"{sequence.title}; recorded by benches/standby_sequence_tb.sv in the run",
        "figures": figures,
        "origins_s": origins,
        "controls": {name: edges for name, edges in timeline.edges.items()},
        "reference_edges_s": list(results["ref"]),
        "feedback_edges_s": list(results["fb"]),
        "errors_ps": list(errors * 1e12),
        "model_errors_ps": list(modelled * 1e12),
        "cycle_starts_s": list(results["cycle_starts"]),
        "tank_cycle_hz": list(results["tank_cycles"]),
        "pump_up_cycle_ua": list(results["i_up_cycles"] * 1e6),
        "pump_down_cycle_ua": list(results["i_down_cycles"] * 1e6),
        "vtune_cycle_v": list(results["vtune_cycles"]),
    }
    (workdir / "standby.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return replay_match


def main(argv=None):
    parser = argparse.ArgumentParser(description="standby and wake on transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--zone", choices=("centre", "high"), default="centre",
                        help="lock in the band nearest the window centre, or in the one whose lock point "
                             "lies in the high zone")
    parser.add_argument("--report-only", action="store_true",
                        help="measure the waveforms that the last run left in its folder again")
    args = parser.parse_args(argv)
    started = time.monotonic()
    bench = StandbyBench(args.corner)
    print(f"standby run at {bench.corner} in {bench.workdir}", flush=True)
    try:
        if args.report_only:
            print("measuring the last run's waveforms; its CPU seconds are the ones it recorded", flush=True)
            facts = json.loads((bench.workdir / "parts.json").read_text())
            started = None
        else:
            facts = simulate(bench, args.zone)
        matched = report(bench, facts, started)
    except (OSError, KeyError, json.JSONDecodeError, ngspice.SpiceError, waveforms.MeasureError, BenchError,
            tuning.BandTableError, blocks.BlockError, ModelError) as error:
        print(f"standby run failed: {error}", flush=True)
        return 1
    if not matched:
        print("standby run failed: the logic drives a different sequence with the transistors' "
              "feedback edges", flush=True)
        return 1
    return 0


def cycle_frequencies(tank, edges):
    """Tank frequency over each interval between reference edges, from its rising crossings."""
    frequencies = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = tank[(tank >= left) & (tank < right)]
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) > 2 else float("nan"))
    return np.array(frequencies)


def measure_run(times, traces, timeline, sequence, origins, half, kvco):
    """Figures of the joined run: entry, park, preset, pump, release and relock."""
    ref = waveforms.crossings(times, traces["ref"], half, "rise")
    fb = waveforms.crossings(times, traces["fb"], half, "rise")
    tank = waveforms.crossings(times, traces["tank"], 0.0, "rise")
    entry = first_after(waveforms.crossings(times, traces["pfd_rst"], half, "rise"), 0.0, "detector reset")
    wake_edge = first_after(waveforms.crossings(times, traces["en_vco"], half, "rise"), origins[2],
                            "oscillator enable")
    run_rise = first_after(waveforms.crossings(times, traces["run"], half, "rise"), wake_edge, "run")
    release = first_after(waveforms.crossings(times, traces["pfd_rst"], half, "fall"), wake_edge,
                          "detector release")
    preset_rise = first_after(waveforms.crossings(times, traces["preset"], half, "rise"), origins[2],
                         "preset")

    # check the zone the logic was given against the comparators at standby entry
    zone = {name: bool(np.interp(entry, times, traces[name]) > half) for name in ("zone_lo", "zone_hi")}
    given = dict(zip(("zone_lo", "zone_hi"), (bool(int(value)) for value in re.findall(
        r"zone_(?:lo|hi) (\d)", sequence.title))))
    if zone != given:
        raise BenchError(f"comparators read {zone} at standby entry, the logic was given {given}")

    # park
    tank_end = (times > origins[1] - PERIOD) & (times <= origins[1])
    tank_parked = float(np.max(np.abs(traces["tank"][tank_end])))
    vtune_entry = waveforms.mean_over(times, traces["vtune"], entry - PERIOD, entry)
    vtune_wake = waveforms.mean_over(times, traces["vtune"], wake_edge - PERIOD, wake_edge)

    # oscillator start and preset
    swing = np.max(np.abs(traces["tank"][times > run_rise]))
    running = (times > wake_edge) & (np.abs(traces["tank"]) > 0.5 * swing)
    if not np.any(running):
        raise BenchError("the oscillator did not start after the wake")
    oscillator_start = float(times[running][0] - wake_edge)
    lvl = sequence.at(sequence.first("preset", 1, sequence.marks["wake"]))
    level_name = "vp_hi" if lvl["lvl1"] else "vp_mid" if lvl["lvl0"] else "vp_lo"
    preset_level = waveforms.mean_over(times, traces[level_name], release - PERIOD, release)
    vtune_preset = waveforms.mean_over(times, traces["vtune"], release - PERIOD, release)
    inside = np.abs(traces["vtune"] - vtune_preset) <= 2e-3
    window = (times > preset_rise) & (times < release)
    outside = np.nonzero(window & ~inside)[0]
    preset_settle = float(times[outside[-1]] - preset_rise) if len(outside) else 0.0

    # tank frequency before the dividers run, and its drift there
    cycle_edges = ref[(ref > origins[2]) & (ref <= release + (RELOCK_CYCLES + 0.5) * PERIOD)]
    tank_cycles = cycle_frequencies(tank, cycle_edges)
    before_run = np.nonzero((cycle_edges[1:] <= run_rise) & (cycle_edges[:-1] >= run_rise - 16 * PERIOD))[0]
    if len(before_run) < 8:
        raise BenchError("fewer than eight reference cycles of a running tank before the dividers start")
    frequency_preset = float(np.mean(tank_cycles[before_run]))
    frequency_drift = float(np.polyfit(cycle_edges[before_run], tank_cycles[before_run], 1)[0])

    # the tank at the preset level once the dividers and the output run, from cycles 2 to 4 after the
    # release with the loop's own tuning moves taken out at the fitted gain
    vtune_cycles = cycle_means(times, traces["vtune"], cycle_edges)
    after = np.nonzero(cycle_edges[:-1] > release)[0][1:4]
    if len(after) < 3:
        raise BenchError("fewer than four reference cycles after the release")
    frequency_release = float(np.mean(tank_cycles[after] - kvco * (vtune_cycles[after] - vtune_preset)))

    # pump currents, averaged over each reference cycle, against their values in lock
    ref_relock, fb_relock, errors = detector_errors(ref, fb, release, RELOCK_CYCLES)
    i_up = np.abs(traces["i_up"])
    i_down = np.abs(traces["i_down"])
    locked_edges = ref[ref < entry]
    if len(locked_edges) < 2:
        raise BenchError("no whole reference cycle in lock before standby")
    up_locked = waveforms.mean_over(times, i_up, locked_edges[0], entry)
    down_locked = waveforms.mean_over(times, i_down, locked_edges[0], entry)
    up_cycles = cycle_means(times, i_up, cycle_edges)
    down_cycles = cycle_means(times, i_down, cycle_edges)
    standby_edges = ref[(ref > origins[1]) & (ref <= release)]
    deviation = max(float(np.max(np.abs(cycle_means(times, i_up, standby_edges) / up_locked - 1))),
                    float(np.max(np.abs(cycle_means(times, i_down, standby_edges) / down_locked - 1))))
    relocking = cycle_edges[:-1] > release
    relock_deviation = max(float(np.max(np.abs(up_cycles[relocking] / up_locked - 1))),
                           float(np.max(np.abs(down_cycles[relocking] / down_locked - 1))))
    try:
        pump_wake = max(settling_time(times, i_up, cycle_edges, wake_edge, up_locked),
                        settling_time(times, i_down, cycle_edges, wake_edge, down_locked))
    except BenchError as error:
        print(f"pump currents: {error}", flush=True)
        pump_wake = float("nan")

    # window comparators and the filter's nodes over the relock cycles
    flags = {name: cycle_means(times, traces[name], cycle_edges)[relocking] > half for name in ("vt_hi", "vt_lo")}
    c0_cycles = cycle_means(times, traces["c0"], cycle_edges)[relocking]
    vtune_relock = vtune_cycles[relocking]

    # releases against the reference at the detector
    release_fraction = (release - last_before(ref, release, "reference edge")) / PERIOD
    entry_fraction = (entry - last_before(ref, entry, "reference edge")) / PERIOD
    run_delay = run_rise - last_before(ref, run_rise, "reference edge")
    return {
        "ref": ref_relock, "fb": fb_relock, "errors": errors,
        "vtune_entry": vtune_entry, "vtune_wake": vtune_wake, "tank_parked": tank_parked,
        "oscillator_start": oscillator_start, "preset_level": preset_level,
        "vtune_preset": vtune_preset, "preset_settle": preset_settle,
        "frequency_preset": frequency_preset, "frequency_drift": frequency_drift,
        "frequency_release": frequency_release,
        "i_up_locked": up_locked, "i_down_locked": down_locked,
        "pump_standby_deviation": deviation, "pump_relock_deviation": relock_deviation,
        "pump_settle_wake": pump_wake,
        "i_up_cycles": up_cycles, "i_down_cycles": down_cycles, "vtune_cycles": vtune_cycles,
        "tank_cycles": tank_cycles, "cycle_starts": cycle_edges[:-1],
        "run_delay": run_delay, "release_fraction": release_fraction, "entry_fraction": entry_fraction,
        "release_after_wake": release - wake_edge,
        "first_compare_after_wake": float(min(ref_relock[0], fb_relock[0]) - wake_edge),
        "vt_hi_cycles": int(np.sum(flags["vt_hi"])), "vt_lo_cycles": int(np.sum(flags["vt_lo"])),
        "c0_range": (float(np.min(c0_cycles)), float(np.max(c0_cycles))),
        "vtune_range": (float(np.min(vtune_relock)), float(np.max(vtune_relock))),
        "bands": sorted({row["band"] for row in sequence.rows if row["time_ps"] >= sequence.marks["standby"]}
                        | {sequence.at(sequence.marks["standby"])["band"]}),
    }


if __name__ == "__main__":
    sys.exit(main())
