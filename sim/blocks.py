"""Block measurements for the loop model"""

import math
import re

import numpy as np

from sim import ngspice

CHARGE_OFFSETS = (-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12)
CHARGE_LINE = re.compile(r"^pump_charge cycle=(\S+) charge_fc=(\S+)\s*$")
PORT_LINE = re.compile(r"^port_charge base=(\S+) first=(\S+) second=(\S+) third=(\S+) step=(\S+)\s*$")
FILTER_NAMES = ("r0", "r3", "c0", "c1", "c3")


class BlockError(RuntimeError):
    pass


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"unreadable value in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise BlockError(f"non-finite value in '{line.strip()}'")
    return value


def values(log, names):
    """The named 'name = value' figures of a log; each must be there and finite."""
    found = ngspice.measures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no value printed for {missing}")
    for name in names:
        if not math.isfinite(found[name]):
            raise BlockError(f"{name} is not finite")
    return {name: found[name] for name in names}


# pump charge against detector offset

def parse_pump_charge(log, offsets=CHARGE_OFFSETS):
    """Charge a cycle (C) for each offset, from the deck's pump_charge lines of cycles 1 to 7."""
    charges = {}
    for line in log.splitlines():
        stripped = line.strip()
        if not stripped.startswith("pump_charge"):
            continue
        match = CHARGE_LINE.match(stripped)
        if not match:
            raise BlockError(f"garbled pump charge line '{stripped}'")
        cycle = _number(match.group(1), line)
        if cycle != int(cycle) or not 1 <= cycle <= len(offsets):
            raise BlockError(f"cycle outside the offsets in '{stripped}'")
        if int(cycle) in charges:
            raise BlockError(f"cycle printed twice in '{stripped}'")
        charges[int(cycle)] = _number(match.group(2), line) * 1e-15
    missing = [cycle for cycle in range(1, len(offsets) + 1) if cycle not in charges]
    if missing:
        raise BlockError(f"no pump charge for cycles {missing}")
    return np.array(offsets), np.array([charges[cycle] for cycle in range(1, len(offsets) + 1)])


def pump_charge(bench, v_lock, name="pump_charge"):
    """Net charge a cycle into the filter against detector offset, filter held at v_lock."""
    params = {"v_lock": v_lock}
    params.update({f"o{index + 1}": offset for index, offset in enumerate(CHARGE_OFFSETS)})
    log = bench.simulate(name, "pump_charge.sp", params)
    return parse_pump_charge(log)


# tuning port capacitance

def settled_value(first, second, third):
    """Limit of three evenly spaced samples of a decaying exponential (Aitken's extrapolation)."""
    rise, later = second - first, third - second
    if rise == 0 or not 0 <= later / rise < 0.9:
        raise BlockError(f"samples {first:.4g}, {second:.4g}, {third:.4g} do not settle toward a limit")
    return third + later * later / (rise - later)


def parse_port_charge(log):
    """Capacitance (F) at the tuning port from the deck's port_charge line."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("port_charge")]
    if len(lines) != 1:
        raise BlockError(f"{len(lines)} port_charge lines, expected one")
    match = PORT_LINE.match(lines[0])
    if not match:
        raise BlockError(f"garbled port charge line '{lines[0]}'")
    base, first, second, third, step = (_number(text, lines[0]) for text in match.groups())
    if step <= 0:
        raise BlockError(f"tuning step {step} V is not positive")
    capacitance = (settled_value(first, second, third) - base) / step
    if not 1e-14 < capacitance < 1e-11:
        raise BlockError(f"tuning port capacitance {capacitance:.3g} F is implausible")
    return capacitance


def vtune_capacitance(bench, name, band, v_tune):
    """Tuning port capacitance, output swing and tank frequency with the oscillator running."""
    params = {"v_tune": v_tune, **{f"b{bit}": (band >> bit) & 1 for bit in range(4)}}
    log = bench.simulate(name, "vtune_cap.sp", params)
    figures = values(log, ["swing_mv", "frequency"])
    if not 5e9 < figures["frequency"] < 15e9:
        raise BlockError(f"tank runs at {figures['frequency']:.4g} Hz in {name}")
    if figures["swing_mv"] <= 0:
        raise BlockError(f"no output swing in {name}")
    return {"c_vtune": parse_port_charge(log), "swing_mv": figures["swing_mv"],
            "frequency": figures["frequency"]}


# filter and pump current

def filter_values(bench):
    found = values(bench.simulate("filter", "filter_values.sp"), FILTER_NAMES)
    for name, value in found.items():
        if value <= 0:
            raise BlockError(f"filter value {name} = {value} is not positive")
    return found


def pump_current(bench, v_out):
    found = values(bench.simulate("pump", "pump_current.sp", {"v_out": v_out}), ["i_up", "i_down"])
    for name, value in found.items():
        if not 50e-6 < value < 2e-3:
            raise BlockError(f"pump current {name} = {value:.3g} A is implausible")
    return found


# bias block after en

BIAS_CURRENTS = {"unit": (300.0, 800.0), "conv": (30.0, 100.0), "cp": (10.0, 40.0),
                 "pre": (5.0, 20.0), "win": (5.0, 20.0), "tune": (15.0, 26.0)}
BIAS_TAPS = ("tune_lo", "bias_off", "tune_mid", "tune_hi", "bias_on", "tune_top")


def bias_enable(bench):
    """Final currents (uA), settling times after en (ns) and tap levels (V) of the bias block."""
    names = [f"{name}_{figure}" for name in BIAS_CURRENTS for figure in ("ua", "settle_ns", "overshoot_pct")]
    names += [f"tap_{tap}_{figure}" for tap in BIAS_TAPS for figure in ("v", "settle_ns")]
    names += ["bias_settle_ns", "taps_settle_ns", "vb_cml_v", "ivcc_off_na", "ivcc_on_ua"]
    found = values(bench.simulate("bias_enable", "bias_enable_tb.sp"), names)

    # check every figure against the block's design
    for name, (low, high) in BIAS_CURRENTS.items():
        if not low < found[f"{name}_ua"] < high:
            raise BlockError(f"bias current {name} = {found[name + '_ua']:.4g} uA is implausible")
    levels = [found[f"tap_{tap}_v"] for tap in BIAS_TAPS]
    if not (levels[0] > 0.3 and levels[-1] < 2.0 and all(low < high for low, high in zip(levels, levels[1:]))):
        raise BlockError(f"tap levels {levels} do not rise up the string")
    for name in [name for name in names if name.endswith("settle_ns")]:
        if not 0 < found[name] < 10e3:
            raise BlockError(f"{name} = {found[name]:.4g} ns is implausible")
    return found


# pump wake from standby and from power-down

# run lengths of cp_wake_tb.sp (ns)
WAKE_RUNS = {"standby": 500.0, "cold": 1000.0}
WAKE_FIGURES = ("iup_final_ua", "idn_final_ua", "supply_before_ua", "settle_up_ns", "settle_dn_ns", "settle_ns",
                "iup_error_300ns_pct", "idn_error_300ns_pct", "iup_error_500ns_pct", "idn_error_500ns_pct")


def pump_wake(bench):
    """Settling of both pump currents after the standby release and after en_cp rises (ns, uA, %)."""
    names = [f"{run}_{figure}" for run in WAKE_RUNS for figure in WAKE_FIGURES]
    names += ["cold_force_release_ns", "cold_bypass_release_ns"]
    found = values(bench.simulate("pump_wake", "cp_wake_tb.sp"), names)
    for run, length in WAKE_RUNS.items():
        for current in ("iup", "idn"):
            value = found[f"{run}_{current}_final_ua"]
            if not 50 < value < 2000:
                raise BlockError(f"final {current} of {value:.4g} uA in the {run} run is implausible")
        for side in ("up_", "dn_", ""):
            value = found[f"{run}_settle_{side}ns"]
            if not 0 <= value <= length:
                raise BlockError(f"settling time {value:.4g} ns in the {run} run is outside its {length:.0f} ns")
        if not 0 <= found[f"{run}_supply_before_ua"] < 5000:
            raise BlockError(f"supply of {found[f'{run}_supply_before_ua']:.4g} uA before the {run} step is implausible")
    release, bypass = found["cold_force_release_ns"], found["cold_bypass_release_ns"]
    if not 0 < release < bypass < WAKE_RUNS["cold"]:
        raise BlockError(f"wake releases at {release:.4g} and {bypass:.4g} ns are out of order or outside the run")
    return found
