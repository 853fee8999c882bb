"""Tuning curve tests"""

import pytest

from model import tuning
from model.tuning import VTUNE, BandTableError


def test_overlap_of_known_bands(linear_table):
    print("overlap of bands 1% apart and 2% wide")
    # the upper band starts 1% up a 2% band, so half of the lower band overlaps
    assert tuning.overlap_pct(linear_table(step=0.01, width=0.02)) == pytest.approx(50.0)
    assert tuning.overlap_pct(linear_table(step=0.025, width=0.02)) < 0


def test_overlap_picks_the_worst_pair_in_either_order(linear_table):
    # a 0.4% wider step between bands 8 and 9 leaves (1.02 - 1.01 * 1.004) / 0.02 = 29.8%
    table = linear_table(step=0.01, width=0.02)
    for band in range(9, 16):
        table.frequency_hz[band] = [value * 1.004 for value in table.frequency_hz[band]]
    assert tuning.band_overlaps(table)[8] == pytest.approx(29.8, abs=0.01)
    assert tuning.overlap_pct(table) == pytest.approx(29.8, abs=0.01)

    # the same gap low in the table, and a narrower upper band that sets the share
    table = linear_table(step=0.01, width=0.02)
    for band in range(0, 3):
        table.frequency_hz[band] = [value / 1.004 for value in table.frequency_hz[band]]
    table.frequency_hz[12] = [table.frequency_hz[12][0] * (1 + 0.01 * (v - 0.3) / 0.6) for v in VTUNE]
    shares = tuning.band_overlaps(table)
    assert shares[2] == pytest.approx(29.8, abs=0.05)
    assert shares[11] == pytest.approx(100.0 / 1.01, abs=0.01)
    assert shares[12] == pytest.approx(0.0, abs=0.5)
    assert tuning.overlap_pct(table) == pytest.approx(shares[12])


def test_overlap_fails_on_a_falling_band(linear_table):
    table = linear_table()
    table.frequency_hz[4] = list(reversed(table.frequency_hz[4]))
    with pytest.raises(BandTableError, match="rise"):
        tuning.overlap_pct(table)


def test_lock_point_prefers_the_band_nearest_the_centre(linear_table):
    print("lock point on a known table")
    table = linear_table(first=9.5e9, step=0.01, width=0.02)
    target = table.frequency_hz[5][2]
    band, vtune = tuning.lock_point(table, target)
    assert band == 5
    assert vtune == pytest.approx(0.6, abs=1e-9)
    # 0.70 V in band 5 beats 0.40 V in band 6, and 0.55 V in band 6 beats 0.85 V in band 5
    low = table.frequency_hz[5][0]
    band, vtune = tuning.lock_point(table, low * (1 + 0.02 * 0.4 / 0.6))
    assert band == 5
    assert vtune == pytest.approx(0.70, abs=1e-6)
    band, vtune = tuning.lock_point(table, low * (1 + 0.02 * 0.55 / 0.6))
    assert band == 6
    assert vtune == pytest.approx(0.3 + 30 * ((1 + 0.02 * 0.55 / 0.6) / 1.01 - 1), abs=1e-6)


def test_lock_point_fails_outside_every_band(linear_table):
    table = linear_table()
    with pytest.raises(BandTableError):
        tuning.lock_point(table, 8.0e9)
    with pytest.raises(BandTableError):
        tuning.lock_point(table, 20.0e9)


def test_neighbours_at_the_ends(linear_table):
    table = linear_table()
    assert tuning.neighbours(table, 0) == [1]
    assert tuning.neighbours(table, 7) == [6, 8]
    assert tuning.neighbours(table, 15) == [14]
    with pytest.raises(BandTableError):
        tuning.neighbours(table, 16)


def test_kvco_of_a_quadratic_curve():
    print("Kvco of a quadratic tuning curve")
    rows = [[10e9 + 300e6 * (v - 0.6) - 100e6 * (v - 0.6) ** 2 for v in VTUNE] for _ in range(16)]
    table = tuning.Table(frequency_hz=rows, vce_peak_v=1.4)
    for vtune in (0.3, 0.4, 0.6, 0.83, 0.9):
        expected = 300e6 - 200e6 * (vtune - 0.6)
        assert tuning.kvco(table, 3, vtune) == pytest.approx(expected, rel=1e-9)
    low, high = tuning.kvco_range(table, 3)
    assert (low, high) == pytest.approx((240e6, 360e6), rel=1e-6)
    with pytest.raises(BandTableError):
        tuning.kvco(table, 3, 0.95)


def test_lock_point_fails_on_a_band_measured_in_part(linear_table):
    full = linear_table(first=9.5e9, step=0.01, width=0.02)
    table = tuning.Table(frequency_hz=[list(row) for row in full.frequency_hz], vce_peak_v=1.4)
    target = full.frequency_hz[5][2]
    table.frequency_hz[5][1] = None
    with pytest.raises(BandTableError, match="not measured at every voltage"):
        tuning.lock_point(table, target)


def test_overlap_fails_without_an_end_point(linear_table):
    table = linear_table()
    table.frequency_hz[11][4] = None
    with pytest.raises(BandTableError, match="both ends"):
        tuning.overlap_pct(table)
    table.frequency_hz[11] = [None] * 5
    with pytest.raises(BandTableError, match="not measured"):
        tuning.overlap_pct(table)
    with pytest.raises(BandTableError, match="not measured"):
        tuning.neighbours(table, 11)


def test_compare_gives_ppm_and_lock_point_shifts(linear_table):
    print("comparison against a reference table")
    reference = linear_table(first=9.5e9, step=0.01, width=0.02)
    table = tuning.Table(frequency_hz=[list(row) for row in reference.frequency_hz], vce_peak_v=1.4)
    table.frequency_hz[3][1] *= 1 + 150e-6
    table.frequency_hz[9][4] *= 1 - 80e-6
    table.frequency_hz[12] = [None] * 5
    ppm, locks = tuning.compare(table, reference)
    assert len(ppm) == 75
    assert ppm[(3, 0.45)] == pytest.approx(150.0, abs=1e-6)
    assert ppm[(9, 0.9)] == pytest.approx(-80.0, abs=1e-6)
    assert max(ppm.values()) == pytest.approx(150.0, abs=1e-6)
    assert min(ppm.values()) == pytest.approx(-80.0, abs=1e-6)
    assert all(shift == pytest.approx(0.0, abs=1e-12) for _, shift, _ in locks.values())

    # a band 0.1% high needs (1 + 0.02 * 0.3467 / 0.6) * (1 - 1 / 1.001) / (0.02 / 0.6) = 0.0303 V less
    band, _ = tuning.lock_point(reference, 10.0e9)
    table.frequency_hz[band] = [value * 1.001 for value in reference.frequency_hz[band]]
    _, locks = tuning.compare(table, reference)
    assert band == 4
    assert locks["10g"][0] == 4
    assert locks["10g"][1] == pytest.approx(-0.030316, abs=2e-6)
    reference.frequency_hz[3][1] = None
    with pytest.raises(BandTableError, match="reference has no band 3"):
        tuning.compare(table, reference)


def test_frequency_step_integrates_kvco():
    # a linear gain of 200 + 100 v MHz/V, from a tuning curve 200 v + 50 v^2 MHz above 10 GHz
    rows = [[10e9 + 200e6 * v + 50e6 * v ** 2 for v in VTUNE] for _ in range(16)]
    curves = tuning.Curves(tuning.Table(frequency_hz=rows, vce_peak_v=1.4))
    assert curves.frequency_step(3, 0.5, 0.7) == pytest.approx(200e6 * 0.2 + 50e6 * (0.49 - 0.25))
    assert curves.frequency_step(3, 0.7, 0.5) == pytest.approx(-(200e6 * 0.2 + 50e6 * 0.24))

    # a falling band has no positive gain
    rows[3] = list(reversed(rows[3]))
    with pytest.raises(BandTableError, match="not positive"):
        curves.kvco(3, 0.6)


def test_a_band_measured_at_its_ends_takes_the_shape_of_its_complete_neighbour():
    # band 3 curves as 10 GHz + 200 v + 50 v^2 MHz; band 4 is measured only at 0.3 and 0.9 V, 1% up
    rows = [[None] * len(VTUNE) for _ in range(16)]
    rows[3] = [10e9 + 200e6 * v + 50e6 * v ** 2 for v in VTUNE]
    span = rows[3][-1] - rows[3][0]
    rows[4][0], rows[4][-1] = rows[3][0] * 1.01, rows[3][0] * 1.01 + 1.1 * span
    curves = tuning.Curves(tuning.Table(frequency_hz=rows, vce_peak_v=1.4))
    assert curves.frequency(3, 0.45) == pytest.approx(rows[3][1])
    assert curves.gain(4, 0.6) == pytest.approx(1.1 * curves.gain(3, 0.6))
    assert curves.frequency(4, 0.6) == pytest.approx(rows[4][0] + 1.1 * (rows[3][2] - rows[3][0]))
    assert curves.frequency(4, 0.9) == pytest.approx(rows[4][-1])
    target = curves.frequency(4, 0.52)
    assert curves.vtune_for(4, target) == pytest.approx(0.52, abs=1e-6)

    # beyond the table the end gain goes on
    assert curves.gain(3, 0.95) == pytest.approx(curves.gain(3, 0.9))
    assert curves.frequency(3, 0.95) == pytest.approx(rows[3][-1] + 0.05 * curves.gain(3, 0.9))
    with pytest.raises(BandTableError, match="does not reach"):
        curves.vtune_for(4, rows[4][-1] * 1.05)
