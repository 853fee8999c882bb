"""Band table tests"""

import json
import math
import re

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


def simulated(frequency, step=band_table.STEP):
    """The frequency that the deck's trapezoidal steps run a tank of this frequency at."""
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def log_of(table, skip=None, extra=(), bands=range(16), vtunes=VTUNE):
    lines = ["Circuit: band table", "edge_first = 1e-9"]
    for band in bands:
        for vtune in vtunes:
            name = f"f_b{band}_{round(vtune * 1000)}"
            if name != skip:
                lines.append(f"{name} = {simulated(table.frequency_hz[band][VTUNE.index(vtune)]):.12e}")
    lines.extend(extra)
    lines.append(f"vce_peak_v = {table.vce_peak_v}")
    return "\n".join(lines) + "\n"


def session_runner(table, sessions):
    """Runner that answers each deck with the points its .control loops list."""

    def runner(text):
        bands = re.search(r"(?m)^\s*foreach band (.*)$", text).group(1).split()
        millivolts = re.search(r"(?m)^\s*foreach mv (.*)$", text).group(1).split()
        vtunes = [int(mv) / 1000 for mv in millivolts]
        sessions.append(([int(band) for band in bands], vtunes))
        return log_of(table, bands=[int(band) for band in bands], vtunes=vtunes), 10.0

    return runner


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

    measured = band_table.measure_full(runner)
    assert "alterparam band" in seen[0]
    assert len(seen) == 1
    for row, expected in zip(measured.frequency_hz, table.frequency_hz):
        assert row == pytest.approx(expected, rel=1e-9)
    assert measured.cpu_seconds == 12.5


def test_parse_takes_exactly_the_requested_points():
    print("parsing a log of part of the table")
    table = linear_table()
    text = log_of(table, bands=[6, 7], vtunes=(0.45, 0.6))
    parsed = band_table.parse(text, "tt", [6, 7], (0.45, 0.6))
    assert parsed.frequency_hz[7][1] == pytest.approx(table.frequency_hz[7][1], rel=1e-9)
    assert parsed.frequency_hz[7][0] is None
    assert parsed.frequency_hz[5] == [None] * 5
    with pytest.raises(BandTableError, match="missing"):
        band_table.parse(text, "tt", [6, 7, 8], (0.45, 0.6))
    with pytest.raises(BandTableError, match="not requested"):
        band_table.parse(text, "tt", [6], (0.45, 0.6))
    with pytest.raises(BandTableError, match="not requested"):
        band_table.parse(text, "tt", [6, 7], (0.6,))


def test_session_deck_lists_the_points():
    text = (band_table.spice.ROOT / band_table.DECK).read_text()
    deck = band_table.session_deck(text, [3, 12], (0.3, 0.9))
    assert re.search(r"(?m)^\s*foreach band 3 12$", deck)
    assert re.search(r"(?m)^\s*foreach mv 300 900$", deck)
    with pytest.raises(BandTableError):
        band_table.session_deck(text, [3], (0.5,))
    with pytest.raises(BandTableError):
        band_table.session_deck(text, [16], (0.3,))
    with pytest.raises(BandTableError, match="loop"):
        band_table.session_deck(text.replace("foreach mv", "foreach millivolt"), [3], (0.3,))


def test_model_table_measures_the_ends_then_the_candidates():
    print("model-bench table from two sessions")
    full = linear_table(first=9.5e9, step=0.009, width=0.02)
    sessions = []
    table = band_table.measure(session_runner(full, sessions))
    assert sessions[0] == (list(range(16)), [0.3, 0.9])
    candidates = [band for band in range(16) for target in band_table.TARGETS.values()
                  if full.frequency_hz[band][0] <= target <= full.frequency_hz[band][-1]]
    assert sessions[1] == (sorted(set(candidates)), [0.45, 0.6, 0.75])
    assert len(sessions) == 2
    assert table.cpu_seconds == 20.0
    assert band_table.overlap_pct(table) == pytest.approx(band_table.overlap_pct(full), rel=1e-6)
    for target in band_table.TARGETS.values():
        band, vtune = band_table.lock_point(table, target)
        assert (band, vtune) == pytest.approx(band_table.lock_point(full, target), rel=1e-6)
        assert band_table.kvco(table, band, vtune) == pytest.approx(band_table.kvco(full, band, vtune))
    unmeasured = next(band for band in range(16) if band not in candidates)
    assert table.frequency_hz[unmeasured][2] is None
    with pytest.raises(BandTableError, match="every voltage"):
        band_table.kvco(table, unmeasured, 0.6)


def test_loop_table_brackets_the_target_in_either_band():
    print("loop-bench table picks the band nearest the centre")
    full = linear_table(first=9.5e9, step=0.01, width=0.02)
    low = full.frequency_hz[5][0]
    # 0.70 V in band 5 beats 0.40 V in band 6, and 0.55 V in band 6 beats 0.85 V in band 5
    for target, expected in ((low * (1 + 0.02 * 0.4 / 0.6), 5), (low * (1 + 0.02 * 0.55 / 0.6), 6)):
        sessions = []
        table = band_table.measure_lock(session_runner(full, sessions), target)
        assert sessions == [([3, 7, 11, 15], [0.6]), ([4, 5, 6], [0.6]), ([5, 6], [0.3, 0.45, 0.75, 0.9])]
        band, vtune = band_table.lock_point(table, target)
        assert band == expected
        assert (band, vtune) == pytest.approx(band_table.lock_point(full, target), rel=1e-6)
        assert table.curve(band) == pytest.approx(full.frequency_hz[band], rel=1e-9)
        with pytest.raises(BandTableError, match="every voltage"):
            table.curve(7)
        with pytest.raises(BandTableError, match="band 9 was not measured"):
            table.curve(9)


def test_loop_table_at_the_ends_of_the_bands():
    full = linear_table(first=9.5e9, step=0.01, width=0.02)
    sessions = []
    table = band_table.measure_lock(session_runner(full, sessions), full.frequency_hz[0][1])
    assert [bands for bands, _ in sessions] == [[3, 7, 11, 15], [0, 1, 2], [0]]
    assert band_table.lock_point(table, full.frequency_hz[0][1]) == (0, pytest.approx(0.45))
    sessions = []
    band_table.measure_lock(session_runner(full, sessions), full.frequency_hz[15][3])
    assert [bands for bands, _ in sessions] == [[3, 7, 11, 15], [12, 13, 14], [15]]
    sessions = []
    # just above band 11's middle point, clear of the printed digits' rounding
    band_table.measure_lock(session_runner(full, sessions), full.frequency_hz[11][2] * (1 + 1e-7))
    assert [bands for bands, _ in sessions] == [[3, 7, 11, 15], [12, 13, 14], [11, 12]]


def test_loop_table_fails_when_bands_do_not_rise():
    full = linear_table()
    target = full.frequency_hz[5][2]
    full.frequency_hz[5], full.frequency_hz[6] = full.frequency_hz[6], full.frequency_hz[5]
    with pytest.raises(BandTableError, match="rise"):
        band_table.measure_lock(session_runner(full, []), target)


def test_lock_point_fails_on_a_band_measured_in_part():
    full = linear_table(first=9.5e9, step=0.01, width=0.02)
    table = band_table.Table(frequency_hz=[list(row) for row in full.frequency_hz], vce_peak_v=1.4)
    target = full.frequency_hz[5][2]
    table.frequency_hz[5][1] = None
    with pytest.raises(BandTableError, match="not measured at every voltage"):
        band_table.lock_point(table, target)


def test_overlap_fails_without_an_end_point():
    table = linear_table()
    table.frequency_hz[11][4] = None
    with pytest.raises(BandTableError, match="both ends"):
        band_table.overlap_pct(table)
    table.frequency_hz[11] = [None] * 5
    with pytest.raises(BandTableError, match="not measured"):
        band_table.overlap_pct(table)
    with pytest.raises(BandTableError, match="not measured"):
        band_table.neighbours(table, 11)


def test_write_and_load_keep_unmeasured_points(tmp_path):
    table = linear_table()
    table.frequency_hz[4][2] = None
    path = tmp_path / "table.json"
    band_table.write(table, path)
    assert "null" in path.read_text()
    loaded = band_table.load(path)
    assert loaded.frequency_hz[4][2] is None
    assert loaded.frequency_hz[4][1] == table.frequency_hz[4][1]


def quadratic_table(band=7, vtune_10g=0.7):
    """Bands 1% apart on f = f0 (1 + 0.03 (v - 0.6) - 0.01 (v - 0.6)^2), band holding 10 GHz at vtune_10g."""

    def shape(vtune):
        return 1 + 0.03 * (vtune - 0.6) - 0.01 * (vtune - 0.6) ** 2

    base = 10.0e9 / shape(vtune_10g)
    rows = [[base * 1.01 ** (other - band) * shape(vtune) for vtune in VTUNE] for other in range(16)]
    return band_table.Table(frequency_hz=rows, vce_peak_v=1.4, corner="tt"), base, shape


def test_fit_oscillator_uses_the_measured_points(monkeypatch):
    print("oscillator fit from the loop-bench table")
    import numpy as np

    from model import loop_bench

    full, base, shape = quadratic_table()
    table = band_table.measure_lock(session_runner(full, []), loop_bench.TARGET)
    bench = loop_bench.Bench("tt")
    # the whole loop runs 0.1% slower than the table
    monkeypatch.setattr(bench, "oscillator_run", lambda name, band, vtune, stop: (band, {"vtune": vtune, "fb": None}))
    monkeypatch.setattr(bench, "frequency", lambda run, traces, start: 0.999 * base * 1.01 ** (run - 7) * shape(traces["vtune"]))
    monkeypatch.setattr(bench, "divider_delay", lambda times, traces: 100e-12)
    monkeypatch.setattr(loop_bench.measure, "crossings", lambda *args: np.array([1e-9]))
    fit = bench.fit_oscillator(table)
    assert fit["band"] == 7
    v_guess = band_table.lock_point(full, loop_bench.TARGET)[1]
    assert fit["v_guess"] == pytest.approx(v_guess, abs=1e-6)
    # the table's curve shifted down by the whole loop's 0.1% at the guess meets the target
    offset = 0.001 * shape(v_guess)
    roots = np.roots([-0.01, 0.03, 1 - offset - 10.0e9 / base])
    v_lock = 0.6 + min(roots, key=lambda root: abs(root - 0.1)).real
    assert fit["v_lock"] == pytest.approx(v_lock, abs=1e-6)
    assert fit["v_lock"] > 0.7
    assert fit["kvco"] == pytest.approx(base * (0.03 - 0.02 * (v_lock - 0.6)), rel=1e-4)

    # a lock band measured in part fails
    table.frequency_hz[7][0] = table.frequency_hz[7][1] = table.frequency_hz[7][3] = None
    with pytest.raises(BandTableError, match="every voltage"):
        bench.fit_oscillator(table)


def test_compare_gives_ppm_and_lock_point_shifts():
    print("comparison against a reference table")
    reference = linear_table(first=9.5e9, step=0.01, width=0.02)
    table = band_table.Table(frequency_hz=[list(row) for row in reference.frequency_hz], vce_peak_v=1.4)
    table.frequency_hz[3][1] *= 1 + 150e-6
    table.frequency_hz[9][4] *= 1 - 80e-6
    table.frequency_hz[12] = [None] * 5
    ppm, locks = band_table.compare(table, reference)
    assert len(ppm) == 75
    assert ppm[(3, 0.45)] == pytest.approx(150.0, abs=1e-6)
    assert ppm[(9, 0.9)] == pytest.approx(-80.0, abs=1e-6)
    assert max(ppm.values()) == pytest.approx(150.0, abs=1e-6)
    assert min(ppm.values()) == pytest.approx(-80.0, abs=1e-6)
    assert all(shift == pytest.approx(0.0, abs=1e-12) for _, shift, _ in locks.values())

    # a band 0.1% high needs (1 + 0.02 * 0.3467 / 0.6) * (1 - 1 / 1.001) / (0.02 / 0.6) = 0.0303 V less
    band, _ = band_table.lock_point(reference, 10.0e9)
    table.frequency_hz[band] = [value * 1.001 for value in reference.frequency_hz[band]]
    _, locks = band_table.compare(table, reference)
    assert band == 4
    assert locks["10g"][0] == 4
    assert locks["10g"][1] == pytest.approx(-0.030316, abs=2e-6)
    reference.frequency_hz[3][1] = None
    with pytest.raises(BandTableError, match="reference has no band 3"):
        band_table.compare(table, reference)


def test_parse_takes_out_the_trapezoidal_lag():
    log = "f_b0_300 = 9.9870e9\nvce_peak_v = 1.4\n"
    table = band_table.parse(log, bands=[0], vtunes=[0.3])
    assert table.frequency_hz[0][0] == pytest.approx(1e10, rel=2e-4)

