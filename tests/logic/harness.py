"""Loop plant around the logic in Icarus"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from model.plant import DIVIDE, BandTable, Controls, Plant

FLAGS = ("at_end", "cal_fail", "lock", "lvl1", "lvl0", "preset", "pfd_rst", "pfd_rst_first",
         "en_out", "en_cp", "run", "en_div", "en_vco", "en_bias")
OUTPUTS = ("ctrl_clk", "reg_rdata", "band", "en_bias", "en_vco", "en_div", "run", "en_cp", "en_out",
           "pfd_rst", "preset", "lvl0", "lvl1", "lock", "cal_fail", "at_end")

# register map
CONTROL, OVERRIDE, STATUS, BAND, COUNT_LOW, COUNT_HIGH, STEPS, SEARCHES, LOSSES, STATE = range(10)
ENABLE, STANDBY, RECAL, OVERRIDE_ON, OUT_EN, MONITOR_EN = (1 << bit for bit in range(6))
DEFAULT_CONTROL = ENABLE | OUT_EN | MONITOR_EN


class Miss(AssertionError):
    pass


def load_table():
    return BandTable.load()


def nearest_bands(table, target, tolerance=0.004):
    """Bands whose 0.6 V frequency lies within one count in 256 of the best one's."""
    errors = [abs(table(band, 0.6) / target - 1.0) for band in range(16)]
    best = min(errors)
    return {band for band, error in enumerate(errors) if error <= best + tolerance}


class Harness:
    """One case: the plant steps once a reference cycle, woken by the testbench at 7/8 of it."""

    def __init__(self, dut, table, fref):
        self.dut = dut
        self.table = table
        self.plant = Plant(table)
        self.plant.set_vtune(0.0)
        self.period_fs = round(1e15 / fref)
        self.cycle = 0
        self.state = {}
        self.failure = None
        self.lock_changes = []
        self.releases = []
        self.run_rises = []
        self.frequencies = []
        self.live = []
        self.errors = []
        self.preset_levels = []
        self.first_errors = []
        self.held_low = set()   # comparator outputs the logic sees low whatever the plant says
        self.notes = []
        self.extremes = {}
        self.flag_runs = {}
        self._runs = {}
        self._first_pending = False
        self._task = None
        self._previous = {}

    # reference

    @property
    def period(self):
        return self.period_fs * 1e-15

    def set_reference(self, fref):
        self.period_fs = round(1e15 / fref)
        self.dut.period_fs.value = self.period_fs

    @property
    def fref(self):
        return 1e15 / self.period_fs

    # start and stop

    async def start(self):
        self.dut.rst_n.value = 0
        self.dut.period_fs.value = self.period_fs
        self.dut.plan_meta.value = 0
        self.dut.reg_write.value = 0
        for _ in range(8):
            await RisingEdge(self.dut.tick)
        self._task = cocotb.start_soon(self._run())
        self.dut.rst_n.value = 1

        # the register port leaves reset two main-clock cycles later
        for _ in range(4):
            await RisingEdge(self.dut.ctrl_clk)

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None

    # one reference cycle

    def _decode(self):
        word = self.dut.observe.value
        if not word.is_resolvable:
            raise Miss(f"an output is unknown at reference cycle {self.cycle}: {word}")
        value = word.to_unsigned()
        state = {}
        for name in FLAGS:
            state[name] = bool(value & 1)
            value >>= 1
        state["band"] = value & 0xF
        value >>= 4
        state["rdata"] = value & 0xFF
        value >>= 8
        state["period_fs"] = value & 0xFFFFFFFF
        value >>= 32
        state["pfd_edge_fs"] = value & 0xFFFFFFFF
        value >>= 32
        state["run_edge_fs"] = value & 0xFFFFFFFF
        return state

    async def _run(self):
        try:
            while True:
                await RisingEdge(self.dut.tick)
                self._step()
        except Exception as error:
            self.failure = error
            raise

    def _step(self):
        state = self._decode()
        period_fs = state["period_fs"]
        period = period_fs * 1e-15
        previous = self._previous or state

        # note the timing of each release
        run_rose = state["run"] and not previous.get("run", False)
        if run_rose:
            self.run_rises.append(state["run_edge_fs"] / period_fs)
        pfd_moved = state["pfd_rst"] != state["pfd_rst_first"]
        if pfd_moved and not state["pfd_rst"]:
            self.releases.append(state["pfd_edge_fs"] / period_fs)
            self._first_pending = True
        if state["lock"] != previous.get("lock", False):
            self.lock_changes.append((self.cycle, state["lock"]))
        if state["preset"]:
            self.preset_levels.append((self.cycle, state["lvl0"], state["lvl1"]))

        controls = Controls(
            band=state["band"], en_bias=state["en_bias"], en_vco=state["en_vco"],
            en_div=state["en_div"], run=state["run"], en_cp=state["en_cp"],
            preset=state["preset"], lvl0=state["lvl0"], lvl1=state["lvl1"],
            pfd_rst_first=state["pfd_rst_first"], pfd_rst_second=state["pfd_rst"],
            pfd_rst_edge=state["pfd_edge_fs"] * 1e-15 if pfd_moved else 0.0,
            run_edge=state["run_edge_fs"] * 1e-15 if run_rose else 0.0,
        )
        result = self.plant.step(controls, period)
        # an output that is off or a detector held in reset is not settled, whatever the tank does
        self.live.append(state["en_out"] and not state["pfd_rst"] and not state["pfd_rst_first"])
        self.frequencies.append(result.frequency)
        self.errors.append(result.charge / self.plant.loop.icp)
        if self._first_pending and result.charge:
            self.first_errors.append(result.charge / self.plant.loop.icp)
            self._first_pending = False
        self._follow(result)
        if len(self.frequencies) > 32768:
            del self.frequencies[:16384]
            del self.errors[:16384]
            del self.live[:16384]

        # plan the feedback edges one cycle late, and set the comparators
        times, levels = 0, 0
        edges = result.fb_edges[:4]
        if len(result.fb_edges) > 4:
            raise Miss(f"{len(result.fb_edges)} feedback edges in one reference cycle")
        for index, (time, level) in enumerate(edges):
            offset = min(max(round(time * 1e15), 0), period_fs - 2)
            times |= offset << (32 * index)
            levels |= int(level) << index
        self.dut.plan_times.value = times
        self.dut.plan_meta.value = len(edges) | (levels << 4)
        flags = {name: getattr(result, name) and name not in self.held_low
                 for name in ("vt_lo", "vt_hi", "zone_lo", "zone_hi")}
        self.dut.comparators.value = (int(flags["vt_lo"]) | int(flags["vt_hi"]) << 1 |
                                      int(flags["zone_lo"]) << 2 | int(flags["zone_hi"]) << 3)
        self.state = state
        self._previous = state
        self.cycle += 1

    # excursions

    def watch(self):
        """Start over the extremes of C0 and vtune and the longest runs of the window flags."""
        self.extremes = {"c0": [self.plant.c0] * 2, "vtune": [self.plant.vtune] * 2}
        self.flag_runs = {"vt_lo": 0, "vt_hi": 0}
        self._runs = {"vt_lo": 0, "vt_hi": 0}

    def _follow(self, result):
        if not self.extremes:
            return
        for name, value in (("c0", self.plant.c0), ("vtune", self.plant.vtune)):
            low, high = self.extremes[name]
            self.extremes[name] = [min(low, value), max(high, value)]
        for name in self._runs:
            self._runs[name] = self._runs[name] + 1 if getattr(result, name) else 0
            self.flag_runs[name] = max(self.flag_runs[name], self._runs[name])

    # waiting

    def _check(self):
        if self.failure is not None:
            raise Miss(f"plant stopped: {self.failure!r}")
        if self._task is None or self._task.done():
            raise Miss("plant is not running")

    async def cycles(self, count):
        end = self.cycle + count
        while self.cycle < end:
            await RisingEdge(self.dut.ctrl_clk)
            self._check()

    async def until(self, condition, limit, what):
        """Wait until condition() holds, checked every reference/4 cycle; miss after limit cycles."""
        start = self.cycle
        while not condition():
            if self.cycle - start > limit:
                raise Miss(f"{what} not reached within {limit} reference cycles")
            await RisingEdge(self.dut.ctrl_clk)
            self._check()
        return self.cycle - start

    # register port

    async def write(self, address, data):
        await RisingEdge(self.dut.ctrl_clk)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        await RisingEdge(self.dut.ctrl_clk)
        self.dut.reg_write.value = 0

    async def read(self, address):
        await RisingEdge(self.dut.ctrl_clk)
        self.dut.reg_addr.value = address
        await RisingEdge(self.dut.ctrl_clk)
        await ReadOnly()
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            raise Miss(f"register {address} reads {value}")
        data = value.to_unsigned()
        await RisingEdge(self.dut.ctrl_clk)
        return data

    # measures

    @property
    def locked(self):
        return self.state.get("lock", False)

    @property
    def band(self):
        return self.state.get("band")

    def output_frequency(self, cycles=256):
        recent = self.frequencies[-cycles:]
        return sum(recent) / len(recent)

    def frequency_error_ppm(self, target):
        return (self.output_frequency() / target - 1.0) * 1e6

    def settled(self, since, target, ppm=100, error=10e-12):
        """Reference cycles from a given cycle until frequency and detector error stay settled.

        A cycle with the output off or the detector held in reset is not settled.
        """
        span = self.cycle - since
        if span > len(self.frequencies):
            raise Miss("settling history is too short")
        frequencies = self.frequencies[-span:]
        errors = self.errors[-span:]
        live = self.live[-span:]
        last = None
        for index in range(span - 1, -1, -1):
            if (not live[index] or abs(frequencies[index] / target - 1) * 1e6 > ppm
                    or abs(errors[index]) > error):
                last = index
                break
        if last is None:
            return 0
        if last == span - 1:
            raise Miss(f"not settled within {ppm} ppm and {error * 1e12:.0f} ps by cycle {self.cycle}")
        return last + 1

    def check_releases(self):
        """Every detector release midway between reference edges, every divider release on one."""
        for phase in self.releases:
            if not 0.3 <= phase <= 0.7:
                raise Miss(f"pfd_rst released at {phase:.3f} of a reference period")
        for phase in self.run_rises:
            if phase > 0.02:
                raise Miss(f"run released {phase:.3f} of a period after a reference edge")


def require(condition, message):
    if not condition:
        raise Miss(message)


def results_path():
    return Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))


def record(name, passed, detail):
    with results_path().open("a") as handle:
        handle.write(json.dumps({"case": name, "passed": passed, "detail": detail}) + "\n")
