"""Logic bench measurement tests"""

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bench  # noqa: E402
from harness import FLAGS, Harness, Miss, nearest_bands  # noqa: E402
from model.plant import BandTable  # noqa: E402

EXAMPLE = Path(__file__).resolve().parents[1] / "cases" / "band_table_example.json"


@pytest.fixture
def table():
    return BandTable.load(EXAMPLE)


class Word:
    def __init__(self, value, resolvable=True):
        self.value, self.is_resolvable = value, resolvable

    def to_unsigned(self):
        return self.value

    def __str__(self):
        return "x" * 8


def pack(flags, band, rdata, period_fs, pfd_edge_fs, run_edge_fs):
    word = run_edge_fs
    for value, width in ((pfd_edge_fs, 32), (period_fs, 32), (rdata, 8), (band, 4)):
        word = (word << width) | value
    for name in reversed(FLAGS):
        word = (word << 1) | int(name in flags)
    return word


def test_nearest_band_at_each_target(table):
    assert nearest_bands(table, 10.0e9) == {4}
    assert nearest_bands(table, 10.3125e9) == {8}
    middle = (table(10, 0.6) * table(11, 0.6)) ** 0.5
    assert nearest_bands(table, middle) == {10, 11}
    assert nearest_bands(table, 9.0e9) == {0}
    assert nearest_bands(table, 12.0e9) == {15}


def test_decode_unpacks_every_field(table):
    word = pack({"lock", "pfd_rst_first", "en_vco"}, 11, 0xA5, 3200000, 1600000, 7)
    harness = Harness(SimpleNamespace(observe=SimpleNamespace(value=Word(word))), table, 312.5e6)
    state = harness._decode()
    assert state["band"] == 11 and state["rdata"] == 0xA5
    assert (state["period_fs"], state["pfd_edge_fs"], state["run_edge_fs"]) == (3200000, 1600000, 7)
    assert state["lock"] and state["pfd_rst_first"] and state["en_vco"]
    assert not (state["pfd_rst"] or state["cal_fail"] or state["en_bias"] or state["at_end"])


def test_decode_refuses_unknown_bits(table):
    harness = Harness(SimpleNamespace(observe=SimpleNamespace(value=Word(0, resolvable=False))), table, 312.5e6)
    with pytest.raises(Miss):
        harness._decode()


def settling(table, frequencies, errors, live=None):
    harness = Harness(None, table, 312.5e6)
    harness.frequencies, harness.errors = list(frequencies), list(errors)
    harness.live = list(live) if live is not None else [True] * len(frequencies)
    harness.cycle = 100 + len(frequencies)
    return harness


def test_settled_counts_to_the_last_bad_cycle(table):
    target = 10e9
    frequencies = [target * 1.001] * 30 + [target] * 70
    errors = [0.0] * 50 + [20e-12] + [0.0] * 49
    harness = settling(table, frequencies, errors)
    assert harness.settled(100, target) == 51
    errors = [20e-12] * 10 + [0.0] * 90
    harness = settling(table, frequencies, errors)
    assert harness.settled(100, target) == 30
    harness = settling(table, [target] * 100, [0.0] * 100)
    assert harness.settled(100, target) == 0
    # a dark output or a detector held in reset is not settled, however right the tank is
    harness = settling(table, [target] * 100, [0.0] * 100, [False] * 40 + [True] * 60)
    assert harness.settled(100, target) == 40


def test_settled_misses_when_still_moving_or_short(table):
    target = 10e9
    harness = settling(table, [target] * 99 + [target * 1.0002], [0.0] * 100)
    with pytest.raises(Miss):
        harness.settled(100, target)
    harness = settling(table, [target] * 10, [0.0] * 10)
    with pytest.raises(Miss):
        harness.settled(50, target)


def test_release_phases(table):
    harness = Harness(None, table, 312.5e6)
    harness.releases, harness.run_rises = [0.5, 0.45], [0.0]
    harness.check_releases()
    for releases, rises in (([0.5, 0.1], [0.0]), ([0.9], [0.0]), ([0.5], [0.0, 0.5])):
        harness.releases, harness.run_rises = releases, rises
        with pytest.raises(Miss):
            harness.check_releases()


def test_watch_keeps_extremes_and_longest_flag_runs(table):
    harness = Harness(None, table, 312.5e6)
    harness.plant.set_vtune(0.6)
    harness._follow(SimpleNamespace(vt_hi=True, vt_lo=False))
    assert harness.extremes == {} and harness.flag_runs == {}
    harness.watch()
    for volts, high in ((0.7, True), (0.86, True), (0.8, False), (0.5, True)):
        harness.plant.volts = [volts, volts, volts + 0.1]
        harness._follow(SimpleNamespace(vt_hi=high, vt_lo=False))
    assert harness.extremes["c0"] == [0.5, 0.86]
    assert harness.extremes["vtune"] == [pytest.approx(0.6), pytest.approx(0.96)]
    assert harness.flag_runs == {"vt_hi": 2, "vt_lo": 0}


def report(tmp_path, cases):
    lines = ['<?xml version="1.0"?>', '<testsuites><testsuite name="cases">']
    for name, outcome in cases:
        inner = {"pass": "", "failure": "<failure message='x'/>", "error": "<error message='x'/>",
                 "skipped": "<skipped/>"}[outcome]
        lines.append(f'<testcase classname="cases" name="{name}">{inner}</testcase>')
    lines.append("</testsuite></testsuites>")
    path = tmp_path / "results.xml"
    path.write_text("\n".join(lines))
    return path


def test_outcomes_read_failures_errors_and_skips(tmp_path):
    path = report(tmp_path, [("a", "pass"), ("b", "failure"), ("c", "error"), ("d", "skipped")])
    assert bench.outcomes(path) == {"a": True, "b": False, "c": False, "d": False}


def test_outcomes_fail_on_a_missing_or_garbled_report(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.outcomes(tmp_path / "none.xml")
    (tmp_path / "cut.xml").write_text("<testsuites><testsuite><testcase name='a'>")
    with pytest.raises(bench.BenchError):
        bench.outcomes(tmp_path / "cut.xml")
    (tmp_path / "nameless.xml").write_text("<testsuites><testcase/></testsuites>")
    with pytest.raises(bench.BenchError):
        bench.outcomes(tmp_path / "nameless.xml")


def test_reset_figure(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps({"case": "x", "passed": True, "detail": ""}) + "\n" +
                    json.dumps({"reset_unknown_bits": 2, "bits": ["band[0]", "lock[0]"]}) + "\n")
    assert bench.reset_figure(path) == (2, ["band[0]", "lock[0]"])
    for text in ("", json.dumps({"case": "x"}) + "\n", "{not json\n",
                 json.dumps({"reset_unknown_bits": 3, "bits": ["a"]}) + "\n",
                 json.dumps({"reset_unknown_bits": "0", "bits": []}) + "\n"):
        path.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.reset_figure(path)
    with pytest.raises(bench.BenchError):
        bench.reset_figure(tmp_path / "none.jsonl")


def test_summary_counts_failed_cases_and_a_broken_reset_test():
    passed = {name: True for name in bench.CASES + (bench.RESET,)}
    lines = bench.summary(passed, 0, [])
    assert lines[-3:] == ["failures = 0", f"cases = {len(bench.CASES)}", "reset_unknown_bits = 0"]
    passed["drift"] = False
    passed["registers"] = False
    assert "failures = 2" in bench.summary(passed, 0, [])
    passed[bench.RESET] = False
    lines = bench.summary(passed, 1, ["lock[0]"])
    assert "failures = 3" in lines and "reset_unknown_bits = 1" in lines
    assert "misses: drift, registers, reset_outputs" in lines
