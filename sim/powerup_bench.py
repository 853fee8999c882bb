"""Power-up bench"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model.lock import DIVIDE, OUTPUTS
from model.tuning import BANDS, CENTRE, WINDOW, BandTableError
from sim import band_table, ngspice, waveforms
from sim.harness import POWER_UP_CHECK, TAIL_DROP, TAILS, Bench, BenchError

# The bank is binary weighted, so 1/f^2 is linear in the band code. In the band tables of all
# three corners a line through bands 0 and 15 places every band's centre frequency within 0.03 of
# a band, and a line in vtune between 0.45 and 0.75 V gives the lock point's band and its tuning
# voltage within 30 mV, so four points find both outputs' bands.
END_BANDS = (0, 15)
SIDE_VOLTAGES = (0.45, 0.75)

# vdd-side sinks of the bias block with their design currents
SINKS = {"cp": 20e-6, "pre": 10e-6, "win": 10e-6}
SHARE = 0.02
DROP_RATIO = (0.75, 1.35)
SINK_RATIO = (0.5, 2.0)


def sink_vector(name):
    return f"@n.xpll.xbias.xsink{name}.nsg13_hv_nmos[ids]"


RECORD = [f"v({tail})" for tail in TAILS] + [sink_vector(name) for name in SINKS]


def lock_estimate(table, target):
    """Band and tuning voltage of target from the end bands at the two side voltages.

    Every band's 1/f^2 is taken on the line between the end bands at each side voltage and on the
    line between the side voltages in vtune. The band is the one whose tuning voltage lies nearest
    the window's centre, as the band table's lock point picks it.
    """
    low, high = END_BANDS
    inverse = {}
    for vtune in SIDE_VOLTAGES:
        ends = []
        for band in END_BANDS:
            vtunes, values = table.points(band)
            if vtune not in vtunes:
                raise BandTableError(f"band {band} was not measured at {vtune} V")
            ends.append(1.0 / values[vtunes.index(vtune)] ** 2)
        inverse[vtune] = ends
    goal = 1.0 / target ** 2
    candidates = []
    for band in range(BANDS):
        share = (band - low) / (high - low)
        side = [ends[0] + share * (ends[1] - ends[0]) for ends in (inverse[v] for v in SIDE_VOLTAGES)]
        if side[1] >= side[0]:
            raise BandTableError(f"band {band} does not tune upward between "
                                            f"{SIDE_VOLTAGES[0]} and {SIDE_VOLTAGES[1]} V")
        vtune = SIDE_VOLTAGES[0] + (goal - side[0]) * (SIDE_VOLTAGES[1] - SIDE_VOLTAGES[0]) / (side[1] - side[0])
        if WINDOW[0] <= vtune <= WINDOW[1]:
            candidates.append((abs(vtune - CENTRE), band, vtune))
    if not candidates:
        raise BandTableError(f"no band reaches {target / 1e9:.4f} GHz inside the window")
    _, band, vtune = min(candidates)
    return band, vtune


def tails_check(times, traces, vcc, check=POWER_UP_CHECK):
    """Each tail's and sink's level at check against its last one; returns (lines, settled, worst)."""
    if not times[0] <= check <= times[-1]:
        raise BenchError(f"the record runs from {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
                         f"not over {check * 1e6:g} us")
    lines, settled, worst = [], 0, 1.0
    unit_drop = TAIL_DROP * vcc
    items = [(tail, f"v({tail})", unit_drop, DROP_RATIO) for tail in TAILS]
    items += [(f"ib_{name}", sink_vector(name), design, SINK_RATIO) for name, design in SINKS.items()]
    for label, vector, design, (low, high) in items:
        trace = traces[vector]
        at_check = float(np.interp(check, times, trace))
        final = float(trace[-1])
        share = at_check / final if final else float("inf")
        ratio = final / design
        ok = abs(share - 1) <= SHARE and low <= ratio <= high
        settled += ok
        if abs(share - 1) > abs(worst - 1):
            worst = share
        lines.append(f"{label}: share {share:.4f}, ratio {ratio:.3f}, {'settled' if ok else 'not settled'}")
    return lines, settled, worst


def find_bands(bench):
    table = band_table.run_session(bench, "band_ends", END_BANDS, SIDE_VOLTAGES)
    return {output: lock_estimate(table, DIVIDE * fref) for output, fref in OUTPUTS.items()}


def power_up(bench, output, band, vtune):
    """The loop bench's power-up at one output's band, in a folder of its own, with its record."""
    run = Bench(bench.corner)
    run.header, run._netlist = bench.header, bench.netlist
    run.workdir = bench.workdir / output
    run.oscillator_power_up(band, vtune, record=RECORD)
    times, traces = waveforms.read_wrdata(run.workdir / "power_up_record.txt", RECORD)
    return run, times, traces


def main(argv=None):
    parser = argparse.ArgumentParser(description="tauwake power-up bench")
    parser.add_argument("--corner", default=None, help="corner for a hand run (signoff sets its own)")
    args = parser.parse_args(argv)
    bench = Bench(args.corner, runs="powerup")
    print(f"power-up bench at {bench.corner} in {bench.workdir}", flush=True)

    try:
        # find both outputs' bands from four band-table points
        locks = find_bands(bench)
        for output, (band, vtune) in locks.items():
            print(f"{output}: band {band}, vtune {vtune:.3f} V", flush=True)

        # power up at each band, two at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {output: pool.submit(power_up, bench, output, band, vtune)
                    for output, (band, vtune) in locks.items()}
            results = {output: run.result() for output, run in runs.items()}
    except (ngspice.SpiceError, BenchError, BandTableError, waveforms.MeasureError) as error:
        print(f"power-up bench failed: {error}", flush=True)
        return 1

    # judge every tail and sink in each run
    for output, (run, times, traces) in results.items():
        lines, settled, worst = tails_check(times, traces, bench.vcc)
        print(f"{output} (band {locks[output][0]}):", flush=True)
        for line in lines:
            print(f"  {line}")
        woken, turned_on, fold, tail = run.turn_on["power_up"]
        print(f"band_{output} = {locks[output][0]}")
        print(f"vtune_{output}_v = {locks[output][1]:.4f}")
        print(f"tails_total = {len(lines)}")
        print(f"tails_settled = {settled}")
        print(f"worst_share_{output} = {worst:.5f}")
        print(f"turn_on_efold_{output}_ns = {fold * 1e9:.3f}")
        print(f"cpu_seconds_power_up_{output} = {sum(run.cpu.values()):.1f}")
    print(f"cpu_seconds_band_ends = {bench.cpu.get('band_ends', 0.0):.1f}")
    cpu = bench.cpu.get("band_ends", 0.0) + sum(sum(run.cpu.values()) for run, _, _ in results.values())
    print(f"cpu_seconds_total = {cpu:.1f}")
    print(f"wall_seconds = {bench.wall_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
