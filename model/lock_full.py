"""Full closed loop on transistors"""

import argparse
import json
import sys

import numpy as np

from model import band_table, measure, spice
from model.loop_bench import DIVIDE, SETTLE_STEP, WINDOW_CYCLES, Bench, BenchError


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop on transistors from a phase error")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--ref-delay", type=float, default=150e-12,
                        help="reference path delay used to place the first edge (s)")
    args = parser.parse_args(argv)
    bench = Bench(args.corner)
    bench.workdir = bench.workdir.parent / f"{args.corner}_full"

    try:
        fit = bench.fit_oscillator(band_table.measure(bench))
        run = bench.ten_cycle(fit, args.ref_delay, offset=SETTLE_STEP, cycles=args.cycles,
                              name="lock_full")
    except (spice.SpiceError, measure.MeasureError, BenchError, band_table.BandTableError) as error:
        print(f"lock-full failed: {error}")
        return 1

    errors = run["errors"]
    record = {"corner": args.corner, "cycles": args.cycles, "cpu_seconds": bench.cpu["lock_full"],
              "errors_ps": [float(error) * 1e12 for error in errors],
              "counts": [int(count) for count in run["counts"]]}
    (bench.workdir / "lock_full.json").write_text(json.dumps(record, indent=1))
    last = errors[-WINDOW_CYCLES:] if len(errors) > WINDOW_CYCLES else errors
    print(f"full_counts_worst = {measure.worst_count(run['counts'], DIVIDE)}")
    print(f"full_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"full_last_wander_ps = {measure.peak_to_peak(last) * 1e12:.3f}")
    print(f"full_last_mean_error_ps = {float(np.mean(last)) * 1e12:.3f}")
    print(f"full_cycles = {args.cycles}")
    print(f"full_cpu_seconds = {bench.cpu['lock_full']:.1f}")
    print(f"full_cpu_seconds_per_cycle = {bench.cpu['lock_full'] / args.cycles:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
