"""Analog loop as the logic sees it"""

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.loop import Loop, expm

ROOT = Path(__file__).resolve().parent.parent
TABLE_VARIABLE = "TAUWAKE_BAND_TABLE"
DEFAULT_TABLE = ROOT / "model" / "band_table_tt.json"

BANDS = 16
DIVIDE = 32
VDD = 1.2

# ladder taps at vdd = 1.2 V; they scale with vdd
WINDOW_LOW = 0.33
WINDOW_HIGH = 0.85
ZONE_LOW = 0.5
ZONE_HIGH = 0.7
PRESET_LEVELS = (0.4, 0.6, 0.8)


class PlantError(ValueError):
    pass


def table_path():
    """Band table named by TAUWAKE_BAND_TABLE, else the committed typical table."""
    value = os.environ.get(TABLE_VARIABLE)
    return Path(value) if value else DEFAULT_TABLE


class BandTable:
    """Oscillator frequency against vtune for the 16 bands."""

    def __init__(self, vtune, frequency, shift=0.0):
        vtune = [float(value) for value in vtune]
        if len(vtune) < 2 or any(b <= a for a, b in zip(vtune, vtune[1:])):
            raise PlantError("band table: vtune_v must rise and hold at least two points")
        if len(frequency) != BANDS:
            raise PlantError(f"band table: {len(frequency)} bands, expected {BANDS}")
        rows = []
        for band, row in enumerate(frequency):
            if len(row) != len(vtune):
                raise PlantError(f"band table: band {band} has {len(row)} values for {len(vtune)} points")
            row = [float(value) for value in row]
            if not all(math.isfinite(value) and value > 0 for value in row):
                raise PlantError(f"band table: band {band} holds a value that is not a positive frequency")
            rows.append(row)
        self.vtune = vtune
        self.frequency = rows

    @classmethod
    def load(cls, path=None):
        path = Path(path) if path is not None else table_path()
        if not path.is_file():
            raise PlantError(f"band table {path} is missing (set {TABLE_VARIABLE} or generate it)")
        try:
            data = json.loads(path.read_text())
            return cls(data["vtune_v"], data["frequency_hz"])
        except (KeyError, TypeError, json.JSONDecodeError) as error:
            raise PlantError(f"band table {path} can't be read: {error!r}") from error

    def __call__(self, band, vtune):
        """Frequency (Hz), linear between points and along the end segments beyond them."""
        if not 0 <= band < BANDS:
            raise PlantError(f"band {band} is outside 0 to {BANDS - 1}")
        points, row = self.vtune, self.frequency[band]
        index = 0
        while index < len(points) - 2 and vtune > points[index + 1]:
            index += 1
        fraction = (vtune - points[index]) / (points[index + 1] - points[index])
        return row[index] + fraction * (row[index + 1] - row[index])


@dataclass
class Controls:
    """Logic outputs over one reference cycle, with the edge times of those that move inside it."""

    band: int = 8
    en_bias: bool = False
    en_vco: bool = False
    en_div: bool = False
    run: bool = False
    en_cp: bool = False
    preset: bool = False
    lvl0: bool = False
    lvl1: bool = False
    pfd_rst_first: bool = True    # level from the reference edge
    pfd_rst_second: bool = True   # level after pfd_rst_edge
    pfd_rst_edge: float = 0.0     # seconds after the reference edge
    run_edge: float = 0.0         # seconds after the reference edge, when run rises


@dataclass
class Cycle:
    """What the plant returns for one reference cycle."""

    fb_edges: list = field(default_factory=list)   # (seconds after the reference edge, new level)
    vtune: float = 0.0
    frequency: float = 0.0
    charge: float = 0.0
    vt_lo: bool = False
    vt_hi: bool = False
    zone_lo: bool = False
    zone_hi: bool = False


def plan_loop():
    """Pump and filter as drawn, at tt."""
    # The plant takes its gain from the band table, so kvco only fills the field. The tuning port
    # is the middle of the 0.6 to 0.9 pF at tt that ip/loop_filter.sp gives beside C3.
    return Loop(i_up=393e-6, i_down=393e-6,        # Icp at tt in the loop bench's pump run
                kvco=270e6, n=DIVIDE, fref=312.5e6,
                r0=4.5e3, c0=50.4e-12, c1=1.1e-12,  # ip/loop_filter.sp
                r3=4.0e3, c3=0.3e-12,               # ip/loop_filter.sp
                c_vtune=0.75e-12)


class Plant:
    """Oscillator, divider, detector, pump, filter, preset and comparators, one reference cycle a step."""

    def __init__(self, table, loop=None, substeps=8, preset_tau=30e-9, hysteresis=0.005, vdd=VDD,
                 start_delay=0.0):
        self.table = table
        self.loop = loop or plan_loop()
        self.substeps = substeps
        self.preset_tau = preset_tau
        self.hysteresis = hysteresis
        self.vdd = vdd
        self.temperature_shift = 0.0   # relative shift of every band
        self.start_delay = start_delay # first feedback edge moved after a release (s), late if positive
        self.volts = [0.6, 0.6, 0.6]   # v_cp, v_c0, v_tune
        self.count = 0.0               # oscillator cycles since the divider's release
        self.fb = False
        self.detector = 0              # +1 up, -1 down
        self.running = False
        self.comparators = {"vt_lo": False, "vt_hi": False, "zone_lo": False, "zone_hi": False}
        self._transitions = {}

    @property
    def vtune(self):
        return self.volts[2]

    @property
    def c0(self):
        return self.volts[1]

    def set_vtune(self, volts):
        self.volts = [volts, volts, volts]
        self._compare()

    def frequency(self, band, vtune):
        return self.table(band, vtune) * (1.0 + self.temperature_shift)

    def _transition(self, period):
        """Exact filter update over one substep for a constant pump current."""
        if period not in self._transitions:
            a = self.loop.state_matrix()[:3, :3]
            augmented = np.zeros((4, 4))
            augmented[:3, :3] = a
            augmented[0, 3] = 1.0 / self.loop.c1
            step = expm(augmented * (period / self.substeps))
            self._transitions[period] = (step[:3, :3].tolist(), step[:3, 3].tolist())
        return self._transitions[period]

    def _compare(self):
        """Window and zone comparators on C0, as in pll_analog."""
        scale = self.vdd / VDD
        half = self.hysteresis / 2
        v = self.c0
        for name, threshold, above in (("vt_hi", WINDOW_HIGH, True), ("zone_hi", ZONE_HIGH, True),
                                       ("zone_lo", ZONE_LOW, False), ("vt_lo", WINDOW_LOW, False)):
            threshold *= scale
            state = self.comparators[name]
            if above:
                state = v > threshold + half or (state and v > threshold - half)
            else:
                state = v < threshold - half or (state and v < threshold + half)
            self.comparators[name] = state

    def _divider(self, controls, period, frequency):
        """Feedback edges inside the cycle: rising at every N oscillator cycles, falling halfway."""
        running = controls.en_bias and controls.en_div and controls.run
        edges = []
        if not running:
            self.count = 0.0
            self.running = False
            if self.fb:
                edges.append((0.0, False))
            self.fb = False
            return edges
        start = 0.0
        if not self.running:
            # move the first edge by the start delay, counted at the release frequency
            self.count = -self.start_delay * frequency
            start = min(max(controls.run_edge, 0.0), period)
            self.running = True
        if frequency <= 0:
            return edges
        end = self.count + frequency * (period - start)
        half = DIVIDE // 2
        threshold = (math.floor(self.count / half) + 1) * half
        while threshold <= end:
            level = (threshold // half) % 2 == 0
            if threshold >= DIVIDE:
                time = start + (threshold - self.count) / frequency
                edges.append((min(time, period), level))
                self.fb = level
            threshold += half
        self.count = end
        return edges

    def _detector(self, controls, period, edges):
        """Up and down intervals of the three-state detector over the cycle."""
        events = [(0.0, 0, "ref")]
        events += [(time, 1, "fb") for time, level in edges if level]
        reset_now = controls.pfd_rst_first
        if controls.pfd_rst_second != controls.pfd_rst_first:
            events.append((controls.pfd_rst_edge, 2, "rst_off" if reset_now else "rst_on"))
        events.sort()
        intervals = []
        state, since = self.detector, 0.0
        for time, _, kind in events:
            if state:
                intervals.append((since, time, state))
            since = time
            if kind == "rst_on":
                reset_now = True
            elif kind == "rst_off":
                reset_now = False
            if reset_now:
                state = 0
            elif kind == "ref":
                state = 0 if state < 0 else 1
            elif kind == "fb":
                state = 0 if state > 0 else -1
        if state:
            intervals.append((since, period, state))
        self.detector = state
        return intervals

    def step(self, controls, period):
        """Advance one reference cycle of period seconds from a reference rising edge."""
        if not period > 0:
            raise PlantError(f"reference period {period!r} is not positive")
        if not 0 <= controls.band < BANDS:
            raise PlantError(f"band {controls.band} is outside 0 to {BANDS - 1}")

        # oscillator and divider
        oscillating = controls.en_bias and controls.en_vco
        frequency = self.frequency(controls.band, self.vtune) if oscillating else 0.0
        edges = self._divider(controls, period, frequency)

        # detector and pump
        pumping = controls.en_bias and controls.en_cp and not controls.preset
        intervals = self._detector(controls, period, edges) if pumping else []
        if not pumping:
            self.detector = 0

        # filter, with the preset buffer holding C0 and the pump node
        matrix, column = self._transition(period)
        width = period / self.substeps
        level = None
        if controls.preset and controls.en_bias:
            level = PRESET_LEVELS[2 if controls.lvl1 else 1 if controls.lvl0 else 0] * self.vdd / VDD
        pull = 1.0 - math.exp(-width / self.preset_tau)
        total = 0.0
        volts = self.volts
        for index in range(self.substeps):
            low, high = index * width, (index + 1) * width
            charge = 0.0
            for begin, end, sign in intervals:
                overlap = min(end, high) - max(begin, low)
                if overlap > 0:
                    charge += overlap * (self.loop.i_up if sign > 0 else -self.loop.i_down)
            total += charge
            current = charge / width
            volts = [sum(m * v for m, v in zip(row, volts)) + c * current for row, c in zip(matrix, column)]
            if level is not None:
                volts[0] += (level - volts[0]) * pull
                volts[1] += (level - volts[1]) * pull
            volts = [min(max(v, 0.0), self.vdd) for v in volts]
        self.volts = volts
        self._compare()

        powered = controls.en_bias
        return Cycle(fb_edges=edges, vtune=self.vtune, frequency=frequency, charge=total,
                     **{name: state and powered for name, state in self.comparators.items()})
