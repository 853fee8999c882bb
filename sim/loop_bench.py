"""Loop bench"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model.loop import Loop, ModelError
from model.tuning import BandTableError
from sim import band_table, blocks, ngspice, waveforms
from sim.harness import DIVIDE, FREF, TARGET, Bench, BenchError


def main(argv=None):
    parser = argparse.ArgumentParser(description="tauwake loop bench")
    parser.add_argument("--corner", default=None, help="corner for a hand run (signoff sets its own)")
    args = parser.parse_args(argv)
    bench = Bench(args.corner)
    print(f"loop bench at {bench.corner} in {bench.workdir}", flush=True)

    try:
        # fit oscillator and divider
        table = band_table.measure_lock(bench, TARGET)
        fit = bench.fit_oscillator(table)
        band = fit["band"]
        print(f"band {band}: lock at {fit['v_lock']:.4f} V, Kvco {fit['kvco'] / 1e6:.1f} MHz/V, "
              f"divider delay {fit['delay'] * 1e12:.1f} ps", flush=True)

        # measure pump, detector, filter and tuning port
        filter_values = blocks.filter_values(bench)
        pump = blocks.pump_current(bench, fit["v_lock"])
        offsets, charges = blocks.pump_charge(bench, fit["v_lock"])
        port = blocks.vtune_capacitance(bench, "port", band, fit["v_lock"])
        loop = Loop(i_up=pump["i_up"], i_down=pump["i_down"], kvco=fit["kvco"], n=DIVIDE,
                    fref=FREF, divider_delay=fit["delay"], charge_offsets=offsets,
                    charge_values=charges, c_vtune=port["c_vtune"], **filter_values)
        bandwidth, margin = loop.bandwidth_and_margin()
        print(f"model: Iup {pump['i_up'] * 1e6:.1f} uA, Idn {pump['i_down'] * 1e6:.1f} uA, "
              f"gain near zero {loop.pump_gain * 1e6:.1f} uA, port {port['c_vtune'] * 1e12:.3f} pF, "
              f"bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)

        # settling run and ten cycles on transistors, side by side
        ref_delay = bench.reference_delay(fit, port["c_vtune"])
        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(bench.settle, fit, port["c_vtune"], ref_delay)
            ten_cycles = pool.submit(bench.ten_cycle, fit, ref_delay)
            settle, ten = settling.result(), ten_cycles.result()

        # settling run against the model
        measured = settle["errors"] - settle["static_ps"] * 1e-12
        predicted, _, _ = loop.step_response(measured[0], len(measured))
        model_error = np.max(np.abs(measured - predicted)) / abs(measured[0]) * 100

        # ten cycles against the model
        first_error = ten["errors"][0] - settle["static_ps"] * 1e-12
        _, times, v_tune = loop.step_response(first_error, 10, ten["frequency"] - TARGET)
        predicted_correction = float(np.mean(v_tune[-16:]))
        correction_ratio = ten["correction"] / predicted_correction
    except (ngspice.SpiceError, waveforms.MeasureError, BenchError, BandTableError,
            blocks.BlockError, ModelError) as error:
        print(f"loop bench failed: {error}", flush=True)
        return 1
    finally:
        bench.close()

    print(f"ten-cycle counts {ten['counts']}, first offset {ten['errors'][0] * 1e12:.1f} ps, "
          f"correction {ten['correction'] * 1e3:.3f} mV against {predicted_correction * 1e3:.3f} mV",
          flush=True)
    figures = {
        "divide_ratio": waveforms.worst_count(ten["counts"], DIVIDE),
        "correction_ratio": correction_ratio,
        "settle_wander_ps": settle["wander_ps"],
        "settle_frequency_ppm": settle["frequency_ppm"],
        "power_mw": ten["power"] * 1e3,
        "model_error_pct": model_error,
        "loop_band": band,
        "loop_v_lock_v": fit["v_lock"],
        "loop_kvco_mhz_per_v": fit["kvco"] / 1e6,
        "loop_divider_delay_ps": fit["delay"] * 1e12,
        "loop_icp_ua": loop.icp * 1e6,
        "loop_model_bandwidth_mhz": bandwidth / 1e6,
        "loop_model_phase_margin_deg": margin,
        "loop_static_phase_ps": settle["static_ps"],
        "loop_vtune_ripple_ref_mv": ten["ripple_ref"] * 1e3,
        "loop_vtune_ripple_second_mv": ten["ripple_second"] * 1e3,
    }
    for name, cpu in bench.cpu.items():
        figures[f"cpu_seconds_{name}"] = cpu
    figures["cpu_seconds_total"] = sum(bench.cpu.values())
    figures["wall_seconds"] = bench.wall_seconds()
    summary = {
        "corner": bench.corner, "figures": figures,
        "settle_errors_ps": list(settle["errors"] * 1e12),
        "settle_model_ps": list((predicted + settle["static_ps"] * 1e-12) * 1e12),
        "ten_cycle_counts": ten["counts"], "ten_cycle_errors_ps": list(ten["errors"] * 1e12),
        "fit_points_v": fit["points"], "fit_frequencies_hz": fit["frequencies"],
    }
    (bench.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
