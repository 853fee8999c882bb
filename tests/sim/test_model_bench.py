"""Model bench tests"""

from pathlib import Path

import pytest

from model import lock, tuning
from model.noise import JitterError
from sim import model_bench

CASES = Path(__file__).resolve().parents[1] / "cases"


def case_table(bench):
    """The hand-written band table case in place of a measured one."""
    return tuning.load(CASES / "band_table_case.json")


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

    def random_jitter(bench, loop, lock_point):
        if not jitter:
            raise JitterError("no kick run")
        return {"random_jitter_ps": random(lock_point[1]), "vco": 0.3}

    # the canned tt loop locks well inside 1000 cycles
    monkeypatch.setattr(lock, "MODEL_CYCLES", 1000)
    monkeypatch.setattr(model_bench.ModelBench, "simulate", simulate)
    monkeypatch.setattr(model_bench.band_table, "measure", case_table)
    monkeypatch.setattr(model_bench.noise_runs, "random_jitter", random_jitter)
    monkeypatch.setattr(model_bench.noise_runs, "deterministic_jitter",
                        lambda bench, loop, lock_point: {"deterministic_jitter_ps": 1.1, "pump": 0.5})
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


def test_bench_fails_when_the_jitter_runs_fail(monkeypatch, capsys):
    code, figures = run_main(monkeypatch, capsys, jitter=False)
    assert code == 1
    assert "random_jitter_ps" not in figures
    assert "bandwidth_mhz" in figures


def test_bench_keeps_the_worse_output_in_either_order(monkeypatch, capsys):
    _, higher = run_main(monkeypatch, capsys, random=lambda vtune: 0.4 + vtune / 10)
    _, lower = run_main(monkeypatch, capsys, random=lambda vtune: 0.4 + (1 - vtune) / 10)
    assert higher["random_jitter_ps"] == pytest.approx(0.4 + higher["vtune_10g3125_v"] / 10)
    assert lower["random_jitter_ps"] == pytest.approx(0.4 + (1 - lower["vtune_10g_v"]) / 10)
    assert higher["random_jitter_vco"] == 0.3


def test_cold_lock_waits_for_a_late_pump(monkeypatch, capsys):
    _, prompt = run_main(monkeypatch, capsys)
    _, late = run_main(monkeypatch, capsys, pump_cold_wake=9e-6)
    assert prompt["cold_lock_us"] < 9.8 < late["cold_lock_us"]
