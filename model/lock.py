"""Lock and relock times"""

import numpy as np

from model.loop import Loop, ModelError

DIVIDE = 32
OUTPUTS = {"10g": 312.5e6, "10g3125": 322.265625e6}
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


def kvco_spread(table, bands, points=SPREAD_POINTS):
    """Highest over lowest Kvco at points, pooled over bands."""
    gains = [table.kvco(band, vtune) for band in sorted(set(bands)) for vtune in points]
    return max(gains) / min(gains)


def worst_bandwidth(bandwidths, low=3e6, high=6e6):
    """The bandwidth nearest the edge of low to high, or past it."""
    if not bandwidths:
        raise ModelError("no bandwidths")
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
        raise ModelError("model step response is not finite")
    ppm = np.abs(np.diff(errors)) / loop.period * 1e6
    inside = (np.abs(errors[:-1]) < LOCK_ERROR) & (ppm < LOCK_PPM)
    if not np.all(inside[-hold:]):
        raise ModelError(f"model not in lock after {cycles} cycles from {error0 * 1e12:.0f} ps "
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
