"""Datasheet plots"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from sim import ngspice, waveforms
from sim.harness import TEN_CYCLE_TRACES

PLOTS = ngspice.ROOT / "doc" / "plots"


def lock_plot(run, pyplot):
    """Settling run against the model, and the ten transistor cycles."""
    summary = json.loads((run / "summary.json").read_text())
    figure, (settle_axis, ten_axis) = pyplot.subplots(1, 2, figsize=(9, 3.4))

    measured = np.array(summary["settle_errors_ps"])
    model = np.array(summary["settle_model_ps"])
    cycles = np.arange(len(measured))
    settle_axis.plot(cycles, measured, label="transistors, fitted oscillator")
    settle_axis.plot(cycles, model, "--", label="sampled model")
    settle_axis.set_xlabel("reference cycle")
    settle_axis.set_ylabel("fb - ref at the detector (ps)")
    settle_axis.set_title(f"settling from a phase step ({summary['corner']})")
    settle_axis.legend(fontsize=8)

    times, traces = waveforms.read_wrdata(run / "ten_cycle.txt", TEN_CYCLE_TRACES)
    ten_axis.plot(times * 1e9, traces["vtune"] * 1e3)
    ten_axis.set_xlabel("time (ns)")
    ten_axis.set_ylabel("vtune (mV)")
    ten_axis.set_title("ten cycles, every block on transistors")
    figure.tight_layout()
    figure.savefig(PLOTS / "lock_transient.png", dpi=90)
    print(f"wrote {PLOTS / 'lock_transient.png'}")


def tuning_plot(table_path, pyplot):
    """Every band's tuning curve from the generated band table."""
    table = json.loads(Path(table_path).read_text())
    figure, axis = pyplot.subplots(figsize=(4.8, 3.6))
    volts = np.array(table["vtune_v"])
    for curve in table["frequency_hz"]:
        axis.plot(volts, np.array(curve) / 1e9, "-", color="tab:blue", lw=1)
    for target in (10.0, 10.3125):
        axis.axhline(target, color="grey", lw=0.8)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"16 bands at {table['corner']}, with the loop's loads", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_curves.png", dpi=90)
    print(f"wrote {PLOTS / 'tuning_curves.png'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a loop bench run")
    parser.add_argument("--run", default=str(ngspice.ROOT / "runs" / "loop" / "tt"))
    parser.add_argument("--table", default=str(ngspice.ROOT / "model" / "band_table_tt.json"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    PLOTS.mkdir(parents=True, exist_ok=True)
    run = Path(args.run)
    lock_plot(run, pyplot)
    tuning_plot(args.table, pyplot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
