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
from model.measure import tank_frequency

DECK = "benches/band_table.sp"
# the deck's fixed time step, whose trapezoidal phase lag each point is corrected for
STEP = 2e-12
BANDS = 16
VTUNE = (0.3, 0.45, 0.6, 0.75, 0.9)
WINDOW = (0.3, 0.9)
CENTRE = 0.6
TARGETS = {"10g": 10.0e9, "10g3125": 10.3125e9}
MILLIVOLTS = tuple(round(1000 * vtune) for vtune in VTUNE)
COARSE = (3, 7, 11, 15)

# The oscillator's enable level shifter is a cross-coupled latch. Started in its enabled state it
# halves the band table's CPU time at ff_cold, where some points otherwise fall back to source
# stepping, and it moves no frequency by more than 0.5 ppm. The model bench adds it to its own
# sessions and leaves the deck as the loop bench runs it.
LATCH_NODESET = ".nodeset v(xvco.on)={vcc} v(xvco.on_low)=0"

BAND_LOOP = re.compile(r"(?m)^(\s*foreach band ).*$")
VOLTAGE_LOOP = re.compile(r"(?m)^(\s*foreach mv ).*$")
POINT = re.compile(r"^\s*f_b(\d+)_(\d+)\s*=\s*(\S+)\s*$")
PEAK = re.compile(r"^\s*vce_peak_v\s*=\s*(\S+)\s*$")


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


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BandTableError(f"unreadable value in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise BandTableError(f"non-finite value in '{line.strip()}'")
    return value


def parse(log, corner="", bands=range(BANDS), vtunes=VTUNE):
    """Table from the deck's f_b{BAND}_{MILLIVOLTS} and vce_peak_v lines.

    Exactly the requested points (every band in bands at every voltage in vtunes) must be
    in the log; the others are None.
    """
    requested = {(band, round(1000 * vtune)) for band in bands for vtune in vtunes}
    points = {}
    peak = None
    for line in log.splitlines():
        stripped = line.strip()
        if stripped.startswith("f_b"):
            match = POINT.match(line)
            if not match:
                raise BandTableError(f"garbled band table line '{stripped}'")
            band, mv = int(match.group(1)), int(match.group(2))
            if (band, mv) not in requested:
                raise BandTableError(f"point not requested in '{stripped}'")
            if (band, mv) in points:
                raise BandTableError(f"point printed twice in '{stripped}'")
            value = _number(match.group(3), line)
            if not 1e9 < value < 1e11:
                raise BandTableError(f"implausible frequency in '{stripped}'")
            points[(band, mv)] = tank_frequency(value, STEP)
        elif stripped.startswith("vce_peak_v"):
            match = PEAK.match(line)
            if not match:
                raise BandTableError(f"garbled line '{stripped}'")
            peak = _number(match.group(1), line)

    missing = sorted(requested - set(points))
    if missing:
        band, mv = missing[0]
        raise BandTableError(f"{len(missing)} points missing, first f_b{band}_{mv}")
    if peak is None or not 0 < peak < 5:
        raise BandTableError("no plausible vce_peak_v in the log")
    frequency = [[points.get((band, mv)) for mv in MILLIVOLTS] for band in range(BANDS)]
    return Table(frequency_hz=frequency, vce_peak_v=peak, corner=corner)


def session_deck(text, bands, vtunes):
    """Deck text whose .control loops run bands at vtunes."""
    if len(BAND_LOOP.findall(text)) != 1 or len(VOLTAGE_LOOP.findall(text)) != 1:
        raise BandTableError(f"{DECK} needs exactly one band loop and one voltage loop")
    for vtune in vtunes:
        if round(1000 * vtune) not in MILLIVOLTS:
            raise BandTableError(f"{vtune} V is not a table voltage")
    for band in bands:
        if not 0 <= band < BANDS:
            raise BandTableError(f"no band {band}")
    text = BAND_LOOP.sub(lambda match: match.group(1) + " ".join(str(band) for band in bands), text)
    return VOLTAGE_LOOP.sub(
        lambda match: match.group(1) + " ".join(str(round(1000 * vtune)) for vtune in vtunes), text)


def merge(tables, cpu_seconds):
    """One table from sessions that measured different points."""
    frequency = [[None] * len(VTUNE) for _ in range(BANDS)]
    for table in tables:
        for band, row in enumerate(table.frequency_hz):
            for index, value in enumerate(row):
                if value is not None:
                    if frequency[band][index] is not None:
                        raise BandTableError(f"band {band} at {VTUNE[index]} V measured twice")
                    frequency[band][index] = value
    return Table(frequency_hz=frequency, vce_peak_v=max(table.vce_peak_v for table in tables),
                 corner=tables[0].corner, cpu_seconds=cpu_seconds)


def run_session(runner_or_bench, name, bands, vtunes, start=""):
    """Run the deck once on bands at vtunes; a runner is called with the deck text and returns the log.

    start, when given, goes in ahead of the deck's .control block.
    """
    bands, vtunes = list(bands), list(vtunes)

    def session(deck):
        deck = session_deck(deck, bands, vtunes)
        if not start:
            return deck
        if deck.count("\n.control") != 1:
            raise BandTableError(f"{DECK} needs exactly one .control block")
        return deck.replace("\n.control", f"\n{start}\n.control")

    print(f"running {name}: bands {bands} at {vtunes} V", flush=True)
    if hasattr(runner_or_bench, "deck_text"):
        bench = runner_or_bench
        log, cpu = bench.run_text(name, session(bench.deck_text(Path(DECK).name, None)))
        corner = bench.corner
    else:
        result = runner_or_bench(session((spice.ROOT / DECK).read_text()))
        log, cpu = result if isinstance(result, tuple) else (result, 0.0)
        corner = ""
        print(f"  {name} took {cpu:.1f} s of CPU", flush=True)
    table = parse(log, corner, bands, vtunes)
    table.cpu_seconds = cpu
    return table


def measure_full(runner_or_bench):
    """Every band at every tuning voltage in one session."""
    table = run_session(runner_or_bench, "band_table", range(BANDS), VTUNE)
    return merge([table], table.cpu_seconds)


def measure(runner_or_bench):
    """Table for the model bench: every band's ends, then the middle of each band that holds a target.

    A band holds a target when its 0.3 to 0.9 V span does; only those can be lock points, and
    the overlap needs only the ends. Each point's operating point starts from LATCH_NODESET.
    """
    ends = run_session(runner_or_bench, "band_table_ends", range(BANDS), WINDOW, LATCH_NODESET)
    candidates = sorted({band for band in range(BANDS) for target in TARGETS.values()
                         if _holds(ends.ends(band), target)})
    if not candidates:
        raise BandTableError("no band holds a target between its 0.3 and 0.9 V ends")
    middle = [vtune for vtune in VTUNE if vtune not in WINDOW]
    inner = run_session(runner_or_bench, "band_table_middle", candidates, middle, LATCH_NODESET)
    return merge([ends, inner], ends.cpu_seconds + inner.cpu_seconds)


def measure_lock(runner_or_bench, target):
    """Table for the loop bench: the centre frequencies that bracket target, then the whole curves of
    the two bracketing bands.

    Bands rise in frequency with the band number, so the target's tuning voltage is above the
    centre in every band below the bracket and below it in every band above, and farther from
    the centre than in the bracketing band on that side. The lock band is one of the two. Every
    fourth band at the centre, then the three between, find the bracket.
    """
    coarse = run_session(runner_or_bench, "band_table_coarse", COARSE, (CENTRE,))
    above = [band for band in COARSE if _centre(coarse, band) > target]
    last = above[0] if above else COARSE[-1]
    between = [band for band in range(last - len(COARSE) + 1, last) if 0 <= band and band not in COARSE]
    fine = run_session(runner_or_bench, "band_table_fine", between, (CENTRE,))
    centre = merge([coarse, fine], 0.0)
    measured = [band for band in range(BANDS) if centre.frequency_hz[band][VTUNE.index(CENTRE)] is not None]
    frequencies = [_centre(centre, band) for band in measured]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BandTableError(f"bands {measured} do not rise with the band number at {CENTRE} V: "
                             f"{frequencies}")
    below = [band for band in measured if _centre(centre, band) <= target]
    bracket = [band for band in (below[-1] if below else None, below[-1] + 1 if below else 0)
               if band is not None and band < BANDS]
    if any(band not in measured for band in bracket):
        raise BandTableError(f"bracket {bracket} of {target / 1e9:.4f} GHz was not measured at {CENTRE} V")
    rest = [vtune for vtune in VTUNE if vtune != CENTRE]
    curves = run_session(runner_or_bench, "band_table_bracket", bracket, rest)
    return merge([coarse, fine, curves], coarse.cpu_seconds + fine.cpu_seconds + curves.cpu_seconds)


def _centre(table, band):
    return table.frequency_hz[band][VTUNE.index(CENTRE)]


def _holds(ends, target):
    return ends[0] <= target <= ends[1]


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


def report_comparison(table, reference):
    ppm, locks = compare(table, reference)
    worst = max(ppm, key=lambda point: abs(ppm[point]))
    print(f"against {reference.corner} reference: {len(ppm)} points, {min(ppm.values()):+.1f} to "
          f"{max(ppm.values()):+.1f} ppm, mean {sum(ppm.values()) / len(ppm):+.1f} ppm, "
          f"largest in band {worst[0]} at {worst[1]} V")
    for name, (band, difference, reference_band) in locks.items():
        print(f"  vtune_{name}: band {band} against {reference_band}, {difference * 1e3:+.2f} mV")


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


def report(table):
    print(f"band table at {table.corner}, vtune {', '.join(f'{v:.2f}' for v in table.vtune_v)} V")
    for band, curve in enumerate(table.frequency_hz):
        print(f"  band {band:2d}: " + " ".join(
            "       -" if value is None else f"{value / 1e9:8.4f}" for value in curve) + " GHz")
    if all(row[0] is not None and row[-1] is not None for row in table.frequency_hz):
        shares = band_overlaps(table)
        worst = min(range(len(shares)), key=shares.__getitem__)
        print(f"overlap_pct = {min(shares):.2f} (bands {worst} and {worst + 1})")
    for name, target in TARGETS.items():
        try:
            band, vtune = lock_point(table, target)
        except BandTableError as error:
            print(f"  {name}: no lock point in this table ({error})")
            continue
        low, high = kvco_range(table, band)
        print(f"vtune_{name} = {vtune:.4f} in band {band}, "
              f"Kvco {low / 1e6:.0f} to {high / 1e6:.0f} MHz/V (ratio {high / low:.2f})")
        for other in neighbours(table, band):
            if not any(value is not None for value in table.frequency_hz[other]):
                continue
            beside = vtune_for(table, other, target)
            where = "outside its measured points" if beside is None else f"at {beside:.4f} V"
            print(f"  neighbour band {other}: {target / 1e9:.4f} GHz {where}")
    print(f"vce_peak_v = {table.vce_peak_v:.4f}")
    print(f"cpu_seconds = {table.cpu_seconds:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the oscillator band table at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--write", default=None, help="JSON file for the whole 80-point table")
    parser.add_argument("--compare", default=None, help="JSON table to compare the points against")
    parser.add_argument("--mode", choices=("full", "model", "loop"), default=None,
                        help="points to measure: all (default with --write), the model bench's or "
                             "the loop bench's")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the drawn cells from their schematics, for comparison")
    args = parser.parse_args(argv)
    mode = args.mode or ("full" if args.write else "model")
    if args.write and mode != "full":
        parser.error("--write needs the full table")
    if args.write and args.schematic:
        parser.error("the written table is the extracted one; --schematic is only for comparison")

    from model.loop_bench import LEAVES, Bench
    bench = Bench(args.corner)
    if "SIGNOFF_HEADER" not in os.environ:
        form = "_schematic" if args.schematic else ""
        bench.workdir = spice.ROOT / "runs" / "band_table" / f"{bench.corner}_{mode}{form}"
    if args.schematic:
        if "SIGNOFF_HEADER" in os.environ:
            parser.error("--schematic is for hand runs")
        bench._netlist = spice.cells_text(LEAVES, schematic=True)
    try:
        if mode == "full":
            table = measure_full(bench)
        elif mode == "model":
            table = measure(bench)
        else:
            table = measure_lock(bench, TARGETS["10g"])
        table.corner = bench.corner
    except (spice.SpiceError, BandTableError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    report(table)
    if args.compare:
        try:
            report_comparison(table, load(args.compare))
        except BandTableError as error:
            print(f"FAILED: {error}", file=sys.stderr)
            return 1
    if args.write:
        command = f"python3 -m model.band_table --corner {bench.corner} --write {args.write}"
        write(table, args.write, command)
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
