"""Loop bench"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import measure, spice
from model.loop import Loop

LEAVES = [
    "bias", "ladder", "vco", "coil", "div_front", "cml_div2", "cml2cmos", "tspc_div2",
    "ref_buffer", "pfd", "cp_dual", "loop_filter", "vtune_preset", "vtune_window", "out_buffer",
]
BENCHES = spice.ROOT / "benches"

FREF = 312.5e6
PERIOD = 1.0 / FREF
DIVIDE = 32
TARGET = DIVIDE * FREF
SETTLE_STEP = 100e-12
SETTLE_CYCLES = 420
WINDOW_CYCLES = 32
TEN_CYCLE_OFFSET = 20e-12
FIRST_BAND = 7
START_BAND = 9


class BenchError(RuntimeError):
    pass


def set_params(text, values):
    """Rewrite name=value on the deck's .param lines; every name must be there."""
    missing = set(values)
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in values.items():
                pattern = re.compile(rf"(\b{name}=)\S+")
                if pattern.search(line):
                    line = pattern.sub(lambda match: f"{match.group(1)}{value:.12g}", line)
                    missing.discard(name)
        lines.append(line)
    if missing:
        raise BenchError(f"deck has no .param for {sorted(missing)}")
    return "\n".join(lines) + "\n"


def raw_point(path, index):
    """Node voltages at one point (0 first, -1 last) of an ngspice ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + column].split()[1] for column in range(count)]
        tokens = " ".join(lines[values_at:]).split()
        if len(tokens) != points * (count + 1):
            raise ValueError(f"{len(tokens)} values for {points} points of {count}")
        start = (index % points) * (count + 1) + 1
        values = [float(token) for token in tokens[start:start + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"unreadable raw file {path}: {error}") from error
    nodes = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name.startswith("i(") or name.endswith("#branch"):
            continue
        nodes[name] = value
    return nodes


def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(4)}


class Bench:
    def __init__(self, corner=None):
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.corner = corner or "tt"
            self.workdir = spice.ROOT / "runs" / "loop" / self.corner
            self.header = spice.header_text(self.corner)
            self.netlist = spice.cells_text(LEAVES)
        self.vdd = float(spice.corners()[self.corner]["vdd"])
        self.cpu = {}
        self.start_points = {}

    def deck_text(self, deck, values):
        text = (BENCHES / deck).read_text()
        if values:
            text = set_params(text, values)
        return spice.compose(text, self.header, self.netlist).replace("$ROOT", str(spice.ROOT))

    def simulate(self, name, deck, values=None):
        text = self.deck_text(deck, values)
        text = text.replace("\n.options", "\n" + self.start_point(deck, text) + "\n.options", 1)
        print(f"running {name}", flush=True)
        try:
            log, cpu = spice.run(text, self.workdir, name)
        except spice.SpiceError as error:
            # Retry once with gmin at 1e-11 S, which carried the whole loop's operating point
            # where 1e-12 S did not; the run says so.
            print(f"  {name} failed ({error}); retrying with gmin=1e-11", flush=True)
            self.cpu[f"{name}_failed"] = error.cpu
            text = text.replace("\n.options method=trap", "\n.options gmin=1e-11 method=trap", 1)
            log, cpu = spice.run(text, self.workdir, name)
        self.cpu[name] = cpu
        print(f"  {name} took {cpu:.1f} s of CPU", flush=True)
        return log

    def start_point(self, deck, text):
        """Node voltages of the deck's operating point, reached by sweeping vcc up.

        A plain operating point of the whole loop sends the kit's npn13G2 models to NaN on
        the first Newton steps, while a sweep of vcc in 25 mV steps from a low supply
        converges. Every run starts from the sweep's last point as a .nodeset and keeps its
        own .ic.
        """
        if deck in self.start_points:
            return self.start_points[deck]
        name = f"start_{Path(deck).stem}"
        text = re.sub(r"^\.tran", "*.tran", text, flags=re.M)

        # solve at one band, which converged at every corner; the guess serves every band
        if re.search(r"^\.param .*\bb0=", text, flags=re.M):
            text = set_params(text, band_bits(START_BAND))
        vcc = spice.corners()[self.corner]["params"]["vcc"]
        has_vcc = re.search(r"^vcc\s", text, flags=re.M) or "loop_harness.sp" in text
        holds_vtune = re.search(r"^\.param .*\bv_start=", text, flags=re.M)

        # sweep from a few starting supplies, holding the filter (it floats at dc) near its start
        unheated = "alterparam npn13G2 selft=0\nreset\n"
        solves = ["op"]
        if has_vcc:
            solves = [f"dc vcc 0.5 {vcc} 0.025", unheated + "op", f"dc vcc 0 {vcc} 0.025",
                      unheated + f"dc vcc 0 {vcc} 0.025"]
        holds = ["{v_start}", "{v_start-0.05}", "0.6"] if holds_vtune else [None]
        for solve, hold in [(solve, hold) for hold in holds for solve in solves]:
            control = "\n".join([".control", solve, "set filetype=ascii", f"write {name}.raw", ".endc"])
            attempt = re.sub(r"^\.control.*?^\.endc", control, text, flags=re.S | re.M)
            if hold:
                attempt = attempt.replace("\n.options", f"\nvstart_hold vtune 0 {hold}\n.options", 1)
            (self.workdir / f"{name}.raw").unlink(missing_ok=True)
            try:
                _, cpu = spice.run(attempt, self.workdir, name)
            except spice.SpiceError as error:
                self.cpu[name] = self.cpu.get(name, 0.0) + error.cpu
                method = solve.replace(unheated, "unheated ")
                print(f"  start point by '{method}', vtune held at {hold}, failed: {error}", flush=True)
                continue
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu
            break
        else:
            raise BenchError(f"no operating point for {deck}")
        lines = [f"+ v({node})={value:.6g}"
                 for node, value in raw_point(self.workdir / f"{name}.raw", -1).items()
                 if "#" not in node and node != "time"]
        if not lines:
            raise BenchError(f"no node voltages in the {name} operating point")
        self.start_points[deck] = ".nodeset\n" + "\n".join(lines)
        return self.start_points[deck]

    def values(self, log, names):
        found = spice.measures(log)
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError(f"no value printed for {missing}")
        return {name: found[name] for name in names}

    # blocks measured for the model

    def filter_values(self):
        log = self.simulate("filter", "filter_values.sp")
        return self.values(log, ["r0", "r3", "c0", "c1", "c3"])

    def pump_current(self, v_out):
        log = self.simulate("pump", "pump_current.sp", {"v_out": v_out})
        return self.values(log, ["i_up", "i_down"])

    def oscillator_run(self, name, band, v_tune, stop):
        self.simulate(name, "loop_fit.sp", {"v_tune": v_tune, "t_stop": stop, **band_bits(band)})
        names = ["outp", "outn", "d2_p", "d2_n", "d4_p", "d4_n", "d8_p", "d8_n", "d16_p", "d16_n",
                 "d16_cmos", "fb"]
        times, traces = measure.read_wrdata(self.workdir / "fit.txt", names)
        (self.workdir / "fit.txt").rename(self.workdir / f"{name}.txt")
        return times, traces

    def frequency(self, times, traces, start):
        tank = traces["outp"] - traces["outn"]
        edges = measure.crossings(times, tank, 0.0, "rise")
        return measure.mean_frequency(edges, start=start)

    def divider_delay(self, times, traces):
        """Sum of stage delays from the tank crossing to the feedback edge."""
        half_vdd = 0.5 * self.vdd

        def both(trace, level):
            return np.sort(np.concatenate([
                measure.crossings(times, trace, level, "rise"),
                measure.crossings(times, trace, level, "fall"),
            ]))

        stages = [both(traces["outp"] - traces["outn"], 0.0)]
        for name in ("d2", "d4", "d8", "d16"):
            stages.append(both(traces[f"{name}_p"] - traces[f"{name}_n"], 0.0))
        stages.append(both(traces["d16_cmos"], half_vdd))
        delay = sum(measure.stage_delay(inputs, outputs)
                    for inputs, outputs in zip(stages[:-1], stages[1:]))

        # the TSPC stage moves on rising clock edges only
        cmos_rise = measure.crossings(times, traces["d16_cmos"], half_vdd, "rise")
        return delay + measure.stage_delay(cmos_rise, both(traces["fb"], half_vdd))

    def find_band(self):
        """Band whose mid-window frequency is nearest the target."""
        measured = {}

        def at_mid(band):
            if band not in measured:
                times, traces = self.oscillator_run(f"band{band}", band, 0.6, 3e-9)
                measured[band] = self.frequency(times, traces, 1.5e-9)
                print(f"  band {band}: {measured[band] / 1e9:.4f} GHz at 0.6 V", flush=True)
            return measured[band]

        low = at_mid(FIRST_BAND)
        high = at_mid(FIRST_BAND + 1)
        step = math.log(high / low)
        if step <= 0:
            raise BenchError("band code does not raise the frequency")
        band = FIRST_BAND + round(math.log(TARGET / low) / step)
        band = min(15, max(0, band))
        for _ in range(2):
            error = math.log(TARGET / at_mid(band)) / step
            if abs(error) <= 0.5:
                break
            band = min(15, max(0, band + (1 if error > 0 else -1)))
        return band, at_mid(band), step

    def fit_oscillator(self, band, f_mid, kvco_guess):
        """Quadratic frequency against v_tune in the band, and the divider delay."""
        centre = min(0.85, max(0.35, 0.6 + (TARGET - f_mid) / kvco_guess))
        points = [centre - 0.08, centre, centre + 0.08]
        frequencies, delays = [], []
        for index, v_tune in enumerate(points):
            times, traces = self.oscillator_run(f"fit{index}", band, v_tune, 8e-9)
            frequencies.append(self.frequency(times, traces, 1.5e-9))
            delays.append(self.divider_delay(times, traces))
            print(f"  v_tune {v_tune:.3f} V: {frequencies[-1] / 1e9:.5f} GHz", flush=True)
        k2, k1, f0 = np.polyfit(np.array(points) - centre, frequencies, 2)
        roots = [root.real for root in np.roots([k2, k1, f0 - TARGET]) if abs(root.imag) < 1e-12]
        if not roots:
            raise BenchError("fitted curve never reaches the target")
        offset = min(roots, key=abs)
        v_lock = centre + offset
        kvco = k1 + 2 * k2 * offset
        return {"v_lock": v_lock, "kvco": kvco, "k2": k2, "delay": float(np.mean(delays)),
                "points": points, "frequencies": frequencies}

    # closed-loop runs

    def settle(self, fit):
        ref_edge = 2e-9
        values = {
            "t_ref": ref_edge, "t_stop": ref_edge + 2 * PERIOD,
            "v_start": fit["v_lock"], "f0": TARGET, "k1": fit["kvco"], "k2": fit["k2"],
            "delay": fit["delay"], "phase0": 0.0,
        }
        half = 0.5 * self.vdd
        names = ["ref_p", "ref_n", "ref", "fb", "vtune"]

        # measure the reference path first, so the step at the detector is SETTLE_STEP
        self.simulate("ref_path", "loop_settle.sp", values)
        times, traces = measure.read_wrdata(self.workdir / "settle.txt", names)
        source = measure.crossings(times, traces["ref_p"] - traces["ref_n"], 0.0, "rise")
        ref_delay = measure.stage_delay(source, measure.crossings(times, traces["ref"], half, "rise"))

        target_fb = ref_edge + ref_delay + SETTLE_STEP
        values["phase0"] = (FREF * (target_fb - fit["delay"])) % 1.0
        values["t_stop"] = ref_edge + SETTLE_CYCLES * PERIOD
        self.simulate("settle", "loop_settle.sp", values)
        times, traces = measure.read_wrdata(self.workdir / "settle.txt", names)
        ref = measure.crossings(times, traces["ref"], half, "rise")
        fb = measure.crossings(times, traces["fb"], half, "rise")
        errors = measure.edge_offsets(ref, fb)
        last = errors[-WINDOW_CYCLES:]
        fb_last = fb[-WINDOW_CYCLES - 1:]
        return {
            "errors": errors,
            "ref_delay": ref_delay,
            "wander_ps": measure.peak_to_peak(last) * 1e12,
            "static_ps": float(np.mean(last)) * 1e12,
            "frequency_ppm": measure.frequency_error_ppm(fb_last, FREF),
        }

    def ten_cycle_start(self, band, fit):
        """Trim the starting v_tune and find the first feedback edge with no reference."""
        v_start = fit["v_lock"]
        for attempt in range(2):
            name = f"prerun{attempt}"
            values = {"t_ref": 1.0, "t_stop": 9e-9, "v_start": v_start, **band_bits(band)}
            self.simulate(name, "loop_ten_cycle.sp", values)
            times, traces = self.ten_cycle_traces(name)
            tank = traces["outp"] - traces["outn"]
            edges = measure.crossings(times, tank, 0.0, "rise")
            frequency = measure.mean_frequency(edges, start=1.5e-9)
            fb = measure.crossings(times, traces["fb"], 0.5 * self.vdd, "rise")
            print(f"  start at {v_start:.4f} V runs at {frequency / 1e9:.5f} GHz", flush=True)
            if attempt == 0:
                v_start -= (frequency - TARGET) / fit["kvco"]
        first = fb[fb > 5e-9]
        if len(first) == 0:
            raise BenchError("no feedback edge after 5 ns in the start run")
        return v_start, frequency, first[0]

    def ten_cycle_traces(self, name):
        names = ["outp", "outn", "ref_p", "ref_n", "ref", "fb", "vtune", "i_vcc", "i_vdd"]
        times, traces = measure.read_wrdata(self.workdir / "ten_cycle.txt", names)
        (self.workdir / "ten_cycle.txt").rename(self.workdir / f"{name}.txt")
        return times, traces

    def ten_cycle(self, band, fit, ref_delay, offset=TEN_CYCLE_OFFSET, cycles=10, name="ten_cycle"):
        """Closed loop on transistors from a phase offset, started at the lock point."""
        v_start, frequency, fb_first = self.ten_cycle_start(band, fit)
        ref_edge = fb_first - offset - ref_delay
        stop = ref_edge + cycles * PERIOD + 0.5e-9
        values = {"t_ref": ref_edge, "t_stop": stop, "v_start": v_start, **band_bits(band)}
        self.simulate(name, "loop_ten_cycle.sp", values)
        times, traces = self.ten_cycle_traces(name)
        half = 0.5 * self.vdd
        ref = measure.crossings(times, traces["ref"], half, "rise")
        fb = measure.crossings(times, traces["fb"], half, "rise")
        fb = fb[fb > ref[0] - 0.5 * PERIOD]
        tank = measure.crossings(times, traces["outp"] - traces["outn"], 0.0, "rise")
        counts = measure.counts_between(fb, tank)
        errors = measure.edge_offsets(ref, fb)
        start, stop_window = ref_edge, ref_edge + cycles * PERIOD
        before = measure.mean_over(times, traces["vtune"], ref_edge - PERIOD, ref_edge)
        after = measure.mean_over(times, traces["vtune"], stop_window - PERIOD, stop_window)
        vcc = float(spice.corners()[self.corner]["params"]["vcc"])
        power = measure.power(times, [(vcc, -traces["i_vcc"]), (self.vdd, -traces["i_vdd"])],
                              start, stop_window)
        return {
            "counts": counts, "errors": errors, "correction": after - before,
            "frequency": frequency, "power": power,
        }


def main(argv=None):
    parser = argparse.ArgumentParser(description="tauwake loop bench")
    parser.add_argument("--corner", default=None, help="corner for a hand run (signoff sets its own)")
    args = parser.parse_args(argv)
    bench = Bench(args.corner)
    print(f"loop bench at {bench.corner} in {bench.workdir}", flush=True)

    try:
        # fit oscillator and divider
        band, f_mid, step = bench.find_band()
        fit = bench.fit_oscillator(band, f_mid, kvco_guess=270e6)
        print(f"band {band}: lock at {fit['v_lock']:.4f} V, Kvco {fit['kvco'] / 1e6:.1f} MHz/V, "
              f"divider delay {fit['delay'] * 1e12:.1f} ps", flush=True)

        # measure pump and filter
        filter_values = bench.filter_values()
        pump = bench.pump_current(fit["v_lock"])
        loop = Loop(i_up=pump["i_up"], i_down=pump["i_down"], kvco=fit["kvco"], n=DIVIDE,
                    fref=FREF, divider_delay=fit["delay"], **filter_values)
        bandwidth, margin = loop.bandwidth_and_margin()
        print(f"model: Iup {pump['i_up'] * 1e6:.1f} uA, Idn {pump['i_down'] * 1e6:.1f} uA, "
              f"bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)

        # settling run against the model
        settle = bench.settle(fit)
        measured = settle["errors"] - settle["static_ps"] * 1e-12
        predicted, _, _ = loop.step_response(measured[0], len(measured))
        model_error = np.max(np.abs(measured - predicted)) / abs(measured[0]) * 100

        # ten cycles on transistors against the model
        ten = bench.ten_cycle(band, fit, settle["ref_delay"])
        _, times, v_tune = loop.step_response(ten["errors"][0], 10, ten["frequency"] - TARGET)
        predicted_correction = float(np.mean(v_tune[-16:]))
        correction_ratio = ten["correction"] / predicted_correction
    except (spice.SpiceError, measure.MeasureError, BenchError) as error:
        print(f"loop bench failed: {error}", flush=True)
        return 1

    print(f"ten-cycle counts {ten['counts']}, first offset {ten['errors'][0] * 1e12:.1f} ps, "
          f"correction {ten['correction'] * 1e3:.3f} mV against {predicted_correction * 1e3:.3f} mV",
          flush=True)
    figures = {
        "divide_ratio": measure.worst_count(ten["counts"], DIVIDE),
        "correction_ratio": correction_ratio,
        "settle_wander_ps": settle["wander_ps"],
        "settle_frequency_ppm": settle["frequency_ppm"],
        "power_mw": ten["power"] * 1e3,
        "model_error_pct": model_error,
        "loop_band": band,
        "loop_v_lock_v": fit["v_lock"],
        "loop_kvco_mhz_per_v": fit["kvco"] / 1e6,
        "loop_divider_delay_ps": fit["delay"] * 1e12,
        "loop_icp_ua": loop.icp * 1e6,
        "loop_model_bandwidth_mhz": bandwidth / 1e6,
        "loop_model_phase_margin_deg": margin,
        "loop_static_phase_ps": settle["static_ps"],
    }
    for name, cpu in bench.cpu.items():
        figures[f"cpu_seconds_{name}"] = cpu
    figures["cpu_seconds_total"] = sum(bench.cpu.values())
    summary = {
        "corner": bench.corner, "figures": figures,
        "settle_errors_ps": list(settle["errors"] * 1e12),
        "settle_model_ps": list((predicted + settle["static_ps"] * 1e-12) * 1e12),
        "ten_cycle_counts": ten["counts"], "ten_cycle_errors_ps": list(ten["errors"] * 1e12),
        "fit_points_v": fit["points"], "fit_frequencies_hz": fit["frequencies"],
    }
    (bench.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
