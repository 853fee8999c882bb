"""Waveform measurements"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _check_trace(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("time and value traces differ in shape")
    if len(times) < 2:
        raise MeasureError("trace has fewer than two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("trace holds a non-finite value")
    if np.any(np.diff(times) < 0):
        raise MeasureError("time is not monotonic")
    return times, values


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with the vectors in names, in that order."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"missing waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable waveform file {path}: {error}") from error
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)}")
    times = table[:, 0]
    traces = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    for name, trace in traces.items():
        _check_trace(times, trace)
    return times, traces


def crossings(times, values, level, direction="rise"):
    """Times at which values cross level, by linear interpolation."""
    times, values = _check_trace(times, values)
    above = values > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown direction {direction}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edge_times, start=None, stop=None):
    """Mean frequency from rising-edge times inside [start, stop]."""
    edges = np.asarray(edge_times, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasureError("fewer than three edges to measure a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def edge_offsets(ref_edges, fb_edges):
    """fb minus ref time for each ref edge paired with the nearest fb edge.

    Positive means fb arrives late (ref leads).  Pairs further apart than half the
    reference period are an error: the loop is not in lock.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasureError("too few edges to pair")
    half_period = 0.5 * np.median(np.diff(ref_edges))
    offsets = []
    for ref in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - ref))]
        if abs(nearest - ref) > half_period:
            raise MeasureError(f"no feedback edge within half a period of {ref:.4e} s")
        offsets.append(nearest - ref)
    return np.array(offsets)


def counts_between(slow_edges, fast_edges):
    """Number of fast edges in each interval (slow[i], slow[i+1]]."""
    slow_edges = np.asarray(slow_edges, dtype=float)
    fast_edges = np.asarray(fast_edges, dtype=float)
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two slow edges")
    if len(fast_edges) == 0:
        raise MeasureError("no fast edges")
    counts = []
    for left, right in zip(slow_edges[:-1], slow_edges[1:]):
        counts.append(int(np.count_nonzero((fast_edges > left) & (fast_edges <= right))))
    return counts


def worst_count(counts, target):
    """The count farthest from target (the first such on a tie)."""
    if len(counts) == 0:
        raise MeasureError("no counts")
    return max(counts, key=lambda count: abs(count - target))


def stage_delay(input_edges, output_edges):
    """Mean time from the latest input edge before each output edge to that output edge."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    delays = []
    for edge in output_edges:
        earlier = input_edges[input_edges < edge]
        if len(earlier):
            delays.append(edge - earlier[-1])
    if not delays:
        raise MeasureError("no output edge follows an input edge")
    return float(np.mean(delays))


def mean_over(times, values, start, stop):
    """Time average of values over [start, stop] by the trapezoid rule."""
    times, values = _check_trace(times, values)
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasureError("window lies outside the trace")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    sampled = np.interp(grid, times, values)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def charge(times, current, start, stop):
    """Charge delivered by current over [start, stop]."""
    return mean_over(times, current, start, stop) * (stop - start)


def power(times, rails, start, stop):
    """Mean power drawn from rails, a list of (voltage, current into the circuit) pairs."""
    if not rails:
        raise MeasureError("no rails")
    total = 0.0
    for voltage, current in rails:
        total += voltage * mean_over(times, current, start, stop)
    return total


def frequency_error_ppm(edges, reference_frequency):
    """Mean frequency of edges against the reference, in ppm."""
    return (mean_frequency(edges) / reference_frequency - 1.0) * 1e6


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values.max() - values.min())


def tone_amplitude(times, values, frequency, start, stop):
    """Peak amplitude of the component of values at frequency over [start, stop].

    The window is Hann-weighted, so a tone a few bins away (the reference rate beside the
    oscillator's second harmonic) leaks little into the one asked for.
    """
    times, values = _check_trace(times, values)
    if frequency <= 0:
        raise MeasureError("tone frequency must be positive")
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasureError("window lies outside the trace")
    if frequency * (stop - start) < 4:
        raise MeasureError("window holds fewer than four cycles of the tone")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    sampled = np.interp(grid, times, values)
    sampled = sampled - np.trapezoid(sampled, grid) / (stop - start)
    phase = 2 * np.pi * (grid - start) / (stop - start)
    weight = 0.5 * (1 - np.cos(phase))
    projection = np.trapezoid(sampled * weight * np.exp(-2j * np.pi * frequency * grid), grid)
    return float(4 * abs(projection) / (stop - start))


def tank_frequency(simulated, step):
    """An LC tank's frequency from the one that trapezoidal steps of a fixed size ran it at.

    At a fixed step h the rule runs the tank at (2/h) atan(w h / 2) instead of w, 0.13% slow at
    10 GHz with 2 ps steps and 0.3% with 3 ps.
    """
    return float(np.tan(np.pi * simulated * step) / (np.pi * step))

