"""Full closed loop on transistors"""

import argparse
import json
import sys

import numpy as np

from model.loop import Loop, ModelError
from model.tuning import BandTableError
from sim import band_table, blocks, ngspice, waveforms
from sim.harness import (DIVIDE, FIT_SETTLE, FREF, SETTLE_CYCLES, SETTLE_STEP, TARGET, TEN_CYCLE_TRACES,
                         WINDOW_CYCLES, Bench, BenchError)

FAILURES = (ngspice.SpiceError, waveforms.MeasureError, BenchError, BandTableError,
            blocks.BlockError, ModelError)


def full_run(bench, fit, cycles, ref_delay):
    """Every block on transistors from the fit's start, with the reference placed a step early."""
    run = bench.ten_cycle(fit, ref_delay, offset=SETTLE_STEP, cycles=cycles, name="lock_full")
    errors = run["errors"]
    record = {"corner": bench.corner, "cycles": cycles, "cpu_seconds": bench.cpu["lock_full"],
              "frequency_hz": run["frequency"],
              "errors_ps": [float(error) * 1e12 for error in errors],
              "counts": [int(count) for count in run["counts"]]}
    (bench.workdir / "lock_full.json").write_text(json.dumps(record, indent=1))
    last = errors[-WINDOW_CYCLES:] if len(errors) > WINDOW_CYCLES else errors
    print(f"full_counts_worst = {waveforms.worst_count(run['counts'], DIVIDE)}")
    print(f"full_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"full_last_wander_ps = {waveforms.peak_to_peak(last) * 1e12:.3f}")
    print(f"full_last_mean_error_ps = {float(np.mean(last)) * 1e12:.3f}")
    print(f"full_cycles = {cycles}")
    print(f"full_cpu_seconds = {bench.cpu['lock_full']:.1f}")
    print(f"full_cpu_seconds_per_cycle = {bench.cpu['lock_full'] / cycles:.2f}")
    return record


def start_frequency(bench, record):
    """Tank frequency before the first reference edge reaches the detector."""
    if "frequency_hz" in record:
        return record["frequency_hz"]
    times, traces = waveforms.read_wrdata(bench.workdir / "lock_full.txt", TEN_CYCLE_TRACES)
    ref = waveforms.crossings(times, traces["ref"], 0.5 * bench.vdd, "rise")
    tank = waveforms.crossings(times, traces["outp"] - traces["outn"], 0.0, "rise")
    return waveforms.mean_frequency(tank, start=FIT_SETTLE, stop=ref[0])


def compare(bench, fit, record):
    """Settling run and model from the full run's first error and frequency, cycle by cycle."""
    full = np.array(record["errors_ps"]) * 1e-12
    frequency = start_frequency(bench, record)
    offset = frequency - TARGET
    print(f"full run starts {full[0] * 1e12:.1f} ps and {offset / 1e6:.2f} MHz from lock", flush=True)

    # measure pump, detector, filter and tuning port as the loop bench does
    filter_values = blocks.filter_values(bench)
    pump = blocks.pump_current(bench, fit["v_lock"])
    offsets, charges = blocks.pump_charge(bench, fit["v_lock"])
    port = blocks.vtune_capacitance(bench, "port", fit["band"], fit["v_lock"])
    loop = Loop(i_up=pump["i_up"], i_down=pump["i_down"], kvco=fit["kvco"], n=DIVIDE, fref=FREF,
                divider_delay=fit["delay"], charge_offsets=offsets, charge_values=charges,
                c_vtune=port["c_vtune"], **filter_values)

    # settle the fitted oscillator from the same error and frequency, long enough to read its offset
    ref_delay = bench.reference_delay(fit, port["c_vtune"])
    settle = bench.settle(fit, port["c_vtune"], ref_delay, step=full[0], frequency_offset=offset,
                          cycles=max(SETTLE_CYCLES, len(full) + WINDOW_CYCLES), folder="settle_full")
    settled = settle["errors"][:len(full)]
    static = settle["static_ps"] * 1e-12
    model, _, _ = loop.step_response(full[0] - static, len(full), offset)
    model = model + static

    peak = np.max(np.abs(full))
    figures = {
        "compare_settle_first_ps": settled[0] * 1e12,
        "compare_static_ps": settle["static_ps"],
        "compare_full_peak_ps": full[np.argmax(np.abs(full))] * 1e12,
        "compare_settle_peak_ps": settled[np.argmax(np.abs(settled))] * 1e12,
        "compare_model_peak_ps": model[np.argmax(np.abs(model))] * 1e12,
        "compare_settle_worst_pct": np.max(np.abs(full - settled)) / peak * 100,
        "compare_model_worst_pct": np.max(np.abs(full - model)) / peak * 100,
        "compare_settle_rms_ps": float(np.sqrt(np.mean((full - settled) ** 2))) * 1e12,
        "compare_model_rms_ps": float(np.sqrt(np.mean((full - model) ** 2))) * 1e12,
    }

    # print every tenth cycle and keep every cycle
    print("cycle   full (ps)   settling (ps)   model (ps)")
    for cycle in range(0, len(full), 10):
        print(f"{cycle:5d} {full[cycle] * 1e12:11.2f} {settled[cycle] * 1e12:15.2f} "
              f"{model[cycle] * 1e12:12.2f}")
    comparison = {"corner": bench.corner, "figures": figures,
                  "full_ps": list(full * 1e12), "settle_ps": list(settled * 1e12),
                  "model_ps": list(model * 1e12)}
    (bench.workdir / "lock_full_compare.json").write_text(json.dumps(comparison, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, cpu in bench.cpu.items():
        print(f"cpu_seconds_{name} = {cpu:.1f}")
    return comparison


def plot(comparison, path):
    """Full run, settling run and model, cycle by cycle."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(5.6, 3.4))
    cycles = np.arange(len(comparison["full_ps"]))
    axis.plot(cycles, comparison["full_ps"], label="every block on transistors")
    axis.plot(cycles, comparison["settle_ps"], "--", label="settling run, fitted oscillator")
    axis.plot(cycles, comparison["model_ps"], ":", label="sampled model")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("fb - ref at the detector (ps)")
    axis.set_title(f"lock from a phase and frequency error ({comparison['corner']})", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop on transistors from a phase error")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--ref-delay", type=float, default=150e-12,
                        help="reference path delay used to place the first edge (s)")
    parser.add_argument("--compare-only", action="store_true",
                        help="compare the last full run with the settling run and the model")
    parser.add_argument("--plot", help="draw the comparison into this PNG")
    args = parser.parse_args(argv)
    bench = Bench(args.corner)
    bench.workdir = bench.workdir.parent / f"{args.corner}_full"

    try:
        fit = bench.fit_oscillator(band_table.measure(bench))
        if args.compare_only:
            record = json.loads((bench.workdir / "lock_full.json").read_text())
        else:
            record = full_run(bench, fit, args.cycles, args.ref_delay)
        comparison = compare(bench, fit, record)
    except FAILURES as error:
        print(f"lock-full failed: {error}")
        return 1
    if args.plot:
        plot(comparison, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
