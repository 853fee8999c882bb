"""Power-up bench and band table tests"""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import tuning
from sim import ngspice
from sim.harness import TAIL_DROP, TAILS, BenchError
from sim.powerup_bands import Outcome, cell, failure_text, stretch_failure, table_text
from sim.powerup_bench import RECORD, SINKS, lock_estimate, sink_vector, tails_check

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_failure_text_reads_the_stuck_device():
    message = ("doAnalyses: TRAN:  Timestep too small; time = 1.25e-06, timestep = 5e-21: trouble with "
               "xpll.xout.xqt:npn13g2_nx_vbic-instance q.xpll.xout.xqt.qnpn13g2")
    assert failure_text(message) == "time step too small at 1.250 us in xpll.xout.xqt"
    assert failure_text(message.replace("1.25e-06", "1.5e-07"), start=1.1e-6) == \
        "time step too small at 1.250 us in xpll.xout.xqt"
    assert failure_text("ngspice exited 1 on deck.sp\nmore") == "ngspice exited 1 on deck.sp"


def test_stretch_failure_reads_the_log_of_the_stretch(tmp_path):
    bench = SimpleNamespace(workdir=tmp_path, power_up_stretch="power_up_turn_on", power_up_start=1.03e-6)
    (tmp_path / "power_up_turn_on.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 5e-21: trouble with "
        "xpll.xbias.xqswitch:npn13g2_nx_vbic-instance q.xpll.xbias.xqswitch.qnpn13g2\n")
    error = ngspice.SpiceError("ngspice exited 1 on power_up_turn_on.sp")
    assert stretch_failure(bench, error) == \
        "time step too small at 1.130 us in xpll.xbias.xqswitch (power_up_turn_on)"
    (tmp_path / "power_up_turn_on.log").write_text("no such vector\n")
    assert stretch_failure(bench, error) == "ngspice exited 1 on power_up_turn_on.sp (power_up_turn_on)"


def test_table_lists_every_band_and_corner():
    outcomes = [Outcome("tt", band, {"ramp": 10.0, "settle": 20.0}, (1.03e-6, 1.185e-6, 0.9e-9, "xpll.xout.eet"))
                for band in range(16)]
    outcomes[3] = Outcome("tt", 3, {"ramp": 7.0}, None, "time step too small at 1.250 us in xpll.xout.xqt (power_up_ramp)")
    text = table_text(outcomes, "abc1234")
    assert "at commit abc1234" in text
    assert "15 of 16 power-ups started." in text
    assert "| band | tt |" in text
    assert "| 0 | started, 30 s; fine steps 1.030 to 1.185 us, e-fold 0.90 ns (xout.eet) |" in text
    assert "| 3 | failed after 7 s: time step too small at 1.250 us in xpll.xout.xqt (power_up_ramp) |" in text
    assert cell(outcomes[0]).startswith("started")


@pytest.mark.parametrize("corner, expected", [
    ("tt", {"10g": 6, "10g3125": 10}),
    ("ss_hot", {"10g": 11, "10g3125": 14}),
    ("ff_cold", {"10g": 1, "10g3125": 5}),
])
def test_lock_estimate_agrees_with_the_whole_table(corner, expected):
    table = tuning.load(CASES / f"band_table_{corner}.json")
    for output, fref in {"10g": 312.5e6, "10g3125": 322.265625e6}.items():
        band, vtune = lock_estimate(table, 32 * fref)
        whole_band, whole_vtune = tuning.lock_point(table, 32 * fref)
        assert band == whole_band == expected[output]
        assert vtune == pytest.approx(whole_vtune, abs=0.03)


def test_lock_estimate_needs_the_side_points():
    table = tuning.load(CASES / "band_table_tt.json")
    table.frequency_hz[15][tuning.VTUNE.index(0.75)] = None
    with pytest.raises(tuning.BandTableError, match="band 15 was not measured at 0.75 V"):
        lock_estimate(table, 10e9)


def test_tails_check_counts_settled_tails_and_sinks():
    vcc = 2.5
    times = np.linspace(2.975e-6, 16e-6, 200)
    traces = {f"v({tail})": np.full_like(times, TAIL_DROP * vcc) for tail in TAILS}
    traces.update({sink_vector(name): np.full_like(times, design) for name, design in SINKS.items()})
    assert set(traces) == set(RECORD)
    lines, settled, worst = tails_check(times, traces, vcc)
    assert (len(lines), settled, worst) == (20, 20, 1.0)

    # one tail still 3% low at the check, one sink at a third of its design current
    traces[f"v({TAILS[0]})"] = np.where(times < 3.5e-6, 0.97, 1.0) * TAIL_DROP * vcc
    traces[sink_vector("cp")] = np.full_like(times, 20e-6 / 3)
    lines, settled, worst = tails_check(times, traces, vcc)
    assert settled == 18
    assert worst == pytest.approx(0.97)
    assert lines[0].endswith("not settled") and lines[17].endswith("not settled")


def test_tails_check_needs_the_check_time():
    times = np.linspace(4e-6, 16e-6, 10)
    traces = {name: np.ones_like(times) for name in RECORD}
    with pytest.raises(BenchError, match="not over 3 us"):
        tails_check(times, traces, 2.5)
