"""Oscillator band table runs"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from model.tuning import (BANDS, CENTRE, MILLIVOLTS, TARGETS, VTUNE, WINDOW, BandTableError, Table, band_overlaps,
                          compare, kvco_range, load, lock_point, neighbours, vtune_for)
from sim import ngspice
from sim.harness import LEAVES, Bench
from sim.waveforms import tank_frequency

DECK = "benches/band_table.sp"
# the deck's fixed time step, whose trapezoidal phase lag each point is corrected for
STEP = 2e-12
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
        result = runner_or_bench(session((ngspice.ROOT / DECK).read_text()))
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
        "generated_by": command or f"python3 -m sim.band_table --corner {table.corner} --write {path}",
        "deck": DECK,
        "corner": table.corner,
        "vtune_v": list(table.vtune_v),
        "frequency_hz": table.frequency_hz,
        "vce_peak_v": table.vce_peak_v,
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")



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

    bench = Bench(args.corner)
    if "SIGNOFF_HEADER" not in os.environ:
        form = "_schematic" if args.schematic else ""
        bench.workdir = ngspice.ROOT / "runs" / "band_table" / f"{bench.corner}_{mode}{form}"
    if args.schematic:
        if "SIGNOFF_HEADER" in os.environ:
            parser.error("--schematic is for hand runs")
        bench._netlist = ngspice.cells_text(LEAVES, schematic=True)
    try:
        if mode == "full":
            table = measure_full(bench)
        elif mode == "model":
            table = measure(bench)
        else:
            table = measure_lock(bench, TARGETS["10g"])
        table.corner = bench.corner
    except (ngspice.SpiceError, BandTableError) as error:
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
        command = f"python3 -m sim.band_table --corner {bench.corner} --write {args.write}"
        write(table, args.write, command)
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
