"""Loop harness"""

import math
import os
import re
import time
from pathlib import Path

import numpy as np

from model import tuning
from sim import ngspice, waveforms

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
# resistor holds it.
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


def ramp_value(value, start):
    """A ramped source's value for a stretch of the power-up that starts at start."""
    if start >= POWER_UP_RAMP:
        return value
    share = start / POWER_UP_RAMP
    level = f"{{{value.strip('{}')}*{share:.9g}}}" if share else "0"
    return f"pwl(0 {level} {POWER_UP_RAMP - start:.9g} {value})"


def power_up_text(text, state=None, start=0.0, stop=POWER_UP_STOP, step=POWER_UP_STEP, until=(),
                  record=()):
    """The deck at dc, its supplies ramped from zero, for a start without an operating point.

    Every timed source is held at its first value and the coil's inductance is shorted, which
    leaves the dc solution as it is but keeps the tank from ringing, so the ramp can take
    nanosecond steps. The filter's nodes are ramped with the supplies to their starting voltage and
    held there, because they would otherwise discharge through the junctions of the blocks on
    them, and the filter capacitors' inner nodes must start where the run starts.

    The text covers the power-up from start to stop, both counted from the start of the ramp, at
    steps of at most step. From zero it starts with uic. From a later start it continues the state
    of the stretch before, every node held as .ic at the state's voltage through the operating
    point, with the ramps going on from where they were. until lists (node, level) pairs that end
    the stretch early once every node is above its level. record names vectors written out from
    POWER_UP_CHECK on, when the stretch covers it.
    """
    # hold each timed source at its value at time zero
    held = WAVE_LINE.sub(lambda match: f"{match.group(1)}dc "
                         f"{match.group(3) if match.group(2).lower() == 'pulse' else match.group(4)}", text)
    if not SUPPLY_LINE.search(held):
        raise BenchError("deck has no supply source to ramp")

    # ramp the supplies and short the coil
    ramped = SUPPLY_LINE.sub(
        lambda match: f"{match.group(1)} {match.group(2)} 0 {ramp_value(match.group(3), start)}", held)
    shorted = COIL_LINE.sub(lambda match: f"r{match.group(1)} {match.group(2)} {match.group(3)} 1m", ramped)
    shorted = re.sub(r"^\.tran.*$", "", shorted, flags=re.M)

    # integrate by gear, which damps the tails' turn-on where trap's ringing drove the
    # output buffer's tail into the self-heating NaN
    shorted = re.sub(r"^(\.options\b.*\bmethod=)trap\b", r"\1gear", shorted, flags=re.M | re.I)

    # hold the tuning nodes where the deck starts them
    tune = TUNE_IC.search(shorted)
    if tune and not re.search(r"^v\w*\s+vtune\s+0\b", shorted, flags=re.M | re.I):
        holds = [f"vhold_{index} {node} 0 {ramp_value(value, start)}"
                 for index, (node, value) in enumerate(re.findall(r"v\(([^)]+)\)=(\S+)", tune.group(0)))]
        shorted = shorted.replace("\n.options", "\n" + "\n".join(holds) + "\n.options", 1)

    # continue from the state, whose tank nodes replace the deck's start kick
    # The operating point under the held state only fills in the devices' inner nodes. At tt and
    # ss_hot its direct Newton attempt runs out of iterations and costs 3.5 to 4 CPU s before gmin
    # stepping solves the point. The run starts with gmin stepping instead, which costs about 1.3 s
    # more at ff_cold, where the direct attempt succeeds.
    if state is not None:
        shorted = re.sub(r"^\.ic\b.*$", "", shorted, flags=re.M | re.I)
        held_state = ".ic\n" + "\n".join(f"+ v({node})={value:.9g}"
                                           for node, value in ngspice.startable(state, shorted).items())
        shorted = shorted.replace("\n.options", "\n" + held_state + "\n.options noopiter\n.options", 1)

    # keep every point of a stretch that may end early, else the last few
    length = stop - start
    first = 0.0 if until else length - 5 * step
    lines = [".control"]
    if record and start < POWER_UP_CHECK < stop:
        first = min(first, POWER_UP_CHECK - start - step)
        lines += ["save all " + " ".join(record)]
    if until:
        lines += ["stop " + " ".join(f"when v({node}) > {level:.6g}" for node, level in until)]
    lines += [f"tran {step / 2:g} {length:.9g} {max(first, 0.0):.9g} {step:g} {'' if start else 'uic'}".rstrip()]
    if record and start < POWER_UP_CHECK < stop:
        lines += [f"wrdata power_up_record.txt {' '.join(record)}"]
    lines += ["set filetype=binary", "write power_up.raw", ".endc"]
    return re.sub(r"^\.control.*?^\.endc", "\n".join(lines), shorted, flags=re.S | re.M)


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
        text = self.deck_text(deck, values)
        if deck in POWERED_DECKS:
            text = text.replace("\n.options", "\n" + self.start_point(deck, text) + "\n.options", 1)
            text = ngspice.with_klu(text)
        print(f"running {name}", flush=True)
        log, _ = self.run_text(name, text, folder)
        return log

    def run_text(self, name, text, folder=None):
        """Run a composed deck in the run folder and keep its CPU time, also when it fails."""
        try:
            log, cpu = ngspice.run(text, self.workdir / folder if folder else self.workdir, name)
        except ngspice.SpiceError as error:
            self.cpu[name] = error.cpu
            print(f"  {name} failed after {error.cpu:.1f} s of CPU", flush=True)
            raise
        self.cpu[name] = cpu
        print(f"  {name} took {cpu:.1f} s of CPU", flush=True)
        return log, cpu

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
        """Node voltages at the end of a power-up of the deck, in three stretches.

        The ramp runs by gear at steps of 4 ns until vdd passes 0.25 V. The latches' flips, the
        bias's start and the tails' turn-on then run at 0.25 ns steps until every tail on vb_cml
        carries half its design current, and a last run covers the rest at 25 ns steps, since the
        pump's servos need about 12 us from the start of the ramp. Both ends of the fine stretch
        are read from the circuit, so they follow the bias wherever its start-up falls. The
        power-up fails if a tail turns on faster than one e-fold a step, which the fine step was
        not set for. record names vectors that the last run writes from POWER_UP_CHECK on
        (power_up_record.txt).
        """
        drop = TAIL_DROP * self.vcc

        # ramp the supplies until the first device can switch
        woken, state, _ = self.power_up_run(f"{name}_ramp", power_up_text(
            text, stop=POWER_UP_CHECK, step=POWER_UP_RAMP_STEP, until=[(VDD_NODE, POWER_UP_WAKE)]))
        if state.get(VDD_NODE, 0.0) <= POWER_UP_WAKE:
            raise BenchError(f"vdd stayed under {POWER_UP_WAKE} V until "
                             f"{POWER_UP_CHECK * 1e6:g} us into the power-up")

        # follow the latches and the tails' turn-on at fine steps
        half = [(tail, 0.5 * drop) for tail in TAILS]
        turned_on, state, (times, traces) = self.power_up_run(f"{name}_turn_on", power_up_text(
            text, state, start=woken, stop=POWER_UP_CHECK, step=POWER_UP_TURN_ON_STEP, until=half),
            start=woken, keep=[f"v({tail})" for tail in TAILS])
        low = [tail for tail in TAILS if state.get(tail, 0.0) <= 0.5 * drop]
        if low:
            raise BenchError(f"{len(low)} tails under half their design current "
                             f"{POWER_UP_CHECK * 1e6:g} us into the power-up, first {low[0]}")
        fold, tail = fastest_turn_on(times, traces, drop)
        self.turn_on[name] = (woken, turned_on, fold, tail)
        print(f"  fine steps from {woken * 1e9:.1f} to {turned_on * 1e9:.1f} ns, fastest e-fold "
              f"{fold * 1e9:.2f} ns ({tail})", flush=True)
        if fold < POWER_UP_TURN_ON_STEP:
            raise BenchError(f"{tail} turns on with an e-fold of {fold * 1e12:.0f} ps, under the "
                             f"power-up's {POWER_UP_TURN_ON_STEP * 1e12:.0f} ps step")

        # settle the servos at long steps
        _, state, _ = self.power_up_run(f"{name}_settle", power_up_text(
            text, state, start=turned_on, stop=POWER_UP_STOP, step=POWER_UP_STEP, record=record),
            start=turned_on)
        return state

    def oscillator_power_up(self, band, v_tune, record=()):
        """The power-up that the oscillator and fit runs start from, at band from v_tune."""
        return self.power_up("power_up", self.deck_text(LOOP_DECK, oscillator_values(band, v_tune)), record)

    def power_up_run(self, name, text, start=0.0, keep=()):
        """End time, node voltages and kept traces of one stretch of a power-up that began at start.

        keep names the vectors whose traces come back, as (times, {name: trace}) on the power-up's
        time; without keep that part is None.
        """
        raw = self.workdir / "power_up.raw"
        raw.unlink(missing_ok=True)
        self.power_up_stretch, self.power_up_start = name, start
        print(f"running {name}", flush=True)
        self.run_text(name, ngspice.with_klu(text))
        names, values = read_raw(raw)
        kept = None
        if keep:
            columns = {column: index for index, column in enumerate(names)}
            missing = [column for column in keep if column not in columns]
            if missing:
                raise BenchError(f"{name} wrote no {missing[0]}")
            kept = (start + values[:, 0], {column[2:-1]: values[:, columns[column]] for column in keep})
        raw.unlink()
        state = {node: value for node, value in node_values(names, values[-1]).items()
                 if "#" not in node and node != "time"}
        if not state:
            raise BenchError(f"no node voltages at the end of {name}")
        return start + float(values[-1, 0]), state, kept

    # blocks measured for the model

    def oscillator_run(self, name, band, v_tune, stop):
        """The ten-cycle deck with no reference edge, so its start is the ten-cycle run's own."""
        self.simulate(name, LOOP_DECK, oscillator_values(band, v_tune, stop))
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
        """Closed loop on transistors from a phase offset, started as the fit run started.

        The fit run is this deck with no reference, from the same power-up and tuning voltage and
        at the same step, so both runs take the same steps up to the detector's release and the
        fit's feedback edges place the reference. The dividers start from rest at the start of
        both runs, and the cml2cmos coupling settles with a time constant of about 2.5 ns, so the
        reference waits for the third feedback edge.
        """
        ref_edge = reference_edge(fit, ref_delay, offset)
        stop = ref_edge + ref_delay + cycles * PERIOD + 0.3e-9
        values = {"t_ref": ref_edge, "t_stop": stop, "t_max": STEP, "v_start": fit["v_guess"],
                  **band_bits(fit["band"])}
        self.simulate(name, LOOP_DECK, values)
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
