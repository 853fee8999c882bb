"""Band table run tests"""

import json
import math
import re

import pytest

from model import tuning
from model.tuning import VTUNE, BandTableError
from sim import band_table, ngspice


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


def test_parse_reads_every_point(linear_table):
    print("parsing a full log")
    table = linear_table()
    parsed = band_table.parse(log_of(table), "tt")
    assert parsed.frequency_hz[7][2] == pytest.approx(table.frequency_hz[7][2], rel=1e-9)
    assert parsed.frequency_hz[0][0] == pytest.approx(9.5e9, rel=1e-9)
    assert parsed.vce_peak_v == pytest.approx(1.45)


def test_parse_fails_on_a_missing_point(linear_table):
    with pytest.raises(BandTableError, match="missing"):
        band_table.parse(log_of(linear_table(), skip="f_b15_900"))


def test_parse_fails_on_garbled_lines(linear_table):
    full = log_of(linear_table())
    line = next(line for line in full.splitlines() if line.startswith("f_b3_450 ="))
    for garbled in ("f_b3_450 = nan", "f_b3 450 = 9.9e9", "f_b3_450 = 9.9e9 GHz", "f_b3_450 = 12",
                    "f_b3_450 = 9.9e9\nf_b3_450 = 9.9e9", "f_b3_450 = 9.9e9\nf_b16_300 = 9.9e9",
                    "f_b3_450 = 9.9e9\nf_b2_500 = 9.9e9"):
        with pytest.raises(BandTableError):
            band_table.parse(full.replace(line, garbled))


def test_parse_fails_without_the_vce_peak(linear_table):
    text = log_of(linear_table()).replace("vce_peak_v = 1.45\n", "")
    with pytest.raises(BandTableError, match="vce_peak_v"):
        band_table.parse(text)


def test_write_and_load_round_trip(tmp_path, linear_table):
    table = linear_table()
    path = tmp_path / "table.json"
    band_table.write(table, path, "python3 -m sim.band_table --corner tt --write x.json")
    data = json.loads(path.read_text())
    assert list(data)[:3] == ["generated_by", "deck", "corner"]
    assert data["deck"] == "benches/band_table.sp"
    loaded = tuning.load(path)
    assert loaded.frequency_hz == table.frequency_hz
    assert loaded.vce_peak_v == table.vce_peak_v


def test_load_fails_on_a_short_or_broken_file(tmp_path, linear_table):
    table = linear_table()
    path = tmp_path / "table.json"
    band_table.write(table, path)
    data = json.loads(path.read_text())
    data["frequency_hz"] = data["frequency_hz"][:15]
    path.write_text(json.dumps(data))
    with pytest.raises(BandTableError):
        tuning.load(path)
    path.write_text("{\"corner\": ")
    with pytest.raises(BandTableError):
        tuning.load(path)
    with pytest.raises(BandTableError):
        tuning.load(tmp_path / "missing.json")


def test_measure_runs_the_deck_through_a_runner(linear_table):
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


def test_parse_takes_exactly_the_requested_points(linear_table):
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
    text = (ngspice.ROOT / band_table.DECK).read_text()
    deck = band_table.session_deck(text, [3, 12], (0.3, 0.9))
    assert re.search(r"(?m)^\s*foreach band 3 12$", deck)
    assert re.search(r"(?m)^\s*foreach mv 300 900$", deck)
    with pytest.raises(BandTableError):
        band_table.session_deck(text, [3], (0.5,))
    with pytest.raises(BandTableError):
        band_table.session_deck(text, [16], (0.3,))
    with pytest.raises(BandTableError, match="loop"):
        band_table.session_deck(text.replace("foreach mv", "foreach millivolt"), [3], (0.3,))


def test_model_table_measures_the_ends_then_the_candidates(linear_table):
    print("model-bench table from two sessions")
    full = linear_table(first=9.5e9, step=0.009, width=0.02)
    sessions = []
    table = band_table.measure(session_runner(full, sessions))
    assert sessions[0] == (list(range(16)), [0.3, 0.9])
    candidates = [band for band in range(16) for target in tuning.TARGETS.values()
                  if full.frequency_hz[band][0] <= target <= full.frequency_hz[band][-1]]
    assert sessions[1] == (sorted(set(candidates)), [0.45, 0.6, 0.75])
    assert len(sessions) == 2
    assert table.cpu_seconds == 20.0
    assert tuning.overlap_pct(table) == pytest.approx(tuning.overlap_pct(full), rel=1e-6)
    for target in tuning.TARGETS.values():
        band, vtune = tuning.lock_point(table, target)
        assert (band, vtune) == pytest.approx(tuning.lock_point(full, target), rel=1e-6)
        assert tuning.kvco(table, band, vtune) == pytest.approx(tuning.kvco(full, band, vtune))
    unmeasured = next(band for band in range(16) if band not in candidates)
    assert table.frequency_hz[unmeasured][2] is None
    with pytest.raises(BandTableError, match="every voltage"):
        tuning.kvco(table, unmeasured, 0.6)


def test_loop_table_brackets_the_target_in_either_band(linear_table):
    print("loop-bench table picks the band nearest the centre")
    full = linear_table(first=9.5e9, step=0.01, width=0.02)
    low = full.frequency_hz[5][0]
    # 0.70 V in band 5 beats 0.40 V in band 6, and 0.55 V in band 6 beats 0.85 V in band 5
    for target, expected in ((low * (1 + 0.02 * 0.4 / 0.6), 5), (low * (1 + 0.02 * 0.55 / 0.6), 6)):
        sessions = []
        table = band_table.measure_lock(session_runner(full, sessions), target)
        assert sessions == [([3, 7, 11, 15], [0.6]), ([4, 5, 6], [0.6]), ([5, 6], [0.3, 0.45, 0.75, 0.9])]
        band, vtune = tuning.lock_point(table, target)
        assert band == expected
        assert (band, vtune) == pytest.approx(tuning.lock_point(full, target), rel=1e-6)
        assert table.curve(band) == pytest.approx(full.frequency_hz[band], rel=1e-9)
        with pytest.raises(BandTableError, match="every voltage"):
            table.curve(7)
        with pytest.raises(BandTableError, match="band 9 was not measured"):
            table.curve(9)


def test_loop_table_at_the_ends_of_the_bands(linear_table):
    full = linear_table(first=9.5e9, step=0.01, width=0.02)
    sessions = []
    table = band_table.measure_lock(session_runner(full, sessions), full.frequency_hz[0][1])
    assert [bands for bands, _ in sessions] == [[3, 7, 11, 15], [0, 1, 2], [0]]
    assert tuning.lock_point(table, full.frequency_hz[0][1]) == (0, pytest.approx(0.45))
    sessions = []
    band_table.measure_lock(session_runner(full, sessions), full.frequency_hz[15][3])
    assert [bands for bands, _ in sessions] == [[3, 7, 11, 15], [12, 13, 14], [15]]
    sessions = []
    # just above band 11's middle point, clear of the printed digits' rounding
    band_table.measure_lock(session_runner(full, sessions), full.frequency_hz[11][2] * (1 + 1e-7))
    assert [bands for bands, _ in sessions] == [[3, 7, 11, 15], [12, 13, 14], [11, 12]]


def test_loop_table_fails_when_bands_do_not_rise(linear_table):
    full = linear_table()
    target = full.frequency_hz[5][2]
    full.frequency_hz[5], full.frequency_hz[6] = full.frequency_hz[6], full.frequency_hz[5]
    with pytest.raises(BandTableError, match="rise"):
        band_table.measure_lock(session_runner(full, []), target)


def test_write_and_load_keep_unmeasured_points(tmp_path, linear_table):
    table = linear_table()
    table.frequency_hz[4][2] = None
    path = tmp_path / "table.json"
    band_table.write(table, path)
    assert "null" in path.read_text()
    loaded = tuning.load(path)
    assert loaded.frequency_hz[4][2] is None
    assert loaded.frequency_hz[4][1] == table.frequency_hz[4][1]


def quadratic_table(band=7, vtune_10g=0.7):
    """Bands 1% apart on f = f0 (1 + 0.03 (v - 0.6) - 0.01 (v - 0.6)^2), band holding 10 GHz at vtune_10g."""

    def shape(vtune):
        return 1 + 0.03 * (vtune - 0.6) - 0.01 * (vtune - 0.6) ** 2

    base = 10.0e9 / shape(vtune_10g)
    rows = [[base * 1.01 ** (other - band) * shape(vtune) for vtune in VTUNE] for other in range(16)]
    return tuning.Table(frequency_hz=rows, vce_peak_v=1.4, corner="tt"), base, shape


def test_fit_oscillator_uses_the_measured_points(monkeypatch):
    print("oscillator fit from the loop-bench table")
    import numpy as np

    from sim import harness

    full, base, shape = quadratic_table()
    table = band_table.measure_lock(session_runner(full, []), harness.TARGET)
    bench = harness.Bench("tt")
    # the whole loop runs 0.1% slower than the table
    monkeypatch.setattr(bench, "oscillator_run", lambda name, band, vtune, stop: (band, {"vtune": vtune, "fb": None}))
    monkeypatch.setattr(bench, "frequency", lambda run, traces, start: 0.999 * base * 1.01 ** (run - 7) * shape(traces["vtune"]))
    monkeypatch.setattr(bench, "divider_delay", lambda times, traces: 100e-12)
    monkeypatch.setattr(harness.waveforms, "crossings", lambda *args: np.array([1e-9]))
    fit = bench.fit_oscillator(table)
    assert fit["band"] == 7
    v_guess = tuning.lock_point(full, harness.TARGET)[1]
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


def test_parse_takes_out_the_trapezoidal_lag():
    log = "f_b0_300 = 9.9870e9\nvce_peak_v = 1.4\n"
    table = band_table.parse(log, bands=[0], vtunes=[0.3])
    assert table.frequency_hz[0][0] == pytest.approx(1e10, rel=2e-4)
