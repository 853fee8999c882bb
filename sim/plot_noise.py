"""Phase noise plot"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from sim import ngspice

PLOTS = ngspice.ROOT / "doc" / "plots"
LABELS = {
    "oscillator_carrier": "oscillator, carrier band",
    "oscillator_coil": "oscillator, coil loss",
    "oscillator_low_frequency": "oscillator, low-frequency",
    "oscillator_varactor_bias": "oscillator, varactor bias (bound)",
    "cml_dividers": "CML dividers",
    "reference_path": "reference path and detector",
    "feedback_path": "feedback 1.2 V stages and detector",
    "pump": "pump",
    "filter": "filter resistors",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the output phase noise by source")
    parser.add_argument("--run", default=str(ngspice.ROOT / "runs" / "jitter" / "tt"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # read the run's saved spectra
    run = Path(args.run)
    summary = json.loads((run / "summary.json").read_text())
    frequencies = np.array(summary["frequencies_hz"])
    spectra = {name: np.array(values) for name, values in summary["phase_noise_dbc"].items()}
    missing = [name for name in LABELS if name not in spectra]
    if missing or len(frequencies) < 2:
        print(f"summary lacks {missing or 'frequencies'}", file=sys.stderr)
        return 1
    total = 10 * np.log10(sum(10 ** (spectrum / 10) for spectrum in spectra.values()))

    # draw each source, the total and the free-running oscillator
    figure, axis = pyplot.subplots(figsize=(7.5, 4.6))
    for name, label in LABELS.items():
        axis.semilogx(frequencies, spectra[name], linewidth=1, label=label)
    axis.semilogx(frequencies, total, "k", linewidth=2, label="total at the output")
    axis.semilogx(frequencies, summary["free_running_oscillator_dbc"], "k:", linewidth=1,
                  label="oscillator alone, open loop")
    figures = summary["figures"]
    band, v_tune, target = summary["lock"]
    axis.set_title(f"Output phase noise by source, an estimate: sim.noise_runs hand run at {summary['corner']},\n"
                   f"div_front and vco extracted, band {band} at {v_tune:.3f} V; random jitter 10 kHz to 100 MHz "
                   f"{figures['random_jitter_ps']:.2f} ps rms", fontsize=9)
    axis.set_xlabel("offset from the 10 GHz carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(max(-200, float(np.min(total)) - 40), float(np.max(total)) + 15)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOTS / "phase_noise.png", dpi=80)
    print(f"wrote {PLOTS / 'phase_noise.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
