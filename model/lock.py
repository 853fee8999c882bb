"""Lock and relock times"""

import numpy as np

from model.loop import Loop, ModelError
from model.plant import WINDOW_HIGH, WINDOW_LOW

DIVIDE = 32
OUTPUTS = {"10g": 312.5e6, "10g3125": 322.265625e6}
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

# The window monitor after a wake: armed from the release, it steps the band when a window flag on
# C0 has passed two synchroniser stages and held for WAKE_HOLD ctrl_clk cycles, and the band
# register takes the step one cycle later, four reference cycles to each.
WAKE_HOLD = 2
MONITOR_CYCLES = 4 * (2 + WAKE_HOLD)
STEP_CYCLES = 4
# The window comparators' hysteresis: the logic plant's 5 mV, inside the 4.2 to 8.0 mV that
# benches/window_tb.sp gives over the corners.
WINDOW_HYSTERESIS = 0.005
# A drift while parked that leaves the lock point this far past a window edge: the wake must step
# the band once (tauwake logic bench, wake_after_drift cases).
DRIFT_PAST = 0.01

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
    return settled_time(loop, errors, hold, f"from {error0 * 1e12:.0f} ps and {frequency_offset / 1e6:.2f} MHz")


def settled_time(loop, errors, hold, case):
    """Time (s) from the first compare after which every cycle is within LOCK_PPM and LOCK_ERROR."""
    if not np.all(np.isfinite(errors)):
        raise ModelError("model step response is not finite")
    ppm = np.abs(np.diff(errors)) / loop.period * 1e6
    inside = (np.abs(errors[:-1]) < LOCK_ERROR) & (ppm < LOCK_PPM)
    if not np.all(inside[-hold:]):
        raise ModelError(f"model not in lock after {len(errors)} cycles {case}")
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return first * loop.period


def wake(table, loop_for, band, preset, lock, error0, target, vdd, cycles=None, swing=None):
    """Time (s) from the detector's release until lock holds, and the window monitor's band step.

    The tank has drifted so that band locks at lock. C0 starts at the preset, and the window
    monitor, armed from the release, steps the band once if a window flag holds. The loop then
    goes on from its state at the step in the next band, whose lock point the same drift sets.
    loop_for(kvco) gives the loop at an oscillator gain. A list given as swing gets the largest
    excursion of v_tune from the preset (V).
    """
    cycles = cycles or MODEL_CYCLES
    scale = target / table.frequency(band, lock)
    loop = loop_for(scale * table.gain(band, lock))
    states = []
    errors, _, v_tune = loop.step_response(error0, cycles, scale * table.frequency_step(band, lock, preset),
                                           samples_per_cycle=4, states=states)
    states = np.array(states)
    step, sign = monitor_step(window_flags(preset + states[:, 1], vdd))
    case = f"from {preset:.3f} V to a lock at {lock:.3f} V and {error0 * 1e12:.0f} ps"
    if step is None:
        if swing is not None:
            swing.append(float(np.max(np.abs(v_tune))))
        return settled_time(loop, errors, HOLD_CYCLES, case), 0

    # the next band, with the loop's state at the step taken from the tuning voltage there
    at_step = states[step]
    vtune = preset + at_step[2]
    after = band + sign
    loop_after = loop_for(scale * table.gain(after, table.vtune_for(after, target / scale)))
    start = [at_step[0] - at_step[2], at_step[1] - at_step[2], 0.0, at_step[3]]
    later, _, v_later = loop_after.step_response(error0, cycles, scale * table.frequency(after, vtune) - target,
                                                 samples_per_cycle=4, start=start)
    if swing is not None:
        swing.append(float(max(np.max(np.abs(v_tune[:4 * step])), np.max(np.abs(v_later + vtune - preset)))))
    joined = np.concatenate([errors[:step], later])
    return settled_time(loop_after, joined, HOLD_CYCLES, f"{case} and a step to band {after}"), sign


def zone_cases(vdd):
    """(preset, lock) tuning voltages of the wakes.

    Each standby zone's edges inside the window monitor's window, and a lock point DRIFT_PAST
    beyond each window edge, which a drift while parked leaves there.
    """
    scale = vdd / 1.2
    low, high = WINDOW_LOW * scale, WINDOW_HIGH * scale
    edges = [low] + [threshold * scale for threshold in ZONE_THRESHOLDS] + [high]
    cases = []
    for zone, level in enumerate(PRESET_LEVELS):
        for lock in (edges[zone], edges[zone + 1]):
            cases.append((level * scale, lock))
    cases.append((PRESET_LEVELS[0] * scale, low - DRIFT_PAST))
    cases.append((PRESET_LEVELS[-1] * scale, high + DRIFT_PAST))
    return cases


def window_flags(c0, vdd, hysteresis=WINDOW_HYSTERESIS):
    """vt_lo and vt_hi at each reference edge from C0 (V), each with its hysteresis."""
    scale = vdd / 1.2
    low, high, half = WINDOW_LOW * scale, WINDOW_HIGH * scale, hysteresis / 2
    flags = []
    below = above = False
    for volts in np.asarray(c0, dtype=float).tolist():
        below = volts < low - half or (below and volts < low + half)
        above = volts > high + half or (above and volts > high - half)
        flags.append((below, above))
    return np.array(flags, dtype=bool).reshape(-1, 2)


def monitor_step(flags):
    """Reference edge at which the window monitor's band step takes effect, and its sign.

    None and 0 if no flag holds for MONITOR_CYCLES.
    """
    low = high = 0
    for index, (below, above) in enumerate(flags.tolist()):
        low = low + 1 if below else 0
        high = high + 1 if above else 0
        if high >= MONITOR_CYCLES:
            return index + STEP_CYCLES, 1
        if low >= MONITOR_CYCLES:
            return index + STEP_CYCLES, -1
    return None, 0


def make_loop(pump, charge, filter_values, kvco, fref, c_vtune):
    offsets, values = charge
    return Loop(i_up=pump["i_up"], i_down=pump["i_down"], kvco=kvco, n=DIVIDE, fref=fref,
                charge_offsets=tuple(offsets), charge_values=tuple(values), c_vtune=c_vtune,
                **filter_values)


def relock(table, locks, pump, charges, filter_values, c_vtunes, vdd, pump_wake, swing=None, steps=None):
    """Worst wake-to-lock time over outputs, wakes and first-edge errors.

    The wakes are zone_cases: each zone's edges inside the window, and a drift past each window
    edge. The pump stays biased in standby and is opened by the detector's release, so its
    measured wake from standby (pump_wake, s) adds to the loop's own settling. A list given as
    steps gets each wake that stepped the band, as (output, preset, lock, error, sign).
    Returns (time, output, preset, lock, error, sign) of the slowest wake.
    """
    worst = None
    for output, fref in OUTPUTS.items():
        band, _ = locks[output]

        def loop_for(kvco, output=output, fref=fref):
            return make_loop(pump, charges[output], filter_values, kvco, fref, c_vtunes[output])

        for preset, lock in zone_cases(vdd):
            for error in FIRST_ERRORS:
                settle, sign = wake(table, loop_for, band, preset, lock, error, DIVIDE * fref, vdd, swing=swing)
                total = (PRESET_CYCLES + RELEASE_CYCLES) / fref + pump_wake + settle
                if sign and steps is not None:
                    steps.append((output, preset, lock, error, sign))
                if worst is None or total > worst[0]:
                    worst = (total, output, preset, lock, error, sign)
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
