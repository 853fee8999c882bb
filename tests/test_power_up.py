"""Power-up tests"""

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import band_table
from model.loop_bench import (POWER_UP_CHECK, POWER_UP_RAMP, POWER_UP_TURN_ON_STEP, TAIL_DROP,
                              TAILS, BenchError, fastest_turn_on, power_up_text, ramp_value,
                              raw_point, read_raw)
from model import spice
from model.powerup_bands import Outcome, cell, failure_text, stretch_failure, table_text
from model.powerup_bench import RECORD, SINKS, lock_estimate, sink_vector, tails_check

CASES = Path(__file__).parent / "cases"
DECK = """* power-up case
.param v_start=0.6 vcc=2.5 vdd=1.2
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vrun run_src 0 pwl(0 0 200p 0 250p {vdd})
vrefp ref_p_src 0 pulse(0.45 0.75 {t_ref-50p} 100p 100p 1.5n 3.2n)
rref ref_p_src ref 50
l_a outp mid 0.276n
.ic v(xpll.cp)={v_start} v(vtune)={v_start}
.options method=trap
.tran 3p 7n 0 3p
.control
run
.endc
.end
"""


def control_block(text):
    return re.search(r"^\.control\n(.*?)^\.endc", text, flags=re.S | re.M).group(1).splitlines()


def write_raw(path, names, rows, binary=True):
    header = ["Title: case", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() +
                         np.asarray(rows, dtype="<f8").tobytes())
    else:
        values = [f" {index}\t" + "\n\t".join(f"{value:.9e}" for value in row) for index, row in enumerate(rows)]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(values) + "\n")


def test_ramp_value_from_zero_and_midway():
    assert ramp_value("{vcc}", 0.0) == f"pwl(0 0 {POWER_UP_RAMP:.9g} {{vcc}})"
    assert ramp_value("{vcc}", 0.25 * POWER_UP_RAMP) == f"pwl(0 {{vcc*0.25}} {0.75 * POWER_UP_RAMP:.9g} {{vcc}})"
    assert ramp_value("0.6", 0.5 * POWER_UP_RAMP).startswith("pwl(0 {0.6*0.5} ")
    assert ramp_value("{vdd}", 2 * POWER_UP_RAMP) == "{vdd}"


def test_first_stretch_ramps_from_zero_and_stops_at_the_wake():
    text = power_up_text(DECK, stop=3e-6, step=4e-9, until=[("xpll.vb_cml", 0.5)])
    assert re.search(r"^vcc vcc 0 pwl\(0 0 1e-06 \{vcc\}\)$", text, flags=re.M)
    assert re.search(r"^vrun run_src 0 dc 0$", text, flags=re.M)
    assert re.search(r"^vrefp ref_p_src 0 dc 0.45$", text, flags=re.M)
    assert re.search(r"^rl_a outp mid 1m$", text, flags=re.M)
    assert ".options method=gear" in text and ".tran" not in text
    assert "vhold_1 vtune 0 pwl(0 0 1e-06 {v_start})" in text
    lines = control_block(text)
    assert lines[0] == "stop when v(xpll.vb_cml) > 0.5"
    assert lines[1] == "tran 2e-09 3e-06 0 4e-09 uic"
    assert lines[-1] == "write power_up.raw"


def test_later_stretch_holds_the_state_and_goes_on_with_the_ramp():
    state = {"xpll.cp": 0.6, "vtune": 0.6, "outp": 2.5}
    text = power_up_text(DECK, state, start=0.6e-6, stop=3e-6, step=POWER_UP_TURN_ON_STEP,
                         until=[("a", 0.2), ("b", 0.3)])
    assert re.search(r"^vcc vcc 0 pwl\(0 \{vcc\*0.6\} 4e-07 \{vcc\}\)$", text, flags=re.M)
    assert ".options noopiter" in text
    assert "+ v(outp)=2.5" in text
    lines = control_block(text)
    assert lines[0] == "stop when v(a) > 0.2 when v(b) > 0.3"
    assert lines[1] == f"tran {POWER_UP_TURN_ON_STEP / 2:g} 2.4e-06 0 {POWER_UP_TURN_ON_STEP:g}"
    assert not re.search(r"^\.ic v\(xpll\.cp\)=\{v_start\}", text, flags=re.M)


def test_last_stretch_keeps_its_end_and_records_from_the_check():
    state = {"outp": 2.5}
    plain = control_block(power_up_text(DECK, state, start=1.2e-6, stop=16e-6, step=25e-9))
    assert plain == ["tran 1.25e-08 1.48e-05 1.4675e-05 2.5e-08", "set filetype=binary", "write power_up.raw"]
    recorded = control_block(power_up_text(DECK, state, start=1.2e-6, stop=16e-6, step=25e-9,
                                           record=["v(a)", "@n.x[ids]"]))
    assert recorded[0] == "save all v(a) @n.x[ids]"
    assert recorded[1] == f"tran 1.25e-08 1.48e-05 {POWER_UP_CHECK - 1.2e-6 - 25e-9:.9g} 2.5e-08"
    assert recorded[2] == "wrdata power_up_record.txt v(a) @n.x[ids]"


def test_read_raw_binary_and_ascii(tmp_path):
    names = ["time", "v(a)", "v(q.x#ci)", "i(vcc)", "vdd#branch"]
    rows = [[0.0, 0.1, 0.2, 1e-3, 2e-3], [1e-9, 0.3, 0.4, 3e-3, 4e-3]]
    for binary in (True, False):
        path = tmp_path / f"case_{binary}.raw"
        write_raw(path, names, rows, binary)
        read_names, values = read_raw(path)
        assert read_names == names
        assert values == pytest.approx(np.array(rows))
        assert raw_point(path, -1) == {"time": 1e-9, "a": 0.3, "q.x#ci": 0.4}


def test_read_raw_rejects_short_files(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(BenchError, match="bytes for 2 points"):
        read_raw(path)


def test_fastest_turn_on_reads_the_exponential():
    times = np.arange(0, 40e-9, 0.25e-9)
    full = 0.4
    fast = 1e-6 * np.exp(times / 0.7e-9)
    slow = 1e-6 * np.exp(times / 5e-9)
    fold, which = fastest_turn_on(times, {"fast": np.minimum(fast, full), "slow": np.minimum(slow, full)}, full)
    assert which == "fast"
    assert fold == pytest.approx(0.7e-9, rel=1e-6)
    assert fastest_turn_on(times, {"flat": np.full_like(times, 0.3)}, full) == (float("inf"), None)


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
    error = spice.SpiceError("ngspice exited 1 on power_up_turn_on.sp")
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
    table = band_table.load(CASES / f"band_table_{corner}.json")
    for output, fref in {"10g": 312.5e6, "10g3125": 322.265625e6}.items():
        band, vtune = lock_estimate(table, 32 * fref)
        whole_band, whole_vtune = band_table.lock_point(table, 32 * fref)
        assert band == whole_band == expected[output]
        assert vtune == pytest.approx(whole_vtune, abs=0.03)


def test_lock_estimate_needs_the_side_points():
    table = band_table.load(CASES / "band_table_tt.json")
    table.frequency_hz[15][band_table.VTUNE.index(0.75)] = None
    with pytest.raises(band_table.BandTableError, match="band 15 was not measured at 0.75 V"):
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
