"""Measurement tests"""

import numpy as np
import pytest

from sim import waveforms


def square(frequency, stop, delay=0.0, points_per_cycle=200):
    times = np.arange(0.0, stop, 1.0 / (frequency * points_per_cycle))
    values = (np.sin(2 * np.pi * frequency * (times - delay)) > 0).astype(float)
    return times, values


def sine(frequency, stop, delay=0.0, points_per_cycle=200):
    times = np.arange(0.0, stop, 1.0 / (frequency * points_per_cycle))
    return times, np.sin(2 * np.pi * frequency * (times - delay))


def test_rising_crossings_of_a_sine():
    times, values = sine(1e9, 5.2e-9, delay=0.1e-9)
    edges = waveforms.crossings(times, values, 0.0, "rise")
    assert edges == pytest.approx(np.arange(0, 6) * 1e-9 + 0.1e-9, abs=1e-13)


def test_falling_crossings_sit_half_a_period_later():
    times, values = sine(1e9, 5.2e-9, delay=0.1e-9)
    falls = waveforms.crossings(times, values, 0.0, "fall")
    assert falls[0] == pytest.approx(0.6e-9, abs=1e-13)


def test_crossings_reject_garbled_traces():
    times, values = sine(1e9, 3e-9)
    with pytest.raises(waveforms.MeasureError):
        waveforms.crossings(times[:-1], values, 0.0)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(waveforms.MeasureError):
        waveforms.crossings(times, broken, 0.0)
    with pytest.raises(waveforms.MeasureError):
        waveforms.crossings(times[::-1], values, 0.0)
    with pytest.raises(waveforms.MeasureError):
        waveforms.crossings(times, values, 0.0, "sideways")


def test_mean_frequency_known_answer():
    times, values = sine(10e9, 3e-9)
    edges = waveforms.crossings(times, values, 0.0)
    assert waveforms.mean_frequency(edges) == pytest.approx(10e9, rel=1e-6)


def test_mean_frequency_needs_edges():
    with pytest.raises(waveforms.MeasureError):
        waveforms.mean_frequency([1e-9, 2e-9])


def test_edge_offsets_sign_and_size():
    period = 3.2e-9
    ref = np.arange(10) * period + 1e-9
    late = ref + 20e-12
    early = ref - 35e-12
    assert waveforms.edge_offsets(ref, late) == pytest.approx(np.full(10, 20e-12))
    assert waveforms.edge_offsets(ref, early) == pytest.approx(np.full(10, -35e-12))


def test_edge_offsets_out_of_lock_fails():
    period = 3.2e-9
    ref = np.arange(10) * period
    with pytest.raises(waveforms.MeasureError):
        waveforms.edge_offsets(ref, np.array([100e-9]))
    with pytest.raises(waveforms.MeasureError):
        waveforms.edge_offsets([], ref)


def test_counts_between_divide_by_32():
    fast = np.arange(1, 400) * 100e-12
    slow = np.arange(0, 12) * 3.2e-9 + 50e-12
    counts = waveforms.counts_between(slow, fast)
    assert counts == [32] * 11


def test_worst_count_in_both_orders():
    assert waveforms.worst_count([32, 31, 32], 32) == 31
    assert waveforms.worst_count([32, 34, 31], 32) == 34
    assert waveforms.worst_count([31, 32, 34], 32) == 34
    with pytest.raises(waveforms.MeasureError):
        waveforms.worst_count([], 32)


def test_stage_delay_known_answer():
    clock = np.arange(0, 20) * 100e-12
    divided = clock[::2] + 17e-12
    assert waveforms.stage_delay(clock, divided) == pytest.approx(17e-12)
    with pytest.raises(waveforms.MeasureError):
        waveforms.stage_delay(clock + 1.0, divided)


def test_mean_over_and_charge():
    times = np.linspace(0.0, 1e-6, 1001)
    current = np.where(times < 0.5e-6, 2e-3, 1e-3)
    assert waveforms.mean_over(times, current, 0.0, 1e-6) == pytest.approx(1.5e-3, rel=1e-3)
    assert waveforms.charge(times, current, 0.0, 0.5e-6) == pytest.approx(1e-9, rel=1e-3)
    with pytest.raises(waveforms.MeasureError):
        waveforms.mean_over(times, current, 0.0, 2e-6)


def test_power_sums_rails():
    times = np.linspace(0.0, 1e-6, 101)
    rails = [(2.5, np.full(101, 4e-3)), (1.2, np.full(101, 2e-3))]
    assert waveforms.power(times, rails, 0.0, 1e-6) == pytest.approx(12.4e-3)
    with pytest.raises(waveforms.MeasureError):
        waveforms.power(times, [], 0.0, 1e-6)


def test_frequency_error_ppm_sign():
    edges = np.arange(40) / 312.5e6 * (1 - 50e-6)
    assert waveforms.frequency_error_ppm(edges, 312.5e6) == pytest.approx(50.0, rel=1e-3)
    edges = np.arange(40) / 312.5e6 * (1 + 50e-6)
    assert waveforms.frequency_error_ppm(edges, 312.5e6) == pytest.approx(-50.0, rel=1e-3)


def test_peak_to_peak():
    assert waveforms.peak_to_peak([1.0, -2.0, 0.5]) == 3.0
    with pytest.raises(waveforms.MeasureError):
        waveforms.peak_to_peak([])


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    times = np.linspace(0, 1e-9, 5)
    rows = np.column_stack([times, times * 2, times, times * 3])
    np.savetxt(path, rows)
    read_times, traces = waveforms.read_wrdata(path, ["a", "b"])
    assert read_times == pytest.approx(times)
    assert traces["b"] == pytest.approx(times * 3)
    with pytest.raises(waveforms.MeasureError):
        waveforms.read_wrdata(path, ["a", "b", "c"])
    with pytest.raises(waveforms.MeasureError):
        waveforms.read_wrdata(tmp_path / "missing.txt", ["a"])
    (tmp_path / "bad.txt").write_text("0 1 x\n")
    with pytest.raises(waveforms.MeasureError):
        waveforms.read_wrdata(tmp_path / "bad.txt", ["a"])


def test_tone_amplitude_picks_each_tone():
    times = np.arange(0.0, 32e-9, 2e-12)
    values = 0.6 + 3e-3 * np.sin(2 * np.pi * 312.5e6 * times) + 8e-3 * np.cos(2 * np.pi * 20e9 * times)
    assert waveforms.tone_amplitude(times, values, 312.5e6, 0.0, 32e-9) == pytest.approx(3e-3, rel=0.02)
    assert waveforms.tone_amplitude(times, values, 20e9, 0.0, 32e-9) == pytest.approx(8e-3, rel=0.02)
    assert waveforms.tone_amplitude(times, values, 5e9, 0.0, 32e-9) < 1e-4


def test_tone_amplitude_refuses_a_short_window():
    times = np.arange(0.0, 10e-9, 2e-12)
    values = np.sin(2 * np.pi * 312.5e6 * times)
    with pytest.raises(waveforms.MeasureError):
        waveforms.tone_amplitude(times, values, 312.5e6, 0.0, 10e-9)
    with pytest.raises(waveforms.MeasureError):
        waveforms.tone_amplitude(times, values, 1e9, 0.0, 20e-9)
