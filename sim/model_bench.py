"""Model bench"""

import argparse
import sys

from model.lock import (DIVIDE, OUTPUTS, SPREAD_POINTS, WINDOW_POINTS, bias_wait, cold_lock, kvco_spread, make_loop,
                        relock, worst_bandwidth)
from model.loop import ModelError
from model.tuning import Curves, load
from sim import band_table, blocks, ngspice, noise_runs
from sim.harness import Bench, BenchError

SWING_OUTPUT = "10g3125"


class ModelBench(Bench):
    """The loop bench's deck runner, with its own run folder."""

    def __init__(self, corner=None):
        super().__init__(corner, runs="model")


def wake_figures(bench):
    """Settling of the bias after en_bias and of the pump after en_cp and after standby (s)."""
    bias = blocks.bias_enable(bench)
    pump = blocks.pump_wake(bench)
    return {"bias_settle": bias["bias_settle_ns"] * 1e-9, "taps_settle": bias["taps_settle_ns"] * 1e-9,
            "pump_cold_wake": pump["cold_settle_ns"] * 1e-9,
            "pump_standby_wake": pump["standby_settle_ns"] * 1e-9}


def main(argv=None):
    parser = argparse.ArgumentParser(description="tauwake model bench")
    parser.add_argument("--corner", default=None, help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--band-table", default=None,
                        help="hand runs only: load a band table written by sim.band_table")
    args = parser.parse_args(argv)
    bench = ModelBench(args.corner)
    print(f"model bench at {bench.corner} in {bench.workdir}", flush=True)
    figures = {}
    failures = []

    def attempt(what, step):
        try:
            return step()
        except (ngspice.SpiceError, blocks.BlockError, BenchError, ModelError, ValueError,
                RuntimeError) as error:
            print(f"{what} failed: {error}", flush=True)
            failures.append(what)
            return None

    # measure the band table and pick each output's band
    if args.band_table:
        print(f"band table loaded from {args.band_table}, not measured in this run", flush=True)
        table = attempt("band table", lambda: Curves(load(args.band_table)))
    else:
        table = attempt("band table", lambda: Curves(band_table.measure(bench)))
    locks = {}
    if table:
        figures["band_overlap_pct"] = attempt("band overlap", table.overlap_pct)
        for output, fref in OUTPUTS.items():
            lock = attempt(f"lock point {output}", lambda fref=fref: table.lock_point(DIVIDE * fref))
            if lock:
                locks[output] = lock
                band, vtune = lock
                figures[f"vtune_{output}_v"] = vtune
                figures[f"band_{output}"] = band
                figures[f"band_{output}_lower"] = band - 1 if band > 0 else -1
                figures[f"band_{output}_upper"] = band + 1 if band < 15 else -1
    complete = table is not None and len(locks) == len(OUTPUTS)

    # spread of the oscillator's gain over the window in the output bands
    if complete:
        bands = [band for band, _ in locks.values()]
        for band in sorted(set(bands)):
            gains = attempt(f"Kvco of band {band}",
                            lambda band=band: [table.kvco(band, vtune) for vtune in SPREAD_POINTS])
            if gains:
                print(f"  band {band} Kvco at {', '.join(f'{v:.2f}' for v in SPREAD_POINTS)} V: "
                      f"{', '.join(f'{gain / 1e6:.0f}' for gain in gains)} MHz/V", flush=True)
        figures["kvco_spread"] = attempt("Kvco spread", lambda: kvco_spread(table, bands))

    # measure the blocks at the corner
    filter_values = attempt("filter values", lambda: blocks.filter_values(bench))
    pump = None
    if "10g" in locks:
        pump = attempt("pump current", lambda: blocks.pump_current(bench, locks["10g"][1]))
    charges, ports = {}, {}
    for output in OUTPUTS:
        if output in locks:
            band, vtune = locks[output]
            charge = attempt(f"pump charge {output}",
                             lambda vtune=vtune, output=output:
                             blocks.pump_charge(bench, vtune, f"pump_charge_{output}"))
            if charge is not None:
                charges[output] = charge
            port = attempt(f"tuning port {output}",
                           lambda band=band, vtune=vtune, output=output:
                           blocks.vtune_capacitance(bench, f"port_{output}", band, vtune))
            if port:
                ports[output] = port
                print(f"  {output}: tuning port {port['c_vtune'] * 1e12:.3f} pF, output swing "
                      f"{port['swing_mv']:.1f} mV, tank {port['frequency'] / 1e9:.4f} GHz", flush=True)
    if SWING_OUTPUT in ports:
        figures["output_swing_mv"] = ports[SWING_OUTPUT]["swing_mv"]
    complete = (complete and None not in (filter_values, pump) and len(charges) == len(OUTPUTS)
                and len(ports) == len(OUTPUTS))

    # measure the bias and pump wakes
    wakes = attempt("wakes", lambda: wake_figures(bench))
    if wakes:
        print(f"  bias settles {wakes['bias_settle'] * 1e6:.3f} us and the oscillator's taps "
              f"{wakes['taps_settle'] * 1e6:.3f} us after en_bias, against a wait of "
              f"{bias_wait(max(OUTPUTS.values())) * 1e6:.3f} us; the pump settles "
              f"{wakes['pump_cold_wake'] * 1e6:.3f} us after en_cp and "
              f"{wakes['pump_standby_wake'] * 1e9:.1f} ns after its release from standby", flush=True)
        figures["bias_settle_us"] = wakes["bias_settle"] * 1e6
        figures["taps_settle_us"] = wakes["taps_settle"] * 1e6
        figures["bias_wait_us"] = bias_wait(max(OUTPUTS.values())) * 1e6
        figures["pump_cold_wake_us"] = wakes["pump_cold_wake"] * 1e6
        figures["pump_standby_wake_ns"] = wakes["pump_standby_wake"] * 1e9
    complete = complete and wakes is not None

    # run the model
    if complete:
        c_vtunes = {output: port["c_vtune"] for output, port in ports.items()}
        for output, fref in OUTPUTS.items():
            sample = make_loop(pump, charges[output], filter_values, 270e6, fref, c_vtunes[output])
            print(f"  {output}: pump gain {sample.pump_gain * 1e6:.1f} uA near zero against Icp "
                  f"{sample.icp * 1e6:.1f} uA, zero charge at {sample.static_offset * 1e12:.2f} ps",
                  flush=True)
            figures[f"pump_gain_{output}_ua"] = sample.pump_gain * 1e6
            figures[f"pump_static_offset_{output}_ps"] = sample.static_offset * 1e12

        def loop_dynamics():
            bandwidths, margins = [], []
            for output, fref in OUTPUTS.items():
                band, lock = locks[output]
                for vtune in WINDOW_POINTS + (lock,):
                    loop = make_loop(pump, charges[output], filter_values, table.kvco(band, vtune), fref,
                                     c_vtunes[output])
                    bandwidth, margin = loop.bandwidth_and_margin()
                    print(f"  {output} band {band} at {vtune:.3f} V: Kvco {loop.kvco / 1e6:.1f} MHz/V, "
                          f"bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)
                    bandwidths.append(bandwidth)
                    margins.append(margin)
            figures["bandwidth_mhz"] = worst_bandwidth(bandwidths) / 1e6
            figures["bandwidth_min_mhz"] = min(bandwidths) / 1e6
            figures["bandwidth_max_mhz"] = max(bandwidths) / 1e6
            figures["phase_margin_deg"] = min(margins)

        attempt("bandwidth and phase margin", loop_dynamics)

        swing, steps = [], []
        worst = attempt("relock", lambda: relock(table, locks, pump, charges, filter_values, c_vtunes,
                                                 bench.vdd, wakes["pump_standby_wake"], swing, steps))
        if worst:
            total, output, preset, lock, error, sign = worst
            step = {0: "no band step", 1: "a band step up", -1: "a band step down"}[sign]
            print(f"  relock worst: {output}, preset {preset:.3f} V to lock {lock:.3f} V, first edge "
                  f"{error * 1e12:+.0f} ps, {step}", flush=True)
            for output, preset, lock, error, sign in steps:
                print(f"  relock with a band step {'up' if sign > 0 else 'down'}: {output}, preset {preset:.3f} V "
                      f"to lock {lock:.3f} V, first edge {error * 1e12:+.0f} ps", flush=True)
            figures["relock_us"] = total * 1e6
            figures["relock_vtune_swing_v"] = max(swing)
            figures["relock_band_steps"] = len(steps)
        worst = attempt("cold lock", lambda: cold_lock(table, locks, pump, charges, filter_values,
                                                       c_vtunes, bench.vdd, wakes))
        if worst:
            figures["cold_lock_us"] = worst[0] * 1e6

        # estimate jitter at each output's lock point
        def jitter():
            random, deterministic = [], []
            for output, fref in OUTPUTS.items():
                band, vtune = locks[output]
                loop = make_loop(pump, charges[output], filter_values, table.kvco(band, vtune), fref,
                                 c_vtunes[output])
                lock = (band, vtune, DIVIDE * fref)
                random.append(noise_runs.random_jitter(bench, loop, lock))
                deterministic.append(noise_runs.deterministic_jitter(bench, loop, lock))
            for name, results in (("random_jitter_ps", random), ("deterministic_jitter_ps", deterministic)):
                worst = max(results, key=lambda result: result[name])
                for part, value in worst.items():
                    figures[part if part == name else f"{name[:-3]}_{part}"] = value

        attempt("jitter", jitter)
    else:
        print("model not run: a block measurement is missing", flush=True)
        failures.append("model")

    for name, cpu in bench.cpu.items():
        figures[f"cpu_seconds_{name}"] = cpu
    figures["cpu_seconds_total"] = sum(bench.cpu.values())
    figures["wall_seconds"] = bench.wall_seconds()
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if failures:
        print(f"model bench failed: {', '.join(failures)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
