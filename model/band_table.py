"""Oscillator band table"""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from model import spice

DECK = "benches/band_table.sp"
BANDS = 16
VTUNE = (0.3, 0.45, 0.6, 0.75, 0.9)
WINDOW = (0.3, 0.9)
CENTRE = 0.6
TARGETS = {"10g": 10.0e9, "10g3125": 10.3125e9}

POINT = re.compile(r"^\s*f_b(\d+)_(\d+)\s*=\s*(\S+)\s*$")
PEAK = re.compile(r"^\s*vce_peak_v\s*=\s*(\S+)\s*$")


class BandTableError(ValueError):
    pass


@dataclass
class Table:
    frequency_hz: list
    vce_peak_v: float
    vtune_v: tuple = VTUNE
    corner: str = ""
    cpu_seconds: float = field(default=0.0, compare=False)

    def curve(self, band):
        if not 0 <= band < len(self.frequency_hz):
            raise BandTableError(f"no band {band} in the table")
        return self.frequency_hz[band]


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BandTableError(f"unreadable value in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise BandTableError(f"non-finite value in '{line.strip()}'")
    return value


def parse(log, corner=""):
    """Table from the deck's f_b{BAND}_{MILLIVOLTS} and vce_peak_v lines; all 80 points needed."""
    millivolts = [round(1000 * vtune) for vtune in VTUNE]
    points = {}
    peak = None
    for line in log.splitlines():
        stripped = line.strip()
        if stripped.startswith("f_b"):
            match = POINT.match(line)
            if not match:
                raise BandTableError(f"garbled band table line '{stripped}'")
            band, mv = int(match.group(1)), int(match.group(2))
            if band >= BANDS or mv not in millivolts:
                raise BandTableError(f"point outside the table in '{stripped}'")
            if (band, mv) in points:
                raise BandTableError(f"point printed twice in '{stripped}'")
            value = _number(match.group(3), line)
            if not 1e9 < value < 1e11:
                raise BandTableError(f"implausible frequency in '{stripped}'")
            points[(band, mv)] = value
        elif stripped.startswith("vce_peak_v"):
            match = PEAK.match(line)
            if not match:
                raise BandTableError(f"garbled line '{stripped}'")
            peak = _number(match.group(1), line)

    missing = [f"f_b{band}_{mv}" for band in range(BANDS) for mv in millivolts
               if (band, mv) not in points]
    if missing:
        raise BandTableError(f"{len(missing)} points missing, first {missing[0]}")
    if peak is None or not 0 < peak < 5:
        raise BandTableError("no plausible vce_peak_v in the log")
    frequency = [[points[(band, mv)] for mv in millivolts] for band in range(BANDS)]
    return Table(frequency_hz=frequency, vce_peak_v=peak, corner=corner)


def measure(runner_or_bench):
    """Run the band table deck once; a runner is called with the deck text and returns the log."""
    text = (spice.ROOT / DECK).read_text()
    if hasattr(runner_or_bench, "deck_text"):
        bench = runner_or_bench
        print(f"running the band table at {bench.corner}", flush=True)
        log, cpu = spice.run(bench.deck_text(Path(DECK).name, None), bench.workdir, "band_table")
        bench.cpu["band_table"] = cpu
        print(f"  band table took {cpu:.1f} s of CPU", flush=True)
        table = parse(log, bench.corner)
        table.cpu_seconds = cpu
        return table
    result = runner_or_bench(text)
    log, cpu = result if isinstance(result, tuple) else (result, 0.0)
    table = parse(log)
    table.cpu_seconds = cpu
    return table


def _interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        x0, x1 = xs[index], xs[index + 1]
        if min(x0, x1) <= x <= max(x0, x1):
            if x1 == x0:
                return ys[index]
            return ys[index] + (x - x0) * (ys[index + 1] - ys[index]) / (x1 - x0)
    return None


def _rising(table, band):
    curve = table.curve(band)
    if any(later <= earlier for earlier, later in zip(curve, curve[1:])):
        raise BandTableError(f"band {band} does not rise with vtune: {curve}")
    return curve


def band_overlaps(table):
    """Overlap of each adjacent pair of bands over the window, as a share of the narrower band."""
    shares = []
    for band in range(len(table.frequency_hz) - 1):
        low, high = _rising(table, band), _rising(table, band + 1)
        common = min(low[-1], high[-1]) - max(low[0], high[0])
        narrower = min(low[-1] - low[0], high[-1] - high[0])
        shares.append(100.0 * common / narrower)
    return shares


def overlap_pct(table):
    """Least overlap of adjacent bands over 0.3 to 0.9 V, in percent of the narrower band."""
    return min(band_overlaps(table))


def vtune_for(table, band, target_hz):
    """Tuning voltage that gives target_hz in band, or None outside the window."""
    return _interpolate(_rising(table, band), list(table.vtune_v), target_hz)


def lock_point(table, target_hz):
    """Band whose tuning voltage for target_hz is nearest the window centre, and that voltage."""
    candidates = []
    for band in range(len(table.frequency_hz)):
        vtune = vtune_for(table, band, target_hz)
        if vtune is not None:
            candidates.append((abs(vtune - CENTRE), band, vtune))
    if not candidates:
        raise BandTableError(f"no band reaches {target_hz / 1e9:.4f} GHz inside the window")
    _, band, vtune = min(candidates)
    return band, vtune


def neighbours(table, band):
    """Bands next to band that the table holds."""
    table.curve(band)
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


def write(table, path, command=None):
    data = {
        "generated_by": command or f"python3 -m model.band_table --corner {table.corner} --write {path}",
        "deck": DECK,
        "corner": table.corner,
        "vtune_v": list(table.vtune_v),
        "frequency_hz": table.frequency_hz,
        "vce_peak_v": table.vce_peak_v,
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
        vtune = tuple(float(value) for value in data["vtune_v"])
        frequency = [[float(value) for value in row] for row in data["frequency_hz"]]
        peak = float(data["vce_peak_v"])
        corner = str(data["corner"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BandTableError(f"unreadable band table {path}: {error}") from error
    if vtune != VTUNE or len(frequency) != BANDS or any(len(row) != len(VTUNE) for row in frequency):
        raise BandTableError(f"band table {path} is not {BANDS} bands at {VTUNE} V")
    if not all(math.isfinite(value) and value > 0 for row in frequency for value in row):
        raise BandTableError(f"band table {path} holds a non-positive or non-finite frequency")
    return Table(frequency_hz=frequency, vce_peak_v=peak, vtune_v=vtune, corner=corner)


def report(table):
    print(f"band table at {table.corner}, vtune {', '.join(f'{v:.2f}' for v in table.vtune_v)} V")
    for band, curve in enumerate(table.frequency_hz):
        print(f"  band {band:2d}: " + " ".join(f"{value / 1e9:8.4f}" for value in curve) + " GHz")
    shares = band_overlaps(table)
    worst = min(range(len(shares)), key=shares.__getitem__)
    print(f"overlap_pct = {min(shares):.2f} (bands {worst} and {worst + 1})")
    for name, target in TARGETS.items():
        band, vtune = lock_point(table, target)
        low, high = kvco_range(table, band)
        print(f"vtune_{name} = {vtune:.4f} in band {band}, "
              f"Kvco {low / 1e6:.0f} to {high / 1e6:.0f} MHz/V (ratio {high / low:.2f})")
        for other in neighbours(table, band):
            beside = vtune_for(table, other, target)
            where = "outside the window" if beside is None else f"at {beside:.4f} V"
            print(f"  neighbour band {other}: {target / 1e9:.4f} GHz {where}")
    print(f"vce_peak_v = {table.vce_peak_v:.4f}")
    print(f"cpu_seconds = {table.cpu_seconds:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the oscillator band table at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--write", default=None, help="JSON file for the table")
    args = parser.parse_args(argv)

    from model.loop_bench import Bench
    bench = Bench(args.corner)
    if "SIGNOFF_HEADER" not in os.environ:
        bench.workdir = spice.ROOT / "runs" / "band_table" / bench.corner
    try:
        table = measure(bench)
    except (spice.SpiceError, BandTableError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    report(table)
    if args.write:
        command = f"python3 -m model.band_table --corner {bench.corner} --write {args.write}"
        write(table, args.write, command)
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
