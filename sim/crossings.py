"""Crossing runs"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from sim import ngspice
from sim.harness import BenchError, set_params

DOC = ngspice.ROOT / "doc" / "crossings.md"
RUNS = ngspice.ROOT / "runs" / "crossings"
REFERENCE = "tt"

# shared limits and stimulus
BVCEO = 1.6
THIN_OXIDE = 1.5
REFERENCE_PERIOD = 1 / 312.5e6
HIGHEST_OUTPUT = 10.3125e9
EXTRACTED_SPEED = 0.45


def corner(name, process, passives, hbt, temp, vdd, vcc):
    return {"name": name, "process": process, "res": passives, "cap": passives, "hbt": hbt,
            "temp": temp, "vdd": vdd, "params": {"vcc": vcc}}


CROSSINGS = {
    "ss_cold": corner("ss_cold", "ss", "wcs", "wcs", -40, 1.14, 2.375),
    "ff_hot_low": corner("ff_hot_low", "ff", "bcs", "bcs", 105, 1.14, 2.375),
    "rails_split_a": corner("rails_split_a", "tt", "typ", "typ", 27, 1.14, 2.625),
    "rails_split_b": corner("rails_split_b", "tt", "typ", "typ", 27, 1.26, 2.375),
    "ss_hot_bcs_rc": corner("ss_hot_bcs_rc", "ss", "bcs", "wcs", 105, 1.14, 2.375),
    "ff_cold_wcs_rc": corner("ff_cold_wcs_rc", "ff", "wcs", "bcs", -40, 1.26, 2.625),
}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"meas\w*\s.*\bfailed\b|\bfailed\b.*\bmeas|=\s*failed\b", re.I)


class CrossingError(RuntimeError):
    pass


def printed(log):
    """Every 'name = value' line of a log, as name -> list of value texts in order."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    return found


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def failed_measures(log):
    return [line.strip() for line in log.splitlines() if FAILED_MEASURE.search(line)]


class Figures:
    """The values a bench printed, held to the names and counts it must print."""

    def __init__(self, bench, log):
        failed = failed_measures(log)
        if failed:
            raise CrossingError(f"a measurement failed: {failed[0]}")
        found = printed(log)
        problems = []
        self.values = {}
        for name, count in bench.printed.items():
            texts = found.get(name, [])
            if len(texts) != count:
                problems.append(f"{name} printed {len(texts)} times, expected {count}")
                continue
            values = [number(text) for text in texts]
            if None in values:
                problems.append(f"{name} = {', '.join(texts)} is not a finite number")
                continue
            self.values[name] = values
        if problems:
            raise CrossingError("; ".join(problems))

    @classmethod
    def stored(cls, bench, values):
        """Figures saved by an earlier run, held to the same names and counts."""
        counts = {name: len(found) for name, found in values.items()}
        if counts != bench.printed:
            raise CrossingError(f"saved figures of {bench.name} do not match its printed names; rerun it")
        figures = cls.__new__(cls)
        figures.values = {name: [float(value) for value in found] for name, found in values.items()}
        return figures

    def all(self, name):
        if name not in self.values:
            raise CrossingError(f"{name} is not among the bench's printed names")
        return self.values[name]

    def last(self, name):
        return self.all(name)[-1]


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    cells: tuple
    printed: dict
    params: dict = field(default_factory=dict)
    about: str = ""


@dataclass
class Outcome:
    figures: Figures = None
    error: str = ""
    cpu: float = 0.0


class Reader:
    """What a check may read: its own bench at this crossing, other benches, and the reference."""

    def __init__(self, bench, outcomes, reference, crossing):
        self.bench = bench
        self.outcomes = outcomes
        self.references = reference
        self.vdd = float(crossing["vdd"])
        self.vcc = float(crossing["params"]["vcc"])

    @staticmethod
    def figures(outcomes, name, where):
        outcome = outcomes.get(name)
        if outcome is None:
            raise CrossingError(f"{name} was not run {where}")
        if outcome.figures is None:
            raise CrossingError(f"{name} failed {where}: {outcome.error}")
        return outcome.figures

    def last(self, name, bench=None):
        return self.figures(self.outcomes, bench or self.bench, "here").last(name)

    def all(self, name, bench=None):
        return self.figures(self.outcomes, bench or self.bench, "here").all(name)

    def reference(self, name, bench):
        return self.figures(self.references, bench, f"at {REFERENCE}").last(name)


@dataclass(frozen=True)
class Check:
    text: str
    figure: Callable
    unit: str
    low: float = None
    high: float = None
    key: bool = False
    digits: int = 3
    basis: str = ""

    @property
    def judged(self):
        return self.low is not None or self.high is not None

    def limit_text(self):
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"equal to {self.low:g} {self.unit}".rstrip()
            if math.isclose(self.low, -self.high):
                return f"within ±{self.high:g} {self.unit}".rstrip()
            return f"{self.low:g} to {self.high:g} {self.unit}".rstrip()
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}".rstrip()
        if self.high is not None:
            return f"at most {self.high:g} {self.unit}".rstrip()
        return "reported"

    def evaluate(self, reader):
        """Return (value, passed, reason); a figure that cannot be read fails."""
        try:
            value = float(self.figure(reader))
        except (CrossingError, ZeroDivisionError, ValueError) as error:
            return None, False, str(error)
        if not math.isfinite(value):
            return None, False, f"{self.text} is not finite"
        passed = (self.low is None or value >= self.low) and (self.high is None or value <= self.high)
        return value, passed, ""

    def show(self, value):
        text = f"{value:.{self.digits}g}"
        return f"{text} {self.unit}".rstrip()


@dataclass(frozen=True)
class Row:
    block: str
    bench: str
    checks: tuple
    needs: tuple = ()
    reference: tuple = ()


# figures

def worst(values):
    """The value farthest from zero, keeping its sign."""
    values = list(values)
    if not values:
        raise CrossingError("no values to pick a worst from")
    return max(values, key=abs)


def ratio_error_pct(measured, expected):
    return (measured / expected - 1) * 100


def divide_error_pct(reader, stage, bench):
    fin = BENCHES[bench].params["fin"]
    return ratio_error_pct(reader.last(f"f{stage}_ghz", bench) * 1e9, fin / 2 ** stage)


def ladder_error_mv(reader):
    taps = {"vref_cp_v": 0.25 * 1.2, "vth_wlo_v": 0.33, "vth_zlo_v": 0.50, "vth_zhi_v": 0.70,
            "vth_whi_v": 0.85, "vp_lo_v": 0.40, "vp_mid_v": 0.60, "vp_hi_v": 0.80}
    return worst((reader.last(name) - level * reader.vdd / 1.2) * 1e3 for name, level in taps.items())


def pump_current_ua(reader):
    return (reader.last("iup_min_ua", "cp_dc_tb") + reader.last("iup_max_ua", "cp_dc_tb")) / 2


def leakage_ps(reader):
    leak = worst([reader.last("leak_idle_low_na"), reader.last("leak_idle_high_na")]) * 1e-9
    return abs(leak) * REFERENCE_PERIOD / (pump_current_ua(reader) * 1e-6) * 1e12


def icp_r0_shift_pct(reader):
    here = pump_current_ua(reader) * reader.last("r0", "filter_values")
    typical = ((reader.reference("iup_min_ua", "cp_dc_tb") + reader.reference("iup_max_ua", "cp_dc_tb"))
               / 2 * reader.reference("r0", "filter_values"))
    return ratio_error_pct(here, typical)


def window_trips(reader):
    """vt_hi's trip as vtune rises and vt_lo's trip as it falls, in V."""
    high = 0.85 * reader.vdd / 1.2 + (reader.last("whi_offset_mv") + reader.last("whi_hyst_mv") / 2) / 1e3
    low = 0.33 * reader.vdd / 1.2 + (reader.last("wlo_offset_mv") - reader.last("wlo_hyst_mv") / 2) / 1e3
    return high, low


def names(*groups):
    return {name: 1 for group in groups for name in group.split()}


BENCHES = {bench.name: bench for bench in [
    # bias_tb and fbpath_tb print some names twice, first from meas and then scaled by print
    Bench("bias_tb", "bias_tb.sp", ("bias",), {
        **names("unit_drop_mv startup_us enable_us"),
        **{name: 2 for name in ("unit_tail_ua", "follower_vce_on", "replica_vce_on", "ivcc_ua")}},
        about="supplies ramped in 1 us, a 20 uA load step at 5 us, en low from 8 to 10 us"),
    Bench("ladder_tb", "ladder_tb.sp", ("ladder",), names(
        "vref_cp_v vth_wlo_v vth_zlo_v vth_zhi_v vth_whi_v vp_lo_v vp_mid_v vp_hi_v ivdd_ua"),
        about="taps at DC, then 20 mV of 10 MHz ripple on vdd"),
    Bench("vco_tb", "vco_tb.sp", ("vco", "coil", "div_front", "out_buffer", "loop_filter"), names(
        "freq_hz amplitude_vpp ivcc_ma vce_max thin_gate_bulk thin_gate_tune thin_bank_off",
        "gate_lo_bulk gate_lo_tune gate_mid_bulk gate_mid_tune gate_hi_bulk gate_hi_tune",
        "gate_top_bulk gate_top_tune"),
        params={"band": 8},
        about="band 8 at vtune 0.6 V through the loop filter, with the loop's loads and the ib_tune fixture"),
    Bench("cml_chain_tb", "cml_chain_tb.sp", ("div_front", "cml_div2"), names(
        "reset_f1_v reset_d2_v reset_d3_v reset_d4_v f1_ghz f2_ghz f3_ghz f4_ghz",
        "out_swing_mv vce_max vbc_max"),
        params={"fin": HIGHEST_OUTPUT},
        about="the four CML stages from a 10.3125 GHz tank stand-in"),
    Bench("cml_chain_margin", "cml_chain_tb.sp", ("div_front", "cml_div2"), {"f1_ghz": 1},
          params={"fin": HIGHEST_OUTPUT / EXTRACTED_SPEED},
          about="the same deck at 10.3125 GHz / 0.45 = 22.9 GHz"),
    Bench("fbpath_tb", "fbpath_tb.sp", ("cml2cmos", "tspc_div2", "ref_buffer"), {
        **names("ck_duty fb_duty ref_duty fb_period_ns diff_sens_ps_per_v"), "fb_low_in_reset": 2},
        about="625 MHz CML and the 312.5 MHz reference, vdd moved by ±60 mV"),
    Bench("pfd_tb", "pfd_tb.sp", ("pfd",), names(
        "reset_width_ps net_zero_ps gain_m20_p20 monotonic hold_up_v hold_dn_v"),
        about="ref and fb at 312.5 MHz, fb offset by -100 to 100 ps"),
    Bench("cp_dc_tb", "cp_dc_tb.sp", ("cp_dual",), names(
        "mismatch_pct iup_min_ua iup_max_ua leak_idle_low_na leak_idle_high_na q_0ps_fc pulse_icp_ua"),
        about="out held at 0.3 to 0.9 V, then equal 150 ps up and dn pulses into out at 0.6 V"),
    Bench("cp_lock_tb", "cp_lock_tb.sp", ("pfd", "cp_dual", "loop_filter"),
          {"q_cycle_fc": 3, "dump_end_mv": 3},
          about="the detector's pulses from aligned edges into the loop filter from 0.3, 0.6 and 0.9 V"),
    Bench("preset_tb", "preset_tb.sp", ("vtune_preset",), names(
        "settle1_ns settle2_ns settle3_ns residual1_mv residual2_mv residual3_mv idd_on_ua"),
        about="three presets from the far level into 35 pF and 2 pF"),
    Bench("window_tb", "window_tb.sp", ("vtune_window",), names(
        "whi_hyst_mv zhi_hyst_mv zlo_hyst_mv wlo_hyst_mv",
        "whi_offset_mv zhi_offset_mv zlo_offset_mv wlo_offset_mv idd_ua"),
        about="vtune ramped from 0.2 to 1.0 V and back at 2 mV/us"),
    Bench("out_buffer_tb", "out_buffer_tb.sp", ("out_buffer",), names(
        "swing_mv out_cm_v current_ma vce_max vbc_max"),
        about="10.3125 GHz tank stand-in into 150 fF on each output"),
    Bench("filter_values", "filter_values.sp", ("loop_filter",), names("r0 r3 c0 c1 c3"),
          about="element values at DC and 1 MHz"),
]}


BREAKDOWN = "npn13G2 BVceo (SG13G2 Process Specification, section 3.1: 1.6 V target, 1.4 V minimum)"
OXIDE = "thin-oxide limit (tauwake architecture, Supplies and corners)"
OWN = "criterion of these runs"

ROWS = [
    Row("bias", "bias_tb", (
        Check("unit swing against 0.12 vcc", lambda r: ratio_error_pct(r.last("unit_drop_mv"), 120 * r.vcc),
              "%", -2, 2, key=True, digits=2,
              basis="the bias loop's target of 0.12 vcc; errors of 2.8 and 3.5% were counted as failures "
                    "in the failure note on the unit swing"),
        Check("unit tail against 0.12 vcc / 600 ohm",
              lambda r: ratio_error_pct(r.last("unit_tail_ua"), 0.12 * r.vcc / 600 * 1e6), "%", -15, 15,
              digits=2, basis="design current of the contract unit, widened by the ±10% of rppd over its corners"),
        Check("start-up after the supply ramp", lambda r: r.last("startup_us"), "us", None, 3.9,
              basis="the testbench reads the settled block from 4.99 us on"),
        Check("start-up after en rises", lambda r: r.last("enable_us"), "us", None, 3.9,
              basis="the testbench reads the restarted block at 13.9 us"),
        Check("largest Vce, follower and replica tail",
              lambda r: max(r.last("follower_vce_on"), r.last("replica_vce_on")), "V", None, BVCEO,
              basis=BREAKDOWN),
        Check("vcc current", lambda r: r.last("ivcc_ua"), "uA"),
    )),
    Row("ladder", "ladder_tb", (
        Check("worst tap error", ladder_error_mv, "mV", -5, 5, key=True, digits=2,
              basis="the preset's 5 mV settling band; taps scale with vdd"),
        Check("vdd current", lambda r: r.last("ivdd_ua"), "uA"),
    )),
    Row("vco, coil", "vco_tb", (
        Check("differential amplitude", lambda r: r.last("amplitude_vpp"), "V pp", 0.4, None, key=True,
              basis=f"{OWN}: the core has started and swings enough to switch a CML input pair"),
        Check("largest collector-emitter peak", lambda r: r.last("vce_max"), "V", None, BVCEO, key=True,
              basis=BREAKDOWN),
        Check("largest thin-oxide voltage",
              lambda r: max(r.last(name) for name in ("thin_gate_bulk", "thin_gate_tune", "thin_bank_off")),
              "V", None, THIN_OXIDE, basis=OXIDE),
        Check("frequency, band 8 at 0.6 V", lambda r: r.last("freq_hz") / 1e9, "GHz", digits=4),
        Check("vcc current", lambda r: r.last("ivcc_ma"), "mA"),
    )),
    Row("div_front", "cml_chain_tb", (
        Check("divide error at 10.3125 GHz", lambda r: divide_error_pct(r, 1, "cml_chain_tb"), "%", -1, 1,
              key=True, digits=2, basis=f"{OWN}: 1% tells division by 2 from any other ratio"),
        Check("divide error at 22.9 GHz", lambda r: divide_error_pct(r, 1, "cml_chain_margin"), "%", -1, 1,
              key=True, digits=2,
              basis="margin for a drawn stage at 0.45 of the schematic's speed (tauwake datasheet, Divider)"),
        Check("reset level", lambda r: r.last("reset_f1_v"), "V", 0.1, None,
              basis=f"{OWN}: a third of the 300 mV CML swing, so every stage starts from the same state"),
        Check("largest Vce in the chain", lambda r: r.last("vce_max"), "V", None, BVCEO, basis=BREAKDOWN),
        Check("largest forward Vbc in the chain", lambda r: r.last("vbc_max"), "V"),
    ), needs=("cml_chain_margin",)),
    Row("cml_div2", "cml_chain_tb", (
        Check("worst divide error, stages 2 to 4",
              lambda r: worst(divide_error_pct(r, stage, "cml_chain_tb") for stage in (2, 3, 4)), "%", -1, 1,
              key=True, digits=2, basis=f"{OWN}: 1% tells division by 2 from any other ratio"),
        Check("lowest reset level", lambda r: min(r.last(f"reset_d{stage}_v") for stage in (2, 3, 4)),
              "V", 0.1, None,
              basis=f"{OWN}: a third of the 300 mV CML swing, so every stage starts from the same state"),
        Check("largest Vce in the chain", lambda r: r.last("vce_max"), "V", None, BVCEO, basis=BREAKDOWN),
        Check("last stage swing into cml2cmos", lambda r: r.last("out_swing_mv"), "mV"),
    )),
    Row("cml2cmos", "fbpath_tb", (
        Check("clock duty cycle", lambda r: r.last("ck_duty") * 100, "%", 40, 60, key=True,
              basis=f"{OWN}: a full-swing clock with both phases for the TSPC stage"),
    )),
    Row("tspc_div2", "fbpath_tb", (
        Check("fb period from 1.6 ns", lambda r: r.last("fb_period_ns"), "ns", 3.2 * 0.99, 3.2 * 1.01,
              key=True, digits=4, basis=f"{OWN}: 1% tells division by 2 from any other ratio"),
        Check("fb held in reset", lambda r: r.last("fb_low_in_reset") / r.vdd * 100, "% of vdd", None, 10,
              basis=f"{OWN}: fb stays low while run is low"),
        Check("fb duty cycle", lambda r: r.last("fb_duty") * 100, "%"),
    )),
    Row("ref_buffer", "fbpath_tb", (
        Check("feedback minus reference vdd sensitivity", lambda r: r.last("diff_sens_ps_per_v"), "ps/V",
              -30, 30, key=True, basis="deterministic jitter budget (tauwake architecture, Budgets)"),
        Check("ref duty cycle", lambda r: r.last("ref_duty") * 100, "%"),
    )),
    Row("pfd", "pfd_tb", (
        Check("net up minus dn at zero offset", lambda r: r.last("net_zero_ps"), "ps", -2, 2, key=True,
              basis="detector asymmetry in the static phase error budget (tauwake architecture, Budgets)"),
        Check("net output rises with offset, -100 to 100 ps", lambda r: r.last("monotonic"), "", 1, 1,
              basis=f"{OWN}: the detector's gain keeps its sign"),
        Check("largest output with rst high", lambda r: max(r.last("hold_up_v"), r.last("hold_dn_v")) * 1e3,
              "mV", None, 1, basis="tauwake design review, case 9"),
        Check("reset pulse width", lambda r: r.last("reset_width_ps"), "ps"),
        Check("gain from -20 to 20 ps", lambda r: r.last("gain_m20_p20"), ""),
    )),
    Row("cp_dual", "cp_dc_tb", (
        Check("worst current mismatch, 0.3 to 0.9 V", lambda r: r.last("mismatch_pct"), "%", None, 2, key=True,
              basis="the specification's pump_current_matching row"),
        Check("net charge a cycle, equal pulses", lambda r: r.last("q_0ps_fc"), "fC", -1.2, 1.2,
              basis="pump share of the static phase error budget, 3 ps at 400 uA (tauwake architecture, "
                    "Budgets)"),
        Check("idle leakage as static phase error", leakage_ps, "ps", None, 1,
              basis="leakage share of the static phase error budget (tauwake architecture, Budgets)"),
        Check("Icp, mean of the up current over the window", pump_current_ua, "uA"),
    )),
    Row("cp_dual, loop_filter", "cp_lock_tb", (
        Check("worst net charge a cycle from 0.3, 0.6 and 0.9 V", lambda r: worst(r.all("q_cycle_fc")), "fC",
              -1.2, 1.2, key=True,
              basis="pump share of the static phase error budget, 3 ps at 400 uA (tauwake architecture, "
                    "Budgets)"),
        Check("worst dump minus out, last 100 ns", lambda r: worst(r.all("dump_end_mv")), "mV"),
    )),
    Row("vtune_preset", "preset_tb", (
        Check("slowest settling to 5 mV", lambda r: max(r.last(f"settle{case}_ns") for case in (1, 2, 3)),
              "ns", None, 495, key=True, basis="the testbench's 5 mV band inside its 500 ns preset pulse"),
        Check("worst final error", lambda r: worst(r.last(f"residual{case}_mv") for case in (1, 2, 3)),
              "mV", -5, 5, digits=2, basis="the testbench's 5 mV band"),
        Check("vdd current while on", lambda r: r.last("idd_on_ua"), "uA"),
    )),
    Row("vtune_window", "window_tb", (
        Check("worst threshold offset",
              lambda r: worst(r.last(f"{name}_offset_mv") for name in ("whi", "zhi", "zlo", "wlo")),
              "mV", -10, 10, key=True, digits=2, basis=f"{OWN}: each comparator trips near its ladder tap"),
        Check("smallest hysteresis",
              lambda r: min(r.last(f"{name}_hyst_mv") for name in ("whi", "zhi", "zlo", "wlo")), "mV", 3, None,
              digits=2, basis="above the 3 mV peak-to-peak of vtune ripple that the reference spur budget "
                              "allows (tauwake architecture, Budgets)"),
        Check("vt_hi trip, vtune rising", lambda r: window_trips(r)[0], "V", None, 0.9,
              basis="the specification's tuning range of 0.3 to 0.9 V"),
        Check("vt_lo trip, vtune falling", lambda r: window_trips(r)[1], "V", 0.3, None,
              basis="the specification's tuning range of 0.3 to 0.9 V"),
    )),
    Row("out_buffer", "out_buffer_tb", (
        Check("differential swing", lambda r: r.last("swing_mv"), "mV", 400, None, key=True,
              basis="the specification's output_swing row"),
        Check("largest Vce", lambda r: r.last("vce_max"), "V", None, BVCEO, basis=BREAKDOWN),
        Check("largest forward Vbc", lambda r: r.last("vbc_max"), "V"),
        Check("vcc current", lambda r: r.last("current_ma"), "mA"),
    )),
    Row("loop_filter", "filter_values", (
        Check("Icp·R0 against tt", icp_r0_shift_pct, "%", -6, 6, key=True, digits=2,
              basis="bandwidth budget (tauwake architecture, Budgets); Icp from the pump's DC sweep"),
        Check("R0", lambda r: r.last("r0") / 1e3, "kohm"),
        Check("C0", lambda r: r.last("c0") * 1e12, "pF"),
    ), needs=("cp_dc_tb",), reference=("cp_dc_tb", "filter_values")),
]


# running

def run_bench(bench, crossing, workdir):
    """Run one bench at one corner; every way it can go wrong ends in an outcome with an error."""
    text = (ngspice.ROOT / "benches" / bench.deck).read_text()
    try:
        if bench.params:
            text = set_params(text, bench.params)
        deck = ngspice.compose(text, ngspice.header_text(crossing), ngspice.cells_text(bench.cells))
    except (BenchError, OSError, KeyError) as error:
        return Outcome(error=f"deck not built: {error}")
    try:
        log, cpu = ngspice.run(deck, workdir, bench.name)
    except ngspice.SpiceError as error:
        log_path = Path(workdir) / f"{bench.name}.log"
        step = last_step(log_path.read_text(), str(error)) if log_path.exists() else ""
        return Outcome(error=f"{error} ({step})" if step else str(error), cpu=error.cpu)
    try:
        return Outcome(figures=Figures(bench, log), cpu=cpu)
    except CrossingError as error:
        return Outcome(error=str(error), cpu=cpu)


def last_step(log, error):
    """The deck's last 'running ...' progress line before the error, to say where it stopped.

    ngspice writes its errors to stderr, which the log holds after stdout, so the first failed
    measurement on stdout marks the place when there is one.
    """
    step = ""
    for line in log.splitlines():
        if (error and error in line.strip()) or FAILED_MEASURE.search(line):
            break
        if re.match(r"^\s*running\b", line):
            step = line.strip()
    return step


def select(rows, blocks=None, benches=None):
    chosen = []
    for row in rows:
        row_blocks = [name.strip() for name in row.block.split(",")]
        if blocks and not set(blocks) & set(row_blocks):
            continue
        if benches and row.bench not in benches:
            continue
        chosen.append(row)
    return chosen


def needed(rows):
    """Benches to run at each crossing and at the reference corner, in table order."""
    at_crossings, at_reference = [], []
    for row in rows:
        for name in (row.bench, *row.needs):
            if name not in at_crossings:
                at_crossings.append(name)
        for name in row.reference:
            if name not in at_reference:
                at_reference.append(name)
    return at_crossings, at_reference


def saved_path(runs, whole):
    """A partial run keeps its own file, so that it never mixes into the whole run's page."""
    return runs / ("outcomes.json" if whole else "outcomes_partial.json")


def run_all(rows, crossings, runs=RUNS, saved=None):
    at_crossings, at_reference = needed(rows)
    plan = [(REFERENCE, name) for name in at_reference]
    plan += [(crossing, name) for crossing in crossings for name in at_crossings]
    outcomes = {}
    for count, (where, name) in enumerate(plan, 1):
        corner = ngspice.corners()[where] if where == REFERENCE else CROSSINGS[where]
        print(f"[{count}/{len(plan)}] {name} at {where}", flush=True)
        outcome = run_bench(BENCHES[name], corner, runs / where / name)
        status = "ok" if outcome.figures else f"FAILED: {outcome.error}"
        print(f"    {outcome.cpu:.1f} s of CPU, {status}", flush=True)
        outcomes.setdefault(where, {})[name] = outcome
        save(outcomes, saved or saved_path(runs, False))
    return outcomes


def save(outcomes, path):
    table = {where: {name: {"values": outcome.figures.values if outcome.figures else None,
                            "error": outcome.error, "cpu": outcome.cpu}
                     for name, outcome in runs.items()}
             for where, runs in outcomes.items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1))


def load(path):
    """Outcomes saved by the last run, so that the page can be rewritten without simulating."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CrossingError(f"no saved outcomes in {path}: {error}") from error
    outcomes = {}
    for where, runs in table.items():
        for name, saved in runs.items():
            outcome = Outcome(error=saved["error"], cpu=float(saved["cpu"]))
            if saved["values"] is not None:
                try:
                    outcome.figures = Figures.stored(BENCHES[name], saved["values"])
                except (CrossingError, KeyError, TypeError, ValueError) as error:
                    outcome.error = f"saved figures unreadable: {error}"
            elif not outcome.error:
                outcome.error = "saved without figures or error"
            outcomes.setdefault(where, {})[name] = outcome
    return outcomes


@dataclass
class Verdict:
    check: Check
    value: float
    passed: bool
    reason: str


def judge(rows, crossings, outcomes):
    """Verdicts for every row at every crossing: (row, crossing) -> list of Verdict."""
    reference = outcomes.get(REFERENCE, {})
    verdicts = {}
    for row in rows:
        for crossing in crossings:
            here = outcomes.get(crossing, {})
            reader = Reader(row.bench, here, reference, CROSSINGS[crossing])
            verdicts[row, crossing] = [Verdict(check, *check.evaluate(reader)) for check in row.checks]
    return verdicts


def run_error(row, crossing, outcomes):
    outcome = outcomes.get(crossing, {}).get(row.bench)
    if outcome is None:
        return "not run"
    return outcome.error


# reporting

def cell(row, crossing, outcomes, verdicts):
    error = run_error(row, crossing, outcomes)
    if error:
        return f"run failed: {short(error)}"
    found = verdicts[row, crossing]
    keys = [verdict for verdict in found if verdict.check.key]
    shown = ", ".join(verdict.check.show(verdict.value) if verdict.value is not None else "no figure"
                      for verdict in keys)
    failed = [verdict for verdict in found if verdict.check.judged and not verdict.passed]
    if not failed:
        return f"{shown}: pass"
    extra = [verdict for verdict in failed if not verdict.check.key]
    note = ", ".join(verdict.check.show(verdict.value) if verdict.value is not None else "no figure"
                     for verdict in extra)
    return f"{shown}: **fail**" + (f" ({note})" if note else "")


def short(text, width=60):
    text = " ".join(text.split())
    return text if len(text) <= width else text[:width - 3] + "..."


def failures(rows, crossings, outcomes, verdicts):
    lines = []
    for row in rows:
        for crossing in crossings:
            error = run_error(row, crossing, outcomes)
            if error:
                lines.append(f"{row.block} ({row.bench}) at {crossing} did not run: {error}")
                continue
            for verdict in verdicts[row, crossing]:
                if not verdict.check.judged or verdict.passed:
                    continue
                if verdict.value is None:
                    lines.append(f"{row.block} ({row.bench}) at {crossing}: {verdict.check.text} has no "
                                 f"figure ({verdict.reason})")
                else:
                    lines.append(f"{row.block} ({row.bench}) at {crossing}: {verdict.check.text} is "
                                 f"{verdict.check.show(verdict.value)}, against "
                                 f"{verdict.check.limit_text()}")
    return lines


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def cpu_total(outcomes, crossings):
    return sum(outcome.cpu for where in (REFERENCE, *crossings)
               for outcome in outcomes.get(where, {}).values())


def report(rows, crossings, outcomes, verdicts):
    at_crossings, at_reference = needed(rows)
    text = [
        "<!-- Generated by `make crossings` (sim/crossings.py) from the crossing runs of the schematic. "
        "Edit the script, not this file. -->",
        "",
        "# Crossing runs",
        "",
        "The CI corners move process, supplies and temperature together. The crossings below take "
        "the combinations that the specification's ranges also allow, and each block's shortest "
        "testbench is run once at every one of them, outside CI. Every figure on this page comes from "
        "the schematic, from the runs named in each row, made by `make crossings`. You can rerun part "
        "of it with `python3 -m sim.crossings --block cp_dual --crossing ss_cold`, which writes its "
        "table to `runs/crossings/crossings.md` instead of this page.",
        "",
        "A run that stops, prints a figure a different number of times than its testbench is known to, "
        "or prints a failed measurement counts as failed, and so does every figure that depends on it. "
        "`make crossings` ends with an error while anything on this page fails. After a change to a "
        "criterion, `python3 -m sim.crossings --report-only` rewrites the page from the last run's "
        "saved figures without simulating.",
        "",
        "## Crossings",
        "",
        table(["crossing", "MOS and diodes", "resistors and capacitors", "HBT", "temperature", "vdd",
               "vcc"],
              [[name, corner["process"], corner["res"], corner["hbt"], f"{corner['temp']} C",
                f"{corner['vdd']} V", f"{corner['params']['vcc']} V"]
               for name, corner in CROSSINGS.items() if name in crossings]),
        "",
        "## Results",
        "",
        "Each cell gives the row's key figures and whether every judged figure of the row met its "
        "criterion. A figure in parentheses is one that failed besides the key figures.",
        "",
        table(["block", "testbench", "key figures", *crossings],
              [[row.block, row.bench, ", ".join(check.text for check in row.checks if check.key),
                *(cell(row, crossing, outcomes, verdicts) for crossing in crossings)]
               for row in rows]),
        "",
        "## What broke",
        "",
    ]
    broken = failures(rows, crossings, outcomes, verdicts)
    text += [f"- {line}" for line in broken] or ["Nothing failed at these crossings."]
    text += [
        "",
        "## Criteria",
        "",
        "Figures without a criterion are reported only.",
        "",
        table(["block", "testbench", "figure", "criterion", "basis"],
              [[row.block, row.bench, check.text, check.limit_text(), check.basis]
               for row in rows for check in row.checks if check.judged]),
        "",
        "## Figures",
        "",
        table(["block", "figure", *crossings],
              [[row.block, check.text, *(figure_text(verdicts[row, crossing], check) for crossing in crossings)]
               for row in rows for check in row.checks]),
        "",
        "## Testbenches and CPU time",
        "",
    ]
    if at_reference:
        text += [
            f"{' and '.join(at_reference)} also ran at {REFERENCE}, for the figures that are judged "
            f"against {REFERENCE}.",
            "",
        ]
    reference_cpu = sum(outcome.cpu for outcome in outcomes.get(REFERENCE, {}).values())
    lines = []
    for name in at_crossings:
        bench = BENCHES[name]
        cpu = [outcomes.get(crossing, {}).get(name) for crossing in crossings]
        lines.append([name, bench.deck, bench.about, ", ".join(bench.cells),
                      f"{sum(outcome.cpu for outcome in cpu if outcome):.0f}"])
    text += [
        table(["run", "deck", "stimulus", "cells", "CPU s, all crossings"], lines),
        "",
        f"The runs took {cpu_total(outcomes, crossings):.0f} CPU seconds in all, {reference_cpu:.0f} of them at "
        f"{REFERENCE}.",
        "",
    ]
    return "\n".join(text)


def figure_text(found, check):
    for verdict in found:
        if verdict.check is check:
            if verdict.value is None:
                return "no figure"
            mark = "" if not verdict.check.judged or verdict.passed else " **fail**"
            return verdict.check.show(verdict.value) + mark
    raise CrossingError(f"no verdict for {check.text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run each block's shortest testbench at the crossings")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS),
                        help="run only this crossing (repeatable)")
    parser.add_argument("--block", action="append", help="run only the rows of this block (repeatable)")
    parser.add_argument("--bench", action="append", choices=sorted({row.bench for row in ROWS}),
                        help="run only the rows of this testbench (repeatable)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the run folders")
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the table from the last run's saved outcomes without simulating")
    args = parser.parse_args(argv)

    rows = select(ROWS, args.block, args.bench)
    if not rows:
        parser.error("no row matches the selection")
    crossings = args.crossing or list(CROSSINGS)
    whole = rows == ROWS and crossings == list(CROSSINGS)
    saved = saved_path(args.runs, whole)
    if args.report_only:
        try:
            outcomes = load(saved)
        except CrossingError as error:
            print(f"FAILED: {error}", file=sys.stderr)
            return 1
    else:
        outcomes = run_all(rows, crossings, args.runs, saved)
    verdicts = judge(rows, crossings, outcomes)
    text = report(rows, crossings, outcomes, verdicts)

    target = DOC if whole else args.runs / "crossings.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    broken = failures(rows, crossings, outcomes, verdicts)
    print(f"wrote {target}")
    print(f"{cpu_total(outcomes, crossings):.1f} s of CPU in all")
    for line in broken:
        print(f"FAIL {line}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
