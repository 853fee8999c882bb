"""Loop harness"""

import ast
import json
import math
import operator
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import tuning
from sim import ngspice, session, waveforms

LEAVES = [
    "bias", "ladder", "vco", "coil", "div_front", "cml_div2", "cml2cmos", "tspc_div2",
    "ref_buffer", "pfd", "cp_dual", "loop_filter", "vtune_preset", "vtune_window", "out_buffer",
]
BENCHES = ngspice.ROOT / "benches"

FREF = 312.5e6
PERIOD = 1.0 / FREF
DIVIDE = 32
TARGET = DIVIDE * FREF
SETTLE_STEP = 100e-12
SETTLE_CYCLES = 320
WINDOW_CYCLES = 32
TEN_CYCLE_OFFSET = 20e-12
TEN_CYCLE_EARLIEST = 5.7e-9
FIT_STOP = 7.4e-9
RESET_LEAD = 1.6e-9
STEP = 3e-12
FIT_SETTLE = 4.5e-9

# The fit run and the ten-cycle run take the same steps until the detector's release, so they
# share one session, which forks at 3 ns. The earliest release is about 3.6 ns (the first
# feedback edge after 5.7 ns, less the offset, a reference path of up to 0.5 ns and the reset
# lead). The session's own stop lies past every run that continues it, the 200-cycle full lock
# included, and the fit run and the ten-cycle run each end at a breakpoint of their own stop.
FORK = 3e-9
SHARED_STOP = 1e-6
REFERENCE_SOURCES = ("vrefp", "vrefn", "vrst")


# The supplies ramp from zero in 1 us, and the pump's servos reach their dc point about 12 us
# after the ramp starts.
POWER_UP_RAMP = 1e-6
POWER_UP_CHECK = 3e-6
POWER_UP_STOP = 16e-6
POWER_UP_RAMP_STEP = 4e-9
POWER_UP_STEP = 25e-9

# The power-up passes through regenerative events that 4 ns steps cannot follow. The enable
# level shifters of bias and vco are latches that snap over in about 1.5 ns, the bias block's at
# vdd near 0.55 V and the vco's near 0.81 V at ss_hot, and the tails that div_front, cml_div2 and
# out_buffer gate through a pass pmos snap on once vb_cml passes the switch's threshold, the
# fastest tail current then rising by e in 0.56 ns at ff_cold, 0.92 ns at tt and 1.76 ns at
# ss_hot (out_buffer's xqt, note Loop power-up: gated tails and the step). Steps of 0.25 ns put
# at least two steps in every e-fold, so no step moves a junction by more than half a thermal
# voltage. The fine steps run from vdd passing 0.25 V, below every MOS threshold of the kit at
# every corner, until every tail on vb_cml carries half its design current and its emitter
# resistor holds it. The power-up is one run whose largest step is set for each stretch as it
# goes, so no stretch starts from a held state and an operating point of its own.
POWER_UP_TURN_ON_STEP = 0.25e-9
POWER_UP_WAKE = 0.25
VDD_NODE = "vdd"
TAIL_DROP = 0.16
TAILS = (
    "xpll.xvco.tail_emitter", "xpll.xdiv.xfront.ed", "xpll.xdiv.xfront.ebt", "xpll.xdiv.xfront.etm",
    "xpll.xdiv.xdiv4.es1", "xpll.xdiv.xdiv4.es2", "xpll.xdiv.xdiv4.etm",
    "xpll.xdiv.xdiv8.es1", "xpll.xdiv.xdiv8.es2", "xpll.xdiv.xdiv8.etm",
    "xpll.xdiv.xdiv16.es1", "xpll.xdiv.xdiv16.es2", "xpll.xdiv.xdiv16.etm",
    "xpll.xdiv.xconv.tp", "xpll.xdiv.xconv.tn", "xpll.xout.ed", "xpll.xout.eet",
)

SUPPLY_LINE = re.compile(r"^(v(?:cc|dd|logic))\s+(\S+)\s+0\s+(\{\w+\})\s*$", re.M)
WAVE_LINE = re.compile(r"^(v\w+\s+\S+\s+\S+\s+)(pulse|pwl)\(\s*([^\s)]+)\s+([^\s)]+)[^)]*\)\s*$",
                       re.M | re.I)
COIL_LINE = re.compile(r"^(l_[ab])\s+(\S+)\s+(\S+)\s+\S+", re.M)
TUNE_IC = re.compile(r"^\.ic\b.*\bv\(vtune\)=(\S+)", re.M | re.I)


def inline_benches(text):
    """The deck with its includes of other bench files written out in place."""
    def expand(match):
        return inline_benches((BENCHES / match.group(1)).read_text())
    return re.sub(r"^\.include \$ROOT/benches/(\S+)\s*$", expand, text, flags=re.M | re.I)


def ramp_value(value):
    """A source's value ramped from zero with the supplies."""
    return f"pwl(0 0 {POWER_UP_RAMP:.9g} {value})"


def power_up_text(text, record=()):
    """The deck at dc, its supplies ramped from zero, for a start without an operating point.

    Every timed source is held at its first value and the coil's inductance is shorted, which
    leaves the dc solution as it is but keeps the tank from ringing, so the ramp can take
    nanosecond steps. The filter's nodes are ramped with the supplies to their starting voltage and
    held there, because they would otherwise discharge through the junctions of the blocks on
    them, and the filter capacitors' inner nodes must start where the run starts.

    The run starts with uic and goes on to POWER_UP_STOP, and the power-up session narrows its
    largest step for each stretch (power_up_phases). record names vectors that it writes out at
    every point (power_up_record.txt).
    """
    # hold each timed source at its value at time zero
    held = WAVE_LINE.sub(lambda match: f"{match.group(1)}dc "
                         f"{match.group(3) if match.group(2).lower() == 'pulse' else match.group(4)}", text)
    if not SUPPLY_LINE.search(held):
        raise BenchError("deck has no supply source to ramp")

    # ramp the supplies and short the coil
    ramped = SUPPLY_LINE.sub(
        lambda match: f"{match.group(1)} {match.group(2)} 0 {ramp_value(match.group(3))}", held)
    shorted = COIL_LINE.sub(lambda match: f"r{match.group(1)} {match.group(2)} {match.group(3)} 1m", ramped)
    shorted = re.sub(r"^\.tran.*$", "", shorted, flags=re.M)

    # integrate by gear, which damps the tails' turn-on where trap's ringing drove the
    # output buffer's tail into the self-heating NaN
    shorted = re.sub(r"^(\.options\b.*\bmethod=)trap\b", r"\1gear", shorted, flags=re.M | re.I)

    # hold the tuning nodes where the deck starts them
    tune = TUNE_IC.search(shorted)
    if tune and not re.search(r"^v\w*\s+vtune\s+0\b", shorted, flags=re.M | re.I):
        holds = [f"vhold_{index} {node} 0 {ramp_value(value)}"
                 for index, (node, value) in enumerate(re.findall(r"v\(([^)]+)\)=(\S+)", tune.group(0)))]
        shorted = shorted.replace("\n.options", "\n" + "\n".join(holds) + "\n.options", 1)

    # run the whole power-up and keep every point
    lines = [".control"]
    if record:
        lines += ["save all " + " ".join(record)]
    lines += [f"tran {POWER_UP_RAMP_STEP / 2:g} {POWER_UP_STOP:.9g} 0 {POWER_UP_STEP:g} uic"]
    if record:
        lines += [f"wrdata power_up_record.txt {' '.join(record)}"]
    lines += ["set filetype=binary", "write power_up.raw", ".endc"]
    return re.sub(r"^\.control.*?^\.endc", "\n".join(lines), shorted, flags=re.S | re.M)


def power_up_phases(vcc):
    """The power-up's stretches for sim.session: largest step, the levels that end it, its deadline."""
    half = 0.5 * TAIL_DROP * vcc
    return [
        {"step": POWER_UP_RAMP_STEP, "until": [[f"v({VDD_NODE})", POWER_UP_WAKE]], "by": POWER_UP_CHECK},
        {"step": POWER_UP_TURN_ON_STEP, "until": [[f"v({tail})", half] for tail in TAILS], "by": POWER_UP_CHECK},
        {"step": POWER_UP_STEP},
    ]


def own_ic_nodes(text):
    """Nodes that the deck's own .ic lines set."""
    lines = re.findall(r"^\.ic\b(.*)$", text, flags=re.M | re.I)
    return {node.lower() for node in re.findall(r"v\(([^)]+)\)", " ".join(lines))}


def initial_conditions(state, text):
    """The power-up's final node voltages as .ic lines for a run of the same deck.

    ngspice holds every .ic node during the operating point and releases it at the first time
    step, so the operating point only fills in the devices' internal nodes. The deck's own .ic
    nodes keep their values, and the coil's inner nodes are left free because an inductor
    between two held nodes would carry the hold's current.
    """
    skip = own_ic_nodes(text)
    coil = {match.group(3) for match in COIL_LINE.finditer(text)}
    lines = [f"+ v({node})={value:.9g}" for node, value in ngspice.startable(state, text).items()
             if node.lower() not in skip and node.rsplit(".", 1)[-1] not in coil]
    return ".ic\n" + "\n".join(lines)


SETTLE_DECK = "loop_settle.sp"
SETTLE_REF = 2e-9
SETTLE_TRACES = ["ref_p", "ref_n", "ref", "fb", "vtune"]
LOOP_DECK = "loop_ten_cycle.sp"
TEN_CYCLE_TRACES = ["outp", "outn", "ref_p", "ref_n", "ref", "fb", "vtune", "i_vcc", "i_vdd",
                    "d2_p", "d2_n", "d4_p", "d4_n", "d8_p", "d8_n", "d16_p", "d16_n", "d16_cmos"]
POWERED_DECKS = (LOOP_DECK, SETTLE_DECK)
SESSION = [sys.executable, "-m", "sim.session"]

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


def read_raw(path):
    """Vector names and values (one row a point) of an ngspice raw file, ASCII or binary."""
    data = Path(path).read_bytes()
    try:
        binary = data.find(b"\nBinary:\n")
        header = data[:binary if binary >= 0 else len(data)].decode("ascii", "replace")
        lines = header.splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        names = [lines[names_at + column].split()[1] for column in range(count)]
        if binary >= 0:
            body = data[binary + len(b"\nBinary:\n"):]
            if len(body) < 8 * points * count:
                raise ValueError(f"{len(body)} bytes for {points} points of {count}")
            values = np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
        else:
            tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
            if len(tokens) != points * (count + 1):
                raise ValueError(f"{len(tokens)} values for {points} points of {count}")
            values = np.array([float(token) for token in tokens], dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"unreadable raw file {path}: {error}") from error
    if points == 0:
        raise BenchError(f"raw file {path} holds no point")
    return names, values


def raw_point(path, index):
    """Node voltages at one point (0 first, -1 last) of an ngspice raw file."""
    names, values = read_raw(path)
    return node_values(names, values[index])


def node_values(names, row):
    """Node voltages of one point of a raw file, by node name; branch currents left out."""
    nodes = {}
    for name, value in zip(names, row):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name.startswith("i(") or name.endswith("#branch"):
            continue
        nodes[name] = float(value)
    return nodes


def fastest_turn_on(times, traces, full):
    """Shortest e-fold time of any trace while it rises from 1% to half of full, and its name."""
    fastest, which = math.inf, None
    for name, trace in traces.items():
        rising = (trace[1:] > 0.01 * full) & (trace[1:] < 0.5 * full) & (trace[:-1] > 0)
        if not rising.any():
            continue
        spans = np.diff(times)[rising]
        growth = np.log(trace[1:][rising] / trace[:-1][rising])
        growing = growth > 0
        if growing.any():
            shortest = float(np.min(spans[growing] / growth[growing]))
            if shortest < fastest:
                fastest, which = shortest, name
    return fastest, which


def nodeset(state):
    return ".nodeset\n" + "\n".join(f"+ v({node})={value:.6g}" for node, value in state.items())


def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(4)}


def oscillator_values(band, v_tune, stop=FIT_STOP):
    """Parameters of the ten-cycle deck with no reference edge, at band from v_tune."""
    return {"t_ref": 1.0, "t_stop": stop, "t_max": STEP, "v_start": v_tune, **band_bits(band)}


def reference_edge(fit, ref_delay, offset):
    """First reference edge of a run started as the fit run started, offset ahead of the feedback.

    The reference waits for the third feedback edge of the fit run, and no feedback edge may
    reach the detector between its release and that reference edge.
    """
    later = fit["fb"][fit["fb"] > TEN_CYCLE_EARLIEST]
    if len(later) == 0:
        raise BenchError(f"no feedback edge after {TEN_CYCLE_EARLIEST * 1e9:.1f} ns in the fit run")
    ref_edge = float(later[0]) - offset - ref_delay
    early = fit["fb"][(fit["fb"] > ref_edge - RESET_LEAD) & (fit["fb"] < later[0])]
    if len(early):
        raise BenchError(f"a feedback edge at {early[0] * 1e9:.3f} ns would meet the released "
                         "detector before the first reference edge")
    return ref_edge


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def deck_params(text):
    """Values of the deck's .param lines that are plain numbers."""
    params = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, flags=re.M | re.I):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            match = NUMBER.match(value)
            if match:
                params[name.lower()] = spice_number(value)
    return params


def spice_number(token):
    match = NUMBER.match(token)
    if not match:
        raise BenchError(f"'{token}' is not a number")
    mantissa, suffix = match.group(1), (match.group(2) or "").lower()
    if suffix and "e" not in mantissa.lower():
        return float(f"{mantissa}e{round(math.log10(SCALES[suffix]))}")
    return float(mantissa) * SCALES.get(suffix, 1.0)


def source_value(token, params):
    """A source argument as a number: a plain number or a {} expression of the deck's parameters."""
    if not token.startswith("{"):
        return spice_number(token)
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])\b",
                        lambda match: repr(spice_number(match.group(0))), token.strip("{}"), flags=re.I)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise BenchError(f"cannot evaluate {token}")
    return value(ast.parse(expression, mode="eval").body)


def source_corners(kind, values, start, stop):
    """Times between start and stop at which a pulse or pwl source has a corner."""
    if kind == "pwl":
        times = values[0::2]
    else:
        _, _, delay, rise, fall, width, period = values
        times, first = [], delay
        while first < stop:
            times += [first, first + rise, first + rise + width, first + rise + width + fall]
            first += period
    return [time for time in times if start < time < stop]


def reference_commands(text, start, stop):
    """Commands that give a run of the ten-cycle deck the reference and reset sources of text.

    A run started as the fit run, with no reference, takes these at start and then runs as a run
    of text would. A source's breakpoints follow from one corner to the next only once the first
    is a breakpoint, so every corner up to stop is set as one.
    """
    params = deck_params(text)
    commands, corners = [], []
    for name in REFERENCE_SOURCES:
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(pulse|pwl)\(([^)]*)\)\s*$", text, flags=re.M | re.I)
        if not match:
            raise BenchError(f"the ten-cycle deck has no timed source {name}")
        kind = match.group(1).lower()
        values = [source_value(token, params) for token in match.group(2).split()]
        commands.append(f"alter @{name}[{kind}] = [ {' '.join(repr(value) for value in values)} ]")
        corners += source_corners(kind, values, start, stop)
    return commands + [f"breakpoint {corner!r}" for corner in sorted(set(corners))]


class Bench:
    def __init__(self, corner=None, runs="loop"):
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self._netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.corner = corner or "tt"
            self.workdir = ngspice.ROOT / "runs" / runs / self.corner
            self.header = ngspice.header_text(self.corner)
            self._netlist = None
        self.vdd = float(ngspice.corners()[self.corner]["vdd"])
        self.cpu = {}
        self.vcc = float(ngspice.corners()[self.corner]["params"]["vcc"])
        self.start_points = {}
        self.harness_state = None
        self.turn_on = {}
        self.power_up_stretch, self.power_up_start = "", 0.0
        self.held, self.held_key = None, None
        self.started = time.monotonic()

    def wall_seconds(self):
        return time.monotonic() - self.started

    @property
    def netlist(self):
        """The cells, read on first use; a hand run takes a drawn cell from build/extracted."""
        if self._netlist is None:
            self._netlist = ngspice.cells_text(LEAVES)
        return self._netlist

    def deck_text(self, deck, values):
        text = Path(deck).read_text() if Path(deck).is_absolute() else (BENCHES / deck).read_text()
        if values:
            text = set_params(text, values)
        text = inline_benches(text)
        return ngspice.compose(text, self.header, self.netlist).replace("$ROOT", str(ngspice.ROOT))

    def simulate(self, name, deck, values=None, folder=None):
        """Run a deck from the dc state of its own power-up; a run that fails, fails."""
        text = self.powered_text(deck, values)
        print(f"running {name}", flush=True)
        log, _ = self.run_text(name, text, folder)
        return log

    def powered_text(self, deck, values):
        """The deck's text, started from its power-up when it is a loop deck."""
        text = self.deck_text(deck, values)
        if deck in POWERED_DECKS:
            text = text.replace("\n.options", "\n" + self.start_point(deck, text) + "\n.options", 1)
            text = ngspice.with_klu(text)
        return text

    def run_text(self, name, text, folder=None, program=("ngspice", "-b"), arguments=()):
        """Run a composed deck in the run folder and keep its CPU time, also when it fails."""
        try:
            log, cpu = ngspice.run(text, self.workdir / folder if folder else self.workdir, name, program,
                                   arguments)
        except ngspice.SpiceError as error:
            self.cpu[name] = error.cpu
            print(f"  {name} failed after {error.cpu:.1f} s of CPU", flush=True)
            raise
        self.cpu[name] = cpu
        print(f"  {name} took {cpu:.1f} s of CPU", flush=True)
        return log, cpu

    def close(self):
        """End a held copy of the fit run that no ten-cycle run has taken."""
        if self.held is not None:
            self.held.close()
            self.held, self.held_key = None, None

    def start_point(self, deck, text):
        """Start of a run from the end of the loop's power-up.

        A plain operating point of the whole loop fails in the kit's npn13G2 self-heating on
        the first Newton step, while supplies ramped from zero with no operating point reach the
        dc state at every corner. The loop harness starts from its power-up's node voltages held
        as .ic, and one power-up serves every run at its band code, pump setting and starting
        tuning voltage. The settling deck takes the last one as a .nodeset, with the analog
        block's prefix taken off its nodes, because its own bias block, with no tails on vb_cml,
        runs its follower's self-heating node away during a ramp.
        """
        if deck == SETTLE_DECK:
            if self.harness_state is None:
                raise BenchError("the settling run starts from a power-up of the loop harness")
            return nodeset(ngspice.startable({node[len("xpll."):] if node.startswith("xpll.") else node: value
                                            for node, value in self.harness_state.items()}, text))
        key = tuple(sorted(re.findall(r"\b(b[0-3]|pump_on|v_start)=(\S+)", " ".join(
            re.findall(r"^\.param .*$", text, flags=re.M)))))
        if key not in self.start_points:
            self.start_points[key] = self.power_up(f"power_up_{len(self.start_points)}", text)
        self.harness_state = self.start_points[key]
        return initial_conditions(self.harness_state, text)

    def power_up(self, name, text, record=()):
        """Node voltages at the end of a power-up of the deck, in one run of three stretches.

        The ramp runs by gear at steps of 4 ns until vdd passes 0.25 V. The latches' flips, the
        bias's start and the tails' turn-on then run at 0.25 ns steps until every tail on vb_cml
        carries half its design current, and the rest runs at 25 ns steps, since the pump's servos
        need about 12 us from the start of the ramp. Both ends of the fine stretch are read from
        the circuit, so they follow the bias wherever its start-up falls. The power-up fails if a
        tail turns on faster than one e-fold a step, which the fine step was not set for. record
        names vectors that the run writes at every point (power_up_record.txt).
        """
        drop = TAIL_DROP * self.vcc
        raw, ends = self.workdir / "power_up.raw", self.workdir / "power_up_phases.json"
        raw.unlink(missing_ok=True)
        ends.unlink(missing_ok=True)
        self.power_up_stretch, self.power_up_start = name, 0.0
        print(f"running {name}", flush=True)
        self.run_text(name, ngspice.with_klu(power_up_text(text, record)), program=SESSION + ["power-up"],
                      arguments=[json.dumps(power_up_phases(self.vcc))])

        # check that each stretch ended in time
        phases = json.loads(ends.read_text())
        if phases.get("missed") == 0:
            raise BenchError(f"vdd stayed under {POWER_UP_WAKE} V until "
                             f"{POWER_UP_CHECK * 1e6:g} us into the power-up")
        if phases.get("missed") == 1:
            low = phases["low"]
            raise BenchError(f"{len(low)} tails under half their design current "
                             f"{POWER_UP_CHECK * 1e6:g} us into the power-up, first {low[0][0][2:-1]}")
        woken, turned_on = phases["ends"]

        # read the turn-on's fastest e-fold
        names, values = read_raw(raw)
        raw.unlink()
        columns = {column: index for index, column in enumerate(names)}
        missing = [tail for tail in TAILS if f"v({tail})" not in columns]
        if missing:
            raise BenchError(f"{name} wrote no {missing[0]}")
        fine = (values[:, 0] >= woken) & (values[:, 0] <= turned_on)
        traces = {tail: values[fine, columns[f"v({tail})"]] for tail in TAILS}
        fold, tail = fastest_turn_on(values[fine, 0], traces, drop)
        self.turn_on[name] = (woken, turned_on, fold, tail)
        print(f"  fine steps from {woken * 1e9:.1f} to {turned_on * 1e9:.1f} ns, fastest e-fold "
              f"{fold * 1e9:.2f} ns ({tail})", flush=True)
        if fold < POWER_UP_TURN_ON_STEP:
            raise BenchError(f"{tail} turns on with an e-fold of {fold * 1e12:.0f} ps, under the "
                             f"power-up's {POWER_UP_TURN_ON_STEP * 1e12:.0f} ps step")

        # keep the last point's node voltages
        state = {node: value for node, value in node_values(names, values[-1]).items()
                 if "#" not in node and node != "time"}
        if not state:
            raise BenchError(f"no node voltages at the end of {name}")
        return state

    def oscillator_power_up(self, band, v_tune, record=()):
        """The power-up that the oscillator and fit runs start from, at band from v_tune."""
        return self.power_up("power_up", self.deck_text(LOOP_DECK, oscillator_values(band, v_tune)), record)

    # blocks measured for the model

    def oscillator_run(self, name, band, v_tune, stop):
        """The ten-cycle deck with no reference edge, run to stop, its copy at FORK held for ten_cycle.

        Its start is the ten-cycle run's own, so the ten-cycle run goes on from the copy instead of
        running the start again.
        """
        text = self.powered_text(LOOP_DECK, oscillator_values(band, v_tune, SHARED_STOP))
        self.close()
        print(f"running {name}", flush=True)
        try:
            self.held = session.Fork(text, self.workdir, name, FORK, stop)
        except ngspice.SpiceError as error:
            self.cpu[name] = error.cpu
            print(f"  {name} failed", flush=True)
            raise
        self.held_key = (band, v_tune)
        self.cpu[name] = self.held.first_cpu
        print(f"  {name} took {self.held.first_cpu:.1f} s of CPU, its copy held from "
              f"{self.held.fork_time * 1e9:.3f} ns", flush=True)
        return self.ten_cycle_traces(name)

    def frequency(self, times, traces, start):
        """Tank frequency, with the trapezoidal rule's phase lag at the run's step taken out."""
        tank = traces["outp"] - traces["outn"]
        edges = waveforms.crossings(times, tank, 0.0, "rise")
        return waveforms.tank_frequency(waveforms.mean_frequency(edges, start=start), STEP)

    def divider_delay(self, times, traces):
        """Sum of stage delays from the tank crossing to the feedback edge, once settled."""
        half_vdd = 0.5 * self.vdd
        settled = times >= FIT_SETTLE
        times = times[settled]
        traces = {name: trace[settled] for name, trace in traces.items()}

        def both(trace, level):
            return np.sort(np.concatenate([
                waveforms.crossings(times, trace, level, "rise"),
                waveforms.crossings(times, trace, level, "fall"),
            ]))

        stages = [both(traces["outp"] - traces["outn"], 0.0)]
        for name in ("d2", "d4", "d8", "d16"):
            stages.append(both(traces[f"{name}_p"] - traces[f"{name}_n"], 0.0))
        stages.append(both(traces["d16_cmos"], half_vdd))
        delay = sum(waveforms.stage_delay(inputs, outputs)
                    for inputs, outputs in zip(stages[:-1], stages[1:]))

        # the TSPC stage moves on rising clock edges only
        cmos_rise = waveforms.crossings(times, traces["d16_cmos"], half_vdd, "rise")
        return delay + waveforms.stage_delay(cmos_rise, both(traces["fb"], half_vdd))

    def fit_oscillator(self, table, band=None):
        """Lock point, gain and divider delay from the band table and one whole-loop run.

        The band table gives the band and the shape of its tuning curve; the run at the
        table's lock point gives the whole loop's own frequency there, the divider delay and
        the feedback edges that place the ten-cycle run's reference. A band given by the caller
        replaces the one nearest the window centre.
        """
        if band is None:
            band, v_guess = tuning.lock_point(table, TARGET)
        else:
            v_guess = tuning.vtune_for(table, band, TARGET)
            if v_guess is None:
                raise BenchError(f"band {band} does not reach the target inside the window")
        times, traces = self.oscillator_run("fit", band, v_guess, FIT_STOP)
        f_guess = self.frequency(times, traces, FIT_SETTLE)
        delay = self.divider_delay(times, traces)
        fb = waveforms.crossings(times, traces["fb"], 0.5 * self.vdd, "rise")

        # take the curve's shape from the three measured points nearest the guess
        points, values = table.points(band)
        vtune = np.asarray(points, dtype=float)
        curve = np.asarray(values, dtype=float)
        nearest = np.sort(np.argsort(np.abs(vtune - v_guess))[:3])
        k2, k1, _ = np.polyfit(vtune[nearest] - v_guess, curve[nearest], 2)
        slope = k1
        if slope <= 0:
            raise BenchError(f"band {band} does not tune upward at {v_guess:.3f} V")

        # solve the shifted curve for the target
        roots = [root.real for root in np.roots([k2, slope, f_guess - TARGET])
                 if abs(root.imag) < 1e-12]
        if not roots:
            raise BenchError("fitted curve never reaches the target")
        offset = min(roots, key=abs)
        v_lock = v_guess + offset
        kvco = slope + 2 * k2 * offset
        print(f"  band {band}: {f_guess / 1e9:.5f} GHz at {v_guess:.4f} V in the whole loop, "
              f"{curve[nearest[1]] / 1e9:.5f} GHz at {vtune[nearest[1]]:.2f} V in the table",
              flush=True)
        return {"band": band, "v_guess": v_guess, "f_guess": f_guess, "v_lock": v_lock,
                "kvco": kvco, "k2": k2, "delay": delay, "fb": fb,
                "points": list(vtune), "frequencies": list(curve)}

    # closed-loop runs

    def settle_values(self, fit, c_vtune):
        return {
            "t_ref": SETTLE_REF, "t_stop": SETTLE_REF + 2 * PERIOD,
            "v_start": fit["v_lock"], "f0": TARGET, "k1": fit["kvco"], "k2": fit["k2"],
            "delay": fit["delay"], "phase0": 0.0, "cvtune": c_vtune,
        }

    def reference_delay(self, fit, c_vtune):
        """Delay of the reference buffer, from two cycles of the settling deck."""
        self.simulate("ref_path", SETTLE_DECK, self.settle_values(fit, c_vtune))
        times, traces = waveforms.read_wrdata(self.workdir / "settle.txt", SETTLE_TRACES)
        source = waveforms.crossings(times, traces["ref_p"] - traces["ref_n"], 0.0, "rise")
        return waveforms.stage_delay(source, waveforms.crossings(times, traces["ref"], 0.5 * self.vdd, "rise"))

    def settle(self, fit, c_vtune, ref_delay, step=SETTLE_STEP, frequency_offset=0.0,
               cycles=SETTLE_CYCLES, folder="settle"):
        """Settling run from a phase step at the detector, in a folder of its own.

        frequency_offset moves the fitted curve so that the oscillator starts that far from the
        target at the lock point.
        """
        values = self.settle_values(fit, c_vtune)
        values["f0"] = TARGET + frequency_offset
        half = 0.5 * self.vdd
        target_fb = SETTLE_REF + ref_delay + step
        values["phase0"] = (FREF * (target_fb - fit["delay"])) % 1.0
        values["t_stop"] = SETTLE_REF + cycles * PERIOD
        self.simulate("settle", SETTLE_DECK, values, folder=folder)
        times, traces = waveforms.read_wrdata(self.workdir / folder / "settle.txt", SETTLE_TRACES)
        ref = waveforms.crossings(times, traces["ref"], half, "rise")
        fb = waveforms.crossings(times, traces["fb"], half, "rise")
        errors = waveforms.edge_offsets(ref, fb)
        last = errors[-WINDOW_CYCLES:]
        fb_last = fb[-WINDOW_CYCLES - 1:]
        return {
            "errors": errors,
            "wander_ps": waveforms.peak_to_peak(last) * 1e12,
            "static_ps": float(np.mean(last)) * 1e12,
            "frequency_ppm": waveforms.frequency_error_ppm(fb_last, FREF),
        }

    def ten_cycle_traces(self, name):
        times, traces = waveforms.read_wrdata(self.workdir / "ten_cycle.txt", TEN_CYCLE_TRACES)
        (self.workdir / "ten_cycle.txt").rename(self.workdir / f"{name}.txt")
        return times, traces

    def ten_cycle(self, fit, ref_delay, offset=TEN_CYCLE_OFFSET, cycles=10, name="ten_cycle"):
        """Closed loop on transistors from a phase offset, going on from the fit run's held copy.

        The fit run is this deck with no reference, from the same power-up and tuning voltage and
        at the same step, so both runs take the same steps up to the detector's release and the
        fit's feedback edges place the reference. The dividers start from rest at the start of
        both runs, and the cml2cmos coupling settles with a time constant of about 2.5 ns, so the
        reference waits for the third feedback edge. The held copy takes the reference and reset
        sources that a run of its own would have and runs on to the end.
        """
        ref_edge = reference_edge(fit, ref_delay, offset)
        stop = ref_edge + ref_delay + cycles * PERIOD + 0.3e-9
        values = {"t_ref": ref_edge, "t_stop": stop, "t_max": STEP, "v_start": fit["v_guess"],
                  **band_bits(fit["band"])}
        if self.held is None or self.held_key != (fit["band"], fit["v_guess"]):
            raise BenchError(f"{name} goes on from the fit run's held copy, and there is none for band "
                             f"{fit['band']} at {fit['v_guess']:.4f} V")
        if ref_edge - RESET_LEAD <= self.held.fork_time:
            raise BenchError(f"the detector's release at {(ref_edge - RESET_LEAD) * 1e9:.3f} ns comes before "
                             f"the fit run's copy was held at {self.held.fork_time * 1e9:.3f} ns")

        # give the held copy this run's reference and reset
        text = self.deck_text(LOOP_DECK, values)
        stop = deck_params(text)["t_stop"]
        held, self.held, self.held_key = self.held, None, None
        print(f"running {name}", flush=True)
        try:
            held.resume(name, reference_commands(text, held.fork_time, stop), stop)
        except ngspice.SpiceError:
            self.cpu[name] = held.second_cpu or 0.0
            print(f"  {name} failed", flush=True)
            raise
        self.cpu[name] = held.second_cpu
        print(f"  {name} took {held.second_cpu:.1f} s of CPU", flush=True)
        times, traces = self.ten_cycle_traces(name)
        half = 0.5 * self.vdd
        ref = waveforms.crossings(times, traces["ref"], half, "rise")
        ref = ref[ref < times[-1] - 0.5 * PERIOD]
        fb = waveforms.crossings(times, traces["fb"], half, "rise")
        fb = fb[fb > ref[0] - 0.5 * PERIOD]
        tank = waveforms.crossings(times, traces["outp"] - traces["outn"], 0.0, "rise")
        counts = waveforms.counts_between(fb, tank)
        errors = waveforms.edge_offsets(ref, fb)
        start, stop_window = ref_edge, ref_edge + cycles * PERIOD
        frequency = waveforms.mean_frequency(tank, start=FIT_SETTLE, stop=ref_edge)
        before = waveforms.mean_over(times, traces["vtune"], max(FIT_SETTLE, ref_edge - PERIOD), ref_edge)
        after = waveforms.mean_over(times, traces["vtune"], stop_window - PERIOD, stop_window)
        power = waveforms.power(times, [(self.vcc, -traces["i_vcc"]), (self.vdd, -traces["i_vdd"])],
                              start, stop_window)

        # read vtune's ripple at the reference rate and at the tank's second harmonic
        ripple_ref = waveforms.tone_amplitude(times, traces["vtune"], FREF, start, stop_window)
        ripple_second = waveforms.tone_amplitude(times, traces["vtune"], 2 * frequency, start,
                                               stop_window)
        return {
            "counts": counts, "errors": errors, "correction": after - before,
            "frequency": frequency, "power": power,
            "ripple_ref": ripple_ref, "ripple_second": ripple_second,
        }
