"""Model bench tests"""

import json
import re
import types
from pathlib import Path

import numpy as np
import pytest

from model import model_bench
from model.loop import Loop
from model.loop_bench import set_params
from model.model_bench import BandTable, BenchError

CASES = Path(__file__).parent / "cases"


def fake_band_table():
    """Stand-in for model.band_table on the hand-written case, piecewise linear."""
    data = json.loads((CASES / "band_table_case.json").read_text())
    vtune = np.array(data["vtune_v"])
    rows = np.array(data["frequency_hz"], dtype=float)
    module = types.SimpleNamespace()
    module.measure = lambda bench: rows
    module.overlap_pct = lambda table: 42.0
    module.kvco = lambda table, band, v: float(np.interp(v, (vtune[:-1] + vtune[1:]) / 2,
                                                          np.diff(table[band]) / np.diff(vtune)))

    def lock_point(table, target):
        choices = [(abs(np.interp(target, row, vtune) - 0.6), band, float(np.interp(target, row, vtune)))
                   for band, row in enumerate(table) if row[0] <= target <= row[-1]]
        _, band, v = min(choices)
        return band, v

    module.lock_point = lock_point
    return module


def plan_loop(**changes):
    values = dict(i_up=400e-6, i_down=400e-6, kvco=270e6, n=32, fref=312.5e6, r0=4.3e3,
                  c0=43.2e-12, c1=1.1e-12, r3=4e3, c3=0.4e-12, c_vtune=0.6e-12)
    values.update(changes)
    return Loop(**values)


def test_worst_bandwidth_picks_the_edge_nearest_a_limit_in_either_order():
    assert model_bench.worst_bandwidth([4.5e6, 3.4e6, 5.5e6]) == 3.4e6
    assert model_bench.worst_bandwidth([5.8e6, 3.4e6]) == 5.8e6
    assert model_bench.worst_bandwidth([3.4e6, 5.8e6]) == 5.8e6
    assert model_bench.worst_bandwidth([2.0e6, 6.5e6]) == 2.0e6
    with pytest.raises(BenchError):
        model_bench.worst_bandwidth([])


def test_zone_cases_scale_with_vdd():
    cases = np.array(model_bench.zone_cases(1.2))
    expected = [(0.4, 0.3), (0.4, 0.5), (0.6, 0.5), (0.6, 0.7), (0.8, 0.7), (0.8, 0.9)]
    assert cases == pytest.approx(np.array(expected))
    low = model_bench.zone_cases(1.14)
    assert low[-1] == pytest.approx((0.76, 0.9))
    assert low[2] == pytest.approx((0.57, 0.475))


def test_lock_time_is_zero_in_lock_and_grows_with_the_error():
    loop = plan_loop()
    assert model_bench.lock_time(loop, 0.0, 0.0) == 0.0
    small = model_bench.lock_time(loop, 50e-12, 0.0)
    large = model_bench.lock_time(loop, 1e-9, 0.0)
    assert 0 < small < large < 2e-6
    late = model_bench.lock_time(loop, 0.0, 27e6)
    early = model_bench.lock_time(loop, 0.0, -27e6)
    assert late == pytest.approx(early, rel=0.05)
    assert late > small


def test_lock_time_fails_when_the_loop_never_locks():
    with pytest.raises(BenchError):
        model_bench.lock_time(plan_loop(kvco=-270e6), 10e-12, 0.0)


def test_frequency_step_integrates_kvco():
    module = types.SimpleNamespace(kvco=lambda table, band, v: 200e6 + 100e6 * v)
    table = BandTable(module, None)
    # integral of 200e6 + 100e6 v from 0.5 to 0.7
    assert table.frequency_step(3, 0.5, 0.7) == pytest.approx(200e6 * 0.2 + 50e6 * (0.49 - 0.25))
    assert table.frequency_step(3, 0.7, 0.5) == pytest.approx(-(200e6 * 0.2 + 50e6 * 0.24))
    with pytest.raises(BenchError):
        BandTable(types.SimpleNamespace(kvco=lambda table, band, v: -1.0), None).kvco(3, 0.6)


def test_missing_modules_fail(monkeypatch):
    def missing(name):
        raise ModuleNotFoundError(name)

    monkeypatch.setattr(model_bench.importlib, "import_module", missing)
    with pytest.raises(BenchError):
        model_bench.band_table_module()
    with pytest.raises(BenchError):
        model_bench.jitter_module()


def canned_logs():
    return {
        "pump_charge.sp": (CASES / "pump_charge_tt.log").read_text(),
        "vtune_cap.sp": (CASES / "vtune_cap_tt.log").read_text(),
        "filter_values.sp": "r0 = 4301\nr3 = 4001\nc0 = 4.32e-11\nc1 = 1.1e-12\nc3 = 4.07e-13\n",
        "pump_current.sp": "i_up = 3.94e-4\ni_down = 3.94e-4\n",
    }


def run_main(monkeypatch, capsys, jitter=True, random=lambda vtune: 0.4 + vtune / 10, pump_cold_wake=0.4e-6):
    logs = canned_logs()

    def simulate(self, name, deck, values=None):
        self.cpu[name] = 1.0
        return logs[deck]

    def fake_jitter():
        if not jitter:
            raise BenchError("the jitter estimates (model.jitter) are missing")
        return types.SimpleNamespace(
            random_jitter=lambda bench, loop, lock: {"random_jitter_ps": random(lock[1]), "vco": 0.3},
            deterministic_jitter=lambda bench, loop, lock: {"deterministic_jitter_ps": 1.1, "pump": 0.5})

    # the canned tt loop locks well inside 1000 cycles
    monkeypatch.setattr(model_bench, "MODEL_CYCLES", 1000)
    monkeypatch.setattr(model_bench.ModelBench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "band_table_module", fake_band_table)
    monkeypatch.setattr(model_bench, "jitter_module", fake_jitter)
    monkeypatch.setattr(model_bench, "wake_figures", lambda bench: {
        "bias_settle": 0.8e-6, "taps_settle": 0.9e-6, "pump_cold_wake": pump_cold_wake,
        "pump_standby_wake": 10e-9})
    code = model_bench.main(["--corner", "tt"])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


def test_bench_prints_every_row_from_canned_runs(monkeypatch, capsys):
    code, figures = run_main(monkeypatch, capsys)
    assert code == 0
    for name in ("vtune_10g_v", "vtune_10g3125_v", "band_overlap_pct", "bandwidth_mhz",
                 "phase_margin_deg", "output_swing_mv", "relock_us", "cold_lock_us",
                 "random_jitter_ps", "deterministic_jitter_ps"):
        assert name in figures
    assert figures["band_10g"] == 6 and figures["band_10g_lower"] == 5 and figures["band_10g_upper"] == 7
    assert figures["output_swing_mv"] == pytest.approx(574.319)
    assert 3 < figures["bandwidth_mhz"] < 7
    assert 40 < figures["phase_margin_deg"] < 70
    # the preset alone takes 80 reference cycles, and the search 5 x 256
    assert 80 / 322.265625e6 * 1e6 < figures["relock_us"] < 1.5
    assert (384 + 64 + 1280 + 80) / 322.265625e6 * 1e6 < figures["cold_lock_us"] < 8
    assert figures["bias_settle_us"] == pytest.approx(0.8)
    assert figures["bias_wait_us"] == pytest.approx(384 / 322.265625, rel=1e-5)
    assert figures["pump_cold_wake_us"] == pytest.approx(0.4)
    # the worse output's jitter, the higher lock point here
    assert figures["random_jitter_ps"] == pytest.approx(0.4 + figures["vtune_10g3125_v"] / 10)


def test_bench_fails_without_the_jitter_estimates(monkeypatch, capsys):
    code, figures = run_main(monkeypatch, capsys, jitter=False)
    assert code == 1
    assert "random_jitter_ps" not in figures
    assert "bandwidth_mhz" in figures


def test_lock_time_reports_the_tuning_swing():
    swing = []
    model_bench.lock_time(plan_loop(), 0.0, 27e6, swing=swing)
    # 27 MHz at 270 MHz/V settles 0.1 V away, with some overshoot
    assert 0.1 < swing[0] < 0.2


def test_bench_keeps_the_worse_output_in_either_order(monkeypatch, capsys):
    _, higher = run_main(monkeypatch, capsys, random=lambda vtune: 0.4 + vtune / 10)
    _, lower = run_main(monkeypatch, capsys, random=lambda vtune: 0.4 + (1 - vtune) / 10)
    assert higher["random_jitter_ps"] == pytest.approx(0.4 + higher["vtune_10g3125_v"] / 10)
    assert lower["random_jitter_ps"] == pytest.approx(0.4 + (1 - lower["vtune_10g_v"]) / 10)
    assert higher["random_jitter_vco"] == 0.3


def test_set_params_rewrites_each_name_and_refuses_a_missing_one():
    deck = "title\n.param v_lock=0.7\n.param o0=0 o1=-20p\nr1 a b 1k\n"
    text = set_params(deck, {"v_lock": 0.584, "o1": -2e-11})
    assert ".param v_lock=0.584\n" in text and ".param o0=0 o1=-2e-11\n" in text
    with pytest.raises(BenchError):
        set_params(deck, {"v_tune": 0.6})


def test_kvco_spread_pools_the_output_bands():
    gains = {(3, 0.3): 300e6, (3, 0.9): 250e6, (4, 0.3): 330e6, (4, 0.9): 220e6}
    table = types.SimpleNamespace(kvco=lambda band, vtune: gains[(band, vtune)])
    assert model_bench.kvco_spread(table, [3, 4, 4], points=(0.3, 0.9)) == pytest.approx(1.5)
    assert model_bench.kvco_spread(table, [3], points=(0.3, 0.9)) == pytest.approx(1.2)


def rtl_parameter(path, name):
    text = (Path(__file__).parent.parent / "rtl" / path).read_text()
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert match, f"{name} not found in {path}"
    return int(match.group(1))


def test_sequencer_waits_match_the_logic():
    assert model_bench.BIAS_WAIT_CYCLES == 4 * rtl_parameter("tauwake_ctrl.sv", "BIAS_CYCLES")
    assert model_bench.VCO_CYCLES == 4 * rtl_parameter("sequencer.sv", "VCO_CYCLES")
    assert model_bench.PRESET_CYCLES == 4 * rtl_parameter("sequencer.sv", "PRESET_CYCLES")


def test_cold_lock_waits_for_a_late_pump(monkeypatch, capsys):
    _, prompt = run_main(monkeypatch, capsys)
    _, late = run_main(monkeypatch, capsys, pump_cold_wake=9e-6)
    assert prompt["cold_lock_us"] < 9.8 < late["cold_lock_us"]
