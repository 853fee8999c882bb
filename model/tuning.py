"""Oscillator tuning curves"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 16
VTUNE = (0.3, 0.45, 0.6, 0.75, 0.9)
WINDOW = (0.3, 0.9)
CENTRE = 0.6
TARGETS = {"10g": 10.0e9, "10g3125": 10.3125e9}
MILLIVOLTS = tuple(round(1000 * vtune) for vtune in VTUNE)


class BandTableError(ValueError):
    pass


@dataclass
class Table:
    """Frequencies by band and tuning voltage; None where a point was not measured."""

    frequency_hz: list
    vce_peak_v: float
    vtune_v: tuple = VTUNE
    corner: str = ""
    cpu_seconds: float = field(default=0.0, compare=False)

    def points(self, band):
        """Measured tuning voltages and frequencies of band."""
        if not 0 <= band < len(self.frequency_hz):
            raise BandTableError(f"no band {band} in the table")
        pairs = [(vtune, value) for vtune, value in zip(self.vtune_v, self.frequency_hz[band])
                 if value is not None]
        if not pairs:
            raise BandTableError(f"band {band} was not measured")
        return [vtune for vtune, _ in pairs], [value for _, value in pairs]

    def complete(self, band):
        return all(value is not None for value in self.frequency_hz[band])

    def curve(self, band):
        """Whole tuning curve of band; every tuning voltage must be measured."""
        vtunes, values = self.points(band)
        if len(values) != len(self.vtune_v):
            raise BandTableError(f"band {band} was measured only at {vtunes} V, not at every voltage")
        return values

    def ends(self, band):
        """Frequencies of band at both ends of the window."""
        self.points(band)
        row = self.frequency_hz[band]
        if row[0] is None or row[-1] is None:
            raise BandTableError(f"band {band} was not measured at both ends of the window")
        return row[0], row[-1]


def _interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        x0, x1 = xs[index], xs[index + 1]
        if min(x0, x1) <= x <= max(x0, x1):
            if x1 == x0:
                return ys[index]
            return ys[index] + (x - x0) * (ys[index + 1] - ys[index]) / (x1 - x0)
    return None


def _rising(table, band):
    _, values = table.points(band)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BandTableError(f"band {band} does not rise with vtune: {values}")
    return values


def band_overlaps(table):
    """Overlap of each adjacent pair of bands over the window, as a share of the narrower band."""
    shares = []
    for band in range(len(table.frequency_hz) - 1):
        _rising(table, band)
        _rising(table, band + 1)
        low, high = table.ends(band), table.ends(band + 1)
        common = min(low[1], high[1]) - max(low[0], high[0])
        narrower = min(low[1] - low[0], high[1] - high[0])
        shares.append(100.0 * common / narrower)
    return shares


def overlap_pct(table):
    """Least overlap of adjacent bands over 0.3 to 0.9 V, in percent of the narrower band."""
    return min(band_overlaps(table))


def vtune_for(table, band, target_hz):
    """Tuning voltage that gives target_hz in band from its measured points, or None outside them."""
    vtunes, _ = table.points(band)
    return _interpolate(_rising(table, band), vtunes, target_hz)


def lock_point(table, target_hz):
    """Band whose tuning voltage for target_hz is nearest the window centre, and that voltage.

    Only fully measured bands count; a band measured in part whose points span the target fails.
    """
    candidates = []
    for band in range(len(table.frequency_hz)):
        if not any(value is not None for value in table.frequency_hz[band]):
            continue
        _, values = table.points(band)
        if not table.complete(band):
            if values[0] <= target_hz <= values[-1]:
                raise BandTableError(f"band {band} holds {target_hz / 1e9:.4f} GHz but was not "
                                     "measured at every voltage")
            continue
        vtune = vtune_for(table, band, target_hz)
        if vtune is not None:
            candidates.append((abs(vtune - CENTRE), band, vtune))
    if not candidates:
        raise BandTableError(f"no band reaches {target_hz / 1e9:.4f} GHz inside the window")
    _, band, vtune = min(candidates)
    return band, vtune


def neighbours(table, band):
    """Bands next to band that the table holds."""
    table.points(band)
    return [other for other in (band - 1, band + 1) if 0 <= other < len(table.frequency_hz)]


def kvco(table, band, vtune):
    """Oscillator gain in Hz/V at vtune, from a quadratic through the three nearest points."""
    xs = list(table.vtune_v)
    if not xs[0] <= vtune <= xs[-1]:
        raise BandTableError(f"vtune {vtune} V is outside the table")
    curve = table.curve(band)
    start = min(max(0, min(range(len(xs)), key=lambda index: abs(xs[index] - vtune)) - 1),
                len(xs) - 3)
    (x0, x1, x2), (y0, y1, y2) = xs[start:start + 3], curve[start:start + 3]
    slope01 = (y1 - y0) / (x1 - x0)
    slope12 = (y2 - y1) / (x2 - x1)
    curvature = (slope12 - slope01) / (x2 - x0)
    return slope01 + curvature * (2 * vtune - x0 - x1)


def kvco_range(table, band, steps=60):
    """Least and largest Kvco of band over the window."""
    low, high = WINDOW
    points = [low + (high - low) * step / steps for step in range(steps)] + [high]
    gains = [kvco(table, band, vtune) for vtune in points]
    return min(gains), max(gains)


def compare(table, reference):
    """Difference of each measured point from a reference table in ppm, and of each lock point's vtune in V.

    Returns ({(band, vtune): ppm}, {target name: (band, vtune difference, reference band)}); a
    point the reference lacks fails.
    """
    ppm = {}
    for band, row in enumerate(table.frequency_hz):
        for vtune, value in zip(table.vtune_v, row):
            if value is None:
                continue
            expected = reference.frequency_hz[band][VTUNE.index(vtune)]
            if expected is None:
                raise BandTableError(f"reference has no band {band} at {vtune} V")
            ppm[(band, vtune)] = (value / expected - 1) * 1e6
    locks = {}
    for name, target in TARGETS.items():
        try:
            band, vtune = lock_point(table, target)
        except BandTableError:
            continue
        reference_band, reference_vtune = lock_point(reference, target)
        locks[name] = (band, vtune - reference_vtune, reference_band)
    return ppm, locks


def load(path):
    """Table from a JSON file; null marks a point that was not measured."""
    try:
        data = json.loads(Path(path).read_text())
        vtune = tuple(float(value) for value in data["vtune_v"])
        frequency = [[None if value is None else float(value) for value in row]
                     for row in data["frequency_hz"]]
        peak = float(data["vce_peak_v"])
        corner = str(data["corner"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BandTableError(f"unreadable band table {path}: {error}") from error
    if vtune != VTUNE or len(frequency) != BANDS or any(len(row) != len(VTUNE) for row in frequency):
        raise BandTableError(f"band table {path} is not {BANDS} bands at {VTUNE} V")
    if not all(value is None or (math.isfinite(value) and value > 0)
               for row in frequency for value in row):
        raise BandTableError(f"band table {path} holds a non-positive or non-finite frequency")
    return Table(frequency_hz=frequency, vce_peak_v=peak, vtune_v=vtune, corner=corner)


class Curves:
    """A measured table as the loop model reads it: lock points, positive gains and frequency steps."""

    def __init__(self, table):
        self.table = table

    def overlap_pct(self):
        return float(overlap_pct(self.table))

    def lock_point(self, target):
        band, vtune = lock_point(self.table, target)
        return int(band), float(vtune)

    def kvco(self, band, vtune):
        gain = float(kvco(self.table, band, vtune))
        if not gain > 0:
            raise BandTableError(f"Kvco {gain:.3g} Hz/V in band {band} at {vtune:.3f} V is not positive")
        return gain

    def frequency_step(self, band, start, stop, steps=32):
        """Frequency change from start to stop (V) in band, integrated from its gain (Hz)."""
        grid = np.linspace(start, stop, steps + 1)
        gains = np.array([self.gain(band, vtune) for vtune in grid])
        return float(np.trapezoid(gains, grid))

    def gain(self, band, vtune):
        """Kvco (Hz/V) at vtune, held at the end value beyond the table.

        A band measured only at the window's ends takes the shape of the nearest fully measured
        band, scaled to its own ends.
        """
        low, high = self.table.vtune_v[0], self.table.vtune_v[-1]
        vtune = min(max(vtune, low), high)
        if self.table.complete(band):
            return self.kvco(band, vtune)
        shape = self._shape(band)
        return self._scale(band, shape) * self.kvco(shape, vtune)

    def frequency(self, band, vtune):
        """Frequency (Hz) at vtune: the nearest measured point and the gain from there."""
        if self.table.complete(band):
            points, values = self.table.points(band)
            nearest = min(range(len(points)), key=lambda index: abs(points[index] - vtune))
            return values[nearest] + self.frequency_step(band, points[nearest], vtune)
        shape = self._shape(band)
        low, _ = self.table.ends(band)
        return low + self._scale(band, shape) * (self.frequency(shape, vtune)
                                                 - self.frequency(shape, self.table.vtune_v[0]))

    def vtune_for(self, band, target, spread=0.3):
        """Tuning voltage (V) at which band gives target, within spread beyond the table's ends."""
        low, high = self.table.vtune_v[0] - spread, self.table.vtune_v[-1] + spread
        if not self.frequency(band, low) <= target <= self.frequency(band, high):
            raise BandTableError(f"band {band} does not reach {target / 1e9:.4f} GHz between "
                                 f"{low:.2f} and {high:.2f} V")
        for _ in range(32):   # to 0.3 nV
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def _shape(self, band):
        """The fully measured band nearest band."""
        complete = [other for other in range(len(self.table.frequency_hz)) if self.table.complete(other)]
        if not complete:
            raise BandTableError("no band was measured at every tuning voltage")
        return min(complete, key=lambda other: (abs(other - band), other))

    def _scale(self, band, shape):
        """Ratio of band's span between the window's ends to shape's."""
        low, high = self.table.ends(band)
        return (high - low) / (self.frequency(shape, self.table.vtune_v[-1])
                               - self.frequency(shape, self.table.vtune_v[0]))
