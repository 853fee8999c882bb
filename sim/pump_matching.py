"""Pump current matching, dual-compensated against plain"""

import argparse
import sys
from pathlib import Path

import numpy as np

from sim import ngspice, waveforms

DECK = ngspice.ROOT / "benches" / "cp_matching_tb.sp"
RUNS = ngspice.ROOT / "runs" / "pump_matching"
PLOT = ngspice.ROOT / "doc" / "plots" / "pump_matching.png"
CORNERS = ("ss_hot", "tt", "ff_cold")
PUMPS = {"dual": "cp_dual", "plain": "plain pump"}
TRACES = ("iup_dual", "idn_dual", "iup_plain", "idn_plain")
WINDOW = (0.3, 0.9)
COLOURS = {"ss_hot": "tab:red", "tt": "tab:green", "ff_cold": "tab:blue"}

# The sweep steps by 10 mV from 0.1 V, so its points at the window's edges carry rounding.
EDGE = 1e-6


class MatchingError(ValueError):
    pass


def mismatch_pct(iup, idn):
    """|Iup - Idn| as a share of their mean at each point, in %."""
    iup = np.asarray(iup, dtype=float)
    idn = np.asarray(idn, dtype=float)
    if iup.ndim != 1 or iup.shape != idn.shape or len(iup) == 0:
        raise MatchingError("up and down currents differ in shape or are empty")
    if not (np.all(np.isfinite(iup)) and np.all(np.isfinite(idn))):
        raise MatchingError("a pump current is not finite")
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise MatchingError("a pump current is not positive, so a source or its sign is wrong")
    return 200 * np.abs(iup - idn) / (iup + idn)


def worst_in_window(volts, mismatch, low=WINDOW[0], high=WINDOW[1]):
    """Largest mismatch from low to high, and the output voltage where it falls."""
    volts = np.asarray(volts, dtype=float)
    mismatch = np.asarray(mismatch, dtype=float)
    if volts.ndim != 1 or volts.shape != mismatch.shape or len(volts) < 2:
        raise MatchingError("voltages and mismatch differ in shape or are too short")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(mismatch))):
        raise MatchingError("the sweep holds a non-finite value")
    if np.any(np.diff(volts) <= 0):
        raise MatchingError("the sweep's voltages do not rise")
    if volts[0] > low + EDGE or volts[-1] < high - EDGE:
        raise MatchingError(f"the sweep ({volts[0]:g} to {volts[-1]:g} V) does not cover {low:g} to {high:g} V")
    inside = np.flatnonzero((volts >= low - EDGE) & (volts <= high + EDGE))
    index = inside[np.argmax(mismatch[inside])]
    return float(mismatch[index]), float(volts[index])


def sweep(corner, workdir):
    """Both pumps' currents over the output voltage at one corner."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    data = workdir / "pump_matching.txt"
    data.unlink(missing_ok=True)

    # run the deck on the corner's header
    text = ngspice.compose(DECK.read_text(), ngspice.header_text(corner), ngspice.cells_text(["cp_dual"]))
    _, cpu = ngspice.run(text, workdir, DECK.stem)

    # read both sweeps back
    volts, traces = waveforms.read_wrdata(data, TRACES)
    mismatch = {pump: mismatch_pct(traces[f"iup_{pump}"], traces[f"idn_{pump}"]) for pump in PUMPS}
    return volts, traces, mismatch, cpu


def draw(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(5.6, 3.8))
    axis.axvspan(*WINDOW, color="0.9", label="tuning window")
    axis.axhline(2.0, color="k", lw=0.8, ls=":", label="2% limit")

    # draw each pump at each corner, zero clipped for the log scale
    for corner, (volts, _, mismatch, _) in results.items():
        for pump, style in (("dual", "-"), ("plain", "--")):
            axis.semilogy(volts, np.maximum(mismatch[pump], 1e-3), style, color=COLOURS.get(corner),
                          lw=1.2, label=f"{PUMPS[pump]}, {corner}")

    axis.set_xlim(0.1, 1.1)
    axis.set_ylim(0.001, 300)
    axis.set_xlabel("pump output (V)")
    axis.set_ylabel("|Iup - Idn| / Icp (%)")
    axis.set_title("Pump current matching, schematic DC sweep (sim.pump_matching)", fontsize=9)
    axis.legend(fontsize=7, ncol=2, loc="lower center")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep cp_dual and the plain pump over the output voltage")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--dir", default=str(RUNS))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)

    # sweep each corner and print its worst points
    results, total = {}, 0.0
    for corner in args.corners:
        print(f"sweeping both pumps at {corner}", flush=True)
        try:
            results[corner] = volts, traces, mismatch, cpu = sweep(corner, Path(args.dir) / corner)
            total += cpu
            middle = int(np.argmin(np.abs(volts - 0.6)))
            for pump, name in PUMPS.items():
                worst, where = worst_in_window(volts, mismatch[pump])
                iup = traces[f"iup_{pump}"][middle] * 1e6
                idn = traces[f"idn_{pump}"][middle] * 1e6
                print(f"  {name}: worst {worst:.2f}% at {where:.2f} V over 0.3 to 0.9 V, "
                      f"at 0.6 V Iup {iup:.1f} uA and Idn {idn:.1f} uA")
            print(f"  cpu_seconds = {cpu:.1f}")
        except (ngspice.SpiceError, waveforms.MeasureError, MatchingError) as error:
            print(f"FAILED at {corner}: {error}", file=sys.stderr)
            return 1

    print(f"total cpu_seconds = {total:.1f}")
    draw(results, Path(args.plot))
    return 0


if __name__ == "__main__":
    sys.exit(main())
