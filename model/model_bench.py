"""Model bench"""

import argparse
import importlib
import sys

import numpy as np

from model import blocks, spice
from model.loop import Loop, ModelError
from model.loop_bench import Bench, BenchError


DIVIDE = 32
OUTPUTS = {"10g": 312.5e6, "10g3125": 322.265625e6}
SWING_OUTPUT = "10g3125"
WINDOW = (0.3, 0.9)
WINDOW_POINTS = (0.3, 0.6, 0.9)
SPREAD_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)

# standby and wake, at vdd = 1.2 V; the ladder scales every level with vdd
ZONE_THRESHOLDS = (0.5, 0.7)
PRESET_LEVELS = (0.4, 0.6, 0.8)
SEARCH_PRESET = 0.6
# The logic must hold the preset at least this long; it covers the preset buffer's 207 ns
# settling from the far level.
PRESET_CYCLES = 80
RELEASE_CYCLES = 2

# the sequencer's waits in reference cycles, four to each of the logic's clock cycles
BIAS_WAIT_CYCLES = 4 * 96
VCO_CYCLES = 4 * 16

# The dividers are released on a reference edge, so the first feedback edge misses its reference
# edge by about the difference of the feedback and reference path delays. The reference path
# alone takes 0.24 to 0.5 ns over the corners, so 0.5 ns early and late bounds it.
FIRST_ERRORS = (-500e-12, -150e-12, 150e-12, 500e-12)

# band search and lock criteria
SEARCH_BITS = 4
COUNT_CYCLES = 256
LOCK_PPM = 100.0
LOCK_ERROR = 10e-12
MODEL_CYCLES = 3000
HOLD_CYCLES = 200


class ModelBench(Bench):
    """The loop bench's deck runner, with its own run folder."""

    def __init__(self, corner=None):
        super().__init__(corner, runs="model")


# modules written beside this bench

def band_table_module():
    try:
        return importlib.import_module("model.band_table")
    except ModuleNotFoundError as error:
        raise BenchError("the band table module (model.band_table) is missing") from error


def jitter_module():
    try:
        return importlib.import_module("model.jitter")
    except ModuleNotFoundError as error:
        raise BenchError("the jitter estimates (model.jitter) are missing") from error


class BandTable:
    """Band table through the interface of model.band_table."""

    def __init__(self, module, table):
        self.module = module
        self.table = table

    @classmethod
    def measure(cls, bench, module=None):
        module = module or band_table_module()
        return cls(module, module.measure(bench))

    @classmethod
    def load(cls, path, module=None):
        module = module or band_table_module()
        return cls(module, module.load(path))

    def overlap_pct(self):
        return float(self.module.overlap_pct(self.table))

    def lock_point(self, target):
        band, vtune = self.module.lock_point(self.table, target)
        return int(band), float(vtune)

    def kvco(self, band, vtune):
        gain = float(self.module.kvco(self.table, band, vtune))
        if not gain > 0:
            raise BenchError(f"Kvco {gain:.3g} Hz/V in band {band} at {vtune:.3f} V is not positive")
        return gain

    def frequency_step(self, band, start, stop, steps=32):
        """Frequency change from start to stop (V) in band, integrated from Kvco (Hz)."""
        grid = np.linspace(start, stop, steps + 1)
        gains = np.array([self.kvco(band, vtune) for vtune in grid])
        return float(np.trapezoid(gains, grid))


# loop figures

def kvco_spread(table, bands, points=SPREAD_POINTS):
    """Highest over lowest Kvco at points, pooled over bands."""
    gains = [table.kvco(band, vtune) for band in sorted(set(bands)) for vtune in points]
    return max(gains) / min(gains)


def worst_bandwidth(bandwidths, low=3e6, high=6e6):
    """The bandwidth nearest the edge of low to high, or past it."""
    if not bandwidths:
        raise BenchError("no bandwidths")
    return min(bandwidths, key=lambda bandwidth: min(bandwidth - low, high - bandwidth))


def lock_time(loop, error0, frequency_offset, cycles=None, hold=HOLD_CYCLES, swing=None):
    """Time (s) from the first compare until the loop is within LOCK_PPM and LOCK_ERROR for good.

    The frequency is averaged over each reference cycle, as a counter of feedback edges
    would see it. The run must hold lock over its last `hold` cycles. A list given as swing
    gets the largest excursion of v_tune from its start (V).
    """
    cycles = cycles or MODEL_CYCLES
    errors, _, v_tune = loop.step_response(error0, cycles, frequency_offset, samples_per_cycle=4)
    if swing is not None:
        swing.append(float(np.max(np.abs(v_tune))))
    if not np.all(np.isfinite(errors)):
        raise BenchError("model step response is not finite")
    ppm = np.abs(np.diff(errors)) / loop.period * 1e6
    inside = (np.abs(errors[:-1]) < LOCK_ERROR) & (ppm < LOCK_PPM)
    if not np.all(inside[-hold:]):
        raise BenchError(f"model not in lock after {cycles} cycles from {error0 * 1e12:.0f} ps "
                         f"and {frequency_offset / 1e6:.2f} MHz")
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return first * loop.period


def zone_cases(vdd):
    """(preset, lock) tuning voltages at the edges of each standby zone."""
    scale = vdd / 1.2
    edges = [WINDOW[0]] + [threshold * scale for threshold in ZONE_THRESHOLDS] + [WINDOW[1]]
    cases = []
    for zone, level in enumerate(PRESET_LEVELS):
        for lock in (edges[zone], edges[zone + 1]):
            cases.append((level * scale, lock))
    return cases


def make_loop(pump, charge, filter_values, kvco, fref, c_vtune):
    offsets, values = charge
    return Loop(i_up=pump["i_up"], i_down=pump["i_down"], kvco=kvco, n=DIVIDE, fref=fref,
                charge_offsets=tuple(offsets), charge_values=tuple(values), c_vtune=c_vtune,
                **filter_values)


def relock(table, locks, pump, charges, filter_values, c_vtunes, vdd, pump_wake, swing=None):
    """Worst wake-to-lock time over outputs, zones, zone edges and first-edge errors.

    The pump stays biased in standby and is opened by the detector's release, so its measured
    wake from standby (pump_wake, s) adds to the loop's own settling.
    """
    worst = None
    for output, fref in OUTPUTS.items():
        band, _ = locks[output]
        for preset, lock in zone_cases(vdd):
            loop = make_loop(pump, charges[output], filter_values, table.kvco(band, lock), fref,
                             c_vtunes[output])
            offset = table.frequency_step(band, lock, preset)
            for error in FIRST_ERRORS:
                settle = lock_time(loop, error, offset, swing=swing)
                total = (PRESET_CYCLES + RELEASE_CYCLES) * loop.period + pump_wake + settle
                case = (total, output, preset, lock, error)
                if worst is None or total > worst[0]:
                    worst = case
    return worst


def cold_lock(table, locks, pump, charges, filter_values, c_vtunes, vdd, wakes):
    """Worst time from enable through the band search to lock, over outputs and first edges.

    en_bias and en_cp rise together. The sequencer waits for the bias, starts the oscillator and
    searches, then presets, releases and closes the loop. The pump's measured cold wake, counted
    from the bias's measured settling, holds the close back if it ends later.
    """
    worst = None
    preset = SEARCH_PRESET * vdd / 1.2
    cycles = BIAS_WAIT_CYCLES + VCO_CYCLES + (SEARCH_BITS + 1) * COUNT_CYCLES + PRESET_CYCLES + RELEASE_CYCLES
    pump_ready = wakes["bias_settle"] + wakes["pump_cold_wake"]
    for output, fref in OUTPUTS.items():
        band, lock = locks[output]
        loop = make_loop(pump, charges[output], filter_values, table.kvco(band, lock), fref,
                         c_vtunes[output])
        close = max(cycles * loop.period, pump_ready)
        offset = table.frequency_step(band, lock, preset)
        for error in FIRST_ERRORS:
            total = close + lock_time(loop, error, offset)
            if worst is None or total > worst[0]:
                worst = (total, output, error)
    return worst


def bias_wait(fref):
    """The sequencer's wait for the bias (s) at a reference frequency."""
    return BIAS_WAIT_CYCLES / fref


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
                        help="hand runs only: load a band table written by model.band_table")
    args = parser.parse_args(argv)
    bench = ModelBench(args.corner)
    print(f"model bench at {bench.corner} in {bench.workdir}", flush=True)
    figures = {}
    failures = []

    def attempt(what, step):
        try:
            return step()
        except (spice.SpiceError, blocks.BlockError, BenchError, ModelError, ValueError,
                RuntimeError) as error:
            print(f"{what} failed: {error}", flush=True)
            failures.append(what)
            return None

    # measure the band table and pick each output's band
    if args.band_table:
        print(f"band table loaded from {args.band_table}, not measured in this run", flush=True)
        table = attempt("band table", lambda: BandTable.load(args.band_table))
    else:
        table = attempt("band table", lambda: BandTable.measure(bench))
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

        swing = []
        worst = attempt("relock", lambda: relock(table, locks, pump, charges, filter_values, c_vtunes,
                                                 bench.vdd, wakes["pump_standby_wake"], swing))
        if worst:
            total, output, preset, lock, error = worst
            print(f"  relock worst: {output}, preset {preset:.3f} V to lock {lock:.3f} V, first edge "
                  f"{error * 1e12:+.0f} ps", flush=True)
            figures["relock_us"] = total * 1e6
            figures["relock_vtune_swing_v"] = max(swing)
        worst = attempt("cold lock", lambda: cold_lock(table, locks, pump, charges, filter_values,
                                                       c_vtunes, bench.vdd, wakes))
        if worst:
            figures["cold_lock_us"] = worst[0] * 1e6

        # estimate jitter at each output's lock point
        def jitter():
            module = jitter_module()
            random, deterministic = [], []
            for output, fref in OUTPUTS.items():
                band, vtune = locks[output]
                loop = make_loop(pump, charges[output], filter_values, table.kvco(band, vtune), fref,
                                 c_vtunes[output])
                lock = (band, vtune, DIVIDE * fref)
                random.append(module.random_jitter(bench, loop, lock))
                deterministic.append(module.deterministic_jitter(bench, loop, lock))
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
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if failures:
        print(f"model bench failed: {', '.join(failures)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
