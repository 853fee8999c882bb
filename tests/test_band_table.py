"""Band table tests"""

import json

import pytest

from model import band_table
from model.band_table import BandTableError

VTUNE = band_table.VTUNE


def linear_table(first=9.5e9, step=0.01, width=0.02, vce=1.45):
    """Bands a fixed ratio apart, each rising linearly by width over 0.3 to 0.9 V."""
    rows = []
    for band in range(16):
        low = first * (1 + step) ** band
        rows.append([low * (1 + width * (vtune - 0.3) / 0.6) for vtune in VTUNE])
    return band_table.Table(frequency_hz=rows, vce_peak_v=vce, corner="tt")


def log_of(table, skip=None, extra=()):
    lines = ["Circuit: band table", "edge_first = 1e-9"]
    for band, row in enumerate(table.frequency_hz):
        for vtune, value in zip(VTUNE, row):
            name = f"f_b{band}_{round(vtune * 1000)}"
            if name != skip:
                lines.append(f"{name} = {value:.10e}")
    lines.extend(extra)
    lines.append(f"vce_peak_v = {table.vce_peak_v}")
    return "\n".join(lines) + "\n"


def test_parse_reads_every_point():
    print("parsing a full log")
    table = linear_table()
    parsed = band_table.parse(log_of(table), "tt")
    assert parsed.frequency_hz[7][2] == pytest.approx(table.frequency_hz[7][2], rel=1e-9)
    assert parsed.frequency_hz[0][0] == pytest.approx(9.5e9, rel=1e-9)
    assert parsed.vce_peak_v == pytest.approx(1.45)


def test_parse_fails_on_a_missing_point():
    with pytest.raises(BandTableError, match="missing"):
        band_table.parse(log_of(linear_table(), skip="f_b15_900"))


def test_parse_fails_on_garbled_lines():
    full = log_of(linear_table())
    line = next(line for line in full.splitlines() if line.startswith("f_b3_450 ="))
    for garbled in ("f_b3_450 = nan", "f_b3 450 = 9.9e9", "f_b3_450 = 9.9e9 GHz", "f_b3_450 = 12",
                    "f_b3_450 = 9.9e9\nf_b3_450 = 9.9e9", "f_b3_450 = 9.9e9\nf_b16_300 = 9.9e9",
                    "f_b3_450 = 9.9e9\nf_b2_500 = 9.9e9"):
        with pytest.raises(BandTableError):
            band_table.parse(full.replace(line, garbled))


def test_parse_fails_without_the_vce_peak():
    text = log_of(linear_table()).replace("vce_peak_v = 1.45\n", "")
    with pytest.raises(BandTableError, match="vce_peak_v"):
        band_table.parse(text)


def test_overlap_of_known_bands():
    print("overlap of bands 1% apart and 2% wide")
    # the upper band starts 1% up a 2% band, so half of the lower band overlaps
    assert band_table.overlap_pct(linear_table(step=0.01, width=0.02)) == pytest.approx(50.0)
    assert band_table.overlap_pct(linear_table(step=0.025, width=0.02)) < 0


def test_overlap_picks_the_worst_pair_in_either_order():
    # a 0.4% wider step between bands 8 and 9 leaves (1.02 - 1.01 * 1.004) / 0.02 = 29.8%
    table = linear_table(step=0.01, width=0.02)
    for band in range(9, 16):
        table.frequency_hz[band] = [value * 1.004 for value in table.frequency_hz[band]]
    assert band_table.band_overlaps(table)[8] == pytest.approx(29.8, abs=0.01)
    assert band_table.overlap_pct(table) == pytest.approx(29.8, abs=0.01)

    # the same gap low in the table, and a narrower upper band that sets the share
    table = linear_table(step=0.01, width=0.02)
    for band in range(0, 3):
        table.frequency_hz[band] = [value / 1.004 for value in table.frequency_hz[band]]
    table.frequency_hz[12] = [table.frequency_hz[12][0] * (1 + 0.01 * (v - 0.3) / 0.6) for v in VTUNE]
    shares = band_table.band_overlaps(table)
    assert shares[2] == pytest.approx(29.8, abs=0.05)
    assert shares[11] == pytest.approx(100.0 / 1.01, abs=0.01)
    assert shares[12] == pytest.approx(0.0, abs=0.5)
    assert band_table.overlap_pct(table) == pytest.approx(shares[12])


def test_overlap_fails_on_a_falling_band():
    table = linear_table()
    table.frequency_hz[4] = list(reversed(table.frequency_hz[4]))
    with pytest.raises(BandTableError, match="rise"):
        band_table.overlap_pct(table)


def test_lock_point_prefers_the_band_nearest_the_centre():
    print("lock point on a known table")
    table = linear_table(first=9.5e9, step=0.01, width=0.02)
    target = table.frequency_hz[5][2]
    band, vtune = band_table.lock_point(table, target)
    assert band == 5
    assert vtune == pytest.approx(0.6, abs=1e-9)
    # 0.70 V in band 5 beats 0.40 V in band 6, and 0.55 V in band 6 beats 0.85 V in band 5
    low = table.frequency_hz[5][0]
    band, vtune = band_table.lock_point(table, low * (1 + 0.02 * 0.4 / 0.6))
    assert band == 5
    assert vtune == pytest.approx(0.70, abs=1e-6)
    band, vtune = band_table.lock_point(table, low * (1 + 0.02 * 0.55 / 0.6))
    assert band == 6
    assert vtune == pytest.approx(0.3 + 30 * ((1 + 0.02 * 0.55 / 0.6) / 1.01 - 1), abs=1e-6)


def test_lock_point_fails_outside_every_band():
    table = linear_table()
    with pytest.raises(BandTableError):
        band_table.lock_point(table, 8.0e9)
    with pytest.raises(BandTableError):
        band_table.lock_point(table, 20.0e9)


def test_neighbours_at_the_ends():
    table = linear_table()
    assert band_table.neighbours(table, 0) == [1]
    assert band_table.neighbours(table, 7) == [6, 8]
    assert band_table.neighbours(table, 15) == [14]
    with pytest.raises(BandTableError):
        band_table.neighbours(table, 16)


def test_kvco_of_a_quadratic_curve():
    print("Kvco of a quadratic tuning curve")
    rows = [[10e9 + 300e6 * (v - 0.6) - 100e6 * (v - 0.6) ** 2 for v in VTUNE] for _ in range(16)]
    table = band_table.Table(frequency_hz=rows, vce_peak_v=1.4)
    for vtune in (0.3, 0.4, 0.6, 0.83, 0.9):
        expected = 300e6 - 200e6 * (vtune - 0.6)
        assert band_table.kvco(table, 3, vtune) == pytest.approx(expected, rel=1e-9)
    low, high = band_table.kvco_range(table, 3)
    assert (low, high) == pytest.approx((240e6, 360e6), rel=1e-6)
    with pytest.raises(BandTableError):
        band_table.kvco(table, 3, 0.95)


def test_write_and_load_round_trip(tmp_path):
    table = linear_table()
    path = tmp_path / "table.json"
    band_table.write(table, path, "python3 -m model.band_table --corner tt --write x.json")
    data = json.loads(path.read_text())
    assert list(data)[:3] == ["generated_by", "deck", "corner"]
    assert data["deck"] == "benches/band_table.sp"
    loaded = band_table.load(path)
    assert loaded.frequency_hz == table.frequency_hz
    assert loaded.vce_peak_v == table.vce_peak_v


def test_load_fails_on_a_short_or_broken_file(tmp_path):
    table = linear_table()
    path = tmp_path / "table.json"
    band_table.write(table, path)
    data = json.loads(path.read_text())
    data["frequency_hz"] = data["frequency_hz"][:15]
    path.write_text(json.dumps(data))
    with pytest.raises(BandTableError):
        band_table.load(path)
    path.write_text("{\"corner\": ")
    with pytest.raises(BandTableError):
        band_table.load(path)
    with pytest.raises(BandTableError):
        band_table.load(tmp_path / "missing.json")


def test_measure_runs_the_deck_through_a_runner():
    table = linear_table()
    seen = []

    def runner(text):
        seen.append(text)
        return log_of(table), 12.5

    measured = band_table.measure(runner)
    assert "alterparam band" in seen[0]
    for row, expected in zip(measured.frequency_hz, table.frequency_hz):
        assert row == pytest.approx(expected, rel=1e-9)
    assert measured.cpu_seconds == 12.5
