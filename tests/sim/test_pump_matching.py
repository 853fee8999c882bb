"""Pump matching measurement tests"""

import numpy as np
import pytest

from sim import pump_matching


def test_mismatch_is_the_difference_over_the_mean():
    mismatch = pump_matching.mismatch_pct([400e-6, 420e-6], [400e-6, 380e-6])
    assert mismatch == pytest.approx([0.0, 10.0])


def test_mismatch_keeps_its_size_when_the_currents_swap():
    assert pump_matching.mismatch_pct([380e-6], [420e-6]) == pytest.approx([10.0])


def test_mismatch_rejects_garbled_currents():
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.mismatch_pct([400e-6, 400e-6], [400e-6])
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.mismatch_pct([400e-6, np.nan], [400e-6, 400e-6])
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.mismatch_pct([400e-6], [-400e-6])
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.mismatch_pct([], [])


def sweep_with(values):
    volts = 0.1 + 0.01 * np.arange(101)
    mismatch = np.full_like(volts, 0.1)
    for volt, value in values.items():
        mismatch[int(round((volt - 0.1) / 0.01))] = value
    return volts, mismatch


def test_worst_picks_the_largest_inside_the_window_in_either_order():
    volts, mismatch = sweep_with({0.35: 0.5, 0.8: 0.9})
    assert pump_matching.worst_in_window(volts, mismatch) == pytest.approx((0.9, 0.8))
    volts, mismatch = sweep_with({0.35: 0.9, 0.8: 0.5})
    assert pump_matching.worst_in_window(volts, mismatch) == pytest.approx((0.9, 0.35))


def test_worst_counts_both_edges_and_nothing_beyond():
    volts, mismatch = sweep_with({0.3: 0.7, 0.2: 50.0, 1.0: 50.0})
    assert pump_matching.worst_in_window(volts, mismatch) == pytest.approx((0.7, 0.3))
    volts, mismatch = sweep_with({0.9: 0.8, 0.91: 50.0})
    assert pump_matching.worst_in_window(volts, mismatch) == pytest.approx((0.8, 0.9))


def test_worst_rejects_a_sweep_short_of_the_window_or_garbled():
    volts, mismatch = sweep_with({})
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.worst_in_window(volts[30:], mismatch[30:])
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.worst_in_window(volts[:70], mismatch[:70])
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.worst_in_window(volts[::-1], mismatch)
    broken = mismatch.copy()
    broken[50] = np.inf
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.worst_in_window(volts, broken)
    with pytest.raises(pump_matching.MatchingError):
        pump_matching.worst_in_window(volts, mismatch[:-1])
