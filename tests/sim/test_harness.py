"""Loop harness tests"""

import re

import numpy as np
import pytest

from sim.harness import (POWER_UP_CHECK, POWER_UP_RAMP, POWER_UP_STOP, POWER_UP_TURN_ON_STEP, TAILS, BenchError,
                         band_bits, deck_params, fastest_turn_on, power_up_phases, power_up_text, ramp_value,
                         raw_point, read_raw, reference_commands, set_params, source_corners, source_value)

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


def test_set_params_rewrites_and_refuses_unknown():
    deck = "title\n.param t_ref=1 v_tune=0.6\nr1 a b 1k\n"
    text = set_params(deck, {"v_tune": 0.45})
    assert ".param t_ref=1 v_tune=0.45" in text
    with pytest.raises(BenchError):
        set_params(deck, {"missing": 1})


def test_band_bits():
    assert band_bits(9) == {"b0": 1, "b1": 0, "b2": 0, "b3": 1}
    assert band_bits(6) == {"b0": 0, "b1": 1, "b2": 1, "b3": 0}


def test_set_params_rewrites_each_name_and_refuses_a_missing_one():
    deck = "title\n.param v_lock=0.7\n.param o0=0 o1=-20p\nr1 a b 1k\n"
    text = set_params(deck, {"v_lock": 0.584, "o1": -2e-11})
    assert ".param v_lock=0.584\n" in text and ".param o0=0 o1=-2e-11\n" in text
    with pytest.raises(BenchError):
        set_params(deck, {"v_tune": 0.6})


# power-up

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


def test_ramp_value_rises_with_the_supplies():
    assert ramp_value("{vcc}") == f"pwl(0 0 {POWER_UP_RAMP:.9g} {{vcc}})"
    assert ramp_value("0.6") == f"pwl(0 0 {POWER_UP_RAMP:.9g} 0.6)"


def test_power_up_ramps_from_zero_in_one_run():
    text = power_up_text(DECK)
    assert re.search(r"^vcc vcc 0 pwl\(0 0 1e-06 \{vcc\}\)$", text, flags=re.M)
    assert re.search(r"^vrun run_src 0 dc 0$", text, flags=re.M)
    assert re.search(r"^vrefp ref_p_src 0 dc 0.45$", text, flags=re.M)
    assert re.search(r"^rl_a outp mid 1m$", text, flags=re.M)
    assert ".options method=gear" in text and ".tran" not in text
    assert "vhold_1 vtune 0 pwl(0 0 1e-06 {v_start})" in text
    assert control_block(text) == [f"tran 2e-09 {POWER_UP_STOP:.9g} 0 2.5e-08 uic", "set filetype=binary",
                                   "write power_up.raw"]


def test_power_up_records_every_point():
    recorded = control_block(power_up_text(DECK, record=["v(a)", "@n.x[ids]"]))
    assert recorded[0] == "save all v(a) @n.x[ids]"
    assert recorded[1].startswith("tran 2e-09 ")
    assert recorded[2] == "wrdata power_up_record.txt v(a) @n.x[ids]"


def test_power_up_phases_narrow_the_step_between_the_wake_and_the_tails():
    phases = power_up_phases(2.5)
    assert [phase["step"] for phase in phases] == [4e-9, POWER_UP_TURN_ON_STEP, 25e-9]
    assert phases[0]["until"] == [["v(vdd)", 0.25]]
    assert len(phases[1]["until"]) == len(TAILS)
    assert phases[1]["until"][0][1] == pytest.approx(0.2)
    assert phases[0]["by"] == phases[1]["by"] == POWER_UP_CHECK
    assert "until" not in phases[2]


TEN_CYCLE = """* ten cycles
.param vdd=1.2
.param t_ref=5.96068211904e-09 t_stop=3.86073164747e-08 t_max=3e-12
vrefp ref_p_src 0 pulse(0.45 0.75 {t_ref-50p} 100p 100p 1.5n 3.2n)
vrefn ref_n_src 0 pulse(0.75 0.45 {t_ref-50p} 100p 100p 1.5n 3.2n)
vrst rst_src 0 pwl(0 {vdd} {t_ref-1.6n} {vdd} {t_ref-1.5n} 0)
"""


def test_source_value_reads_numbers_and_expressions():
    params = deck_params(TEN_CYCLE)
    assert params["t_ref"] == 5.96068211904e-09 and params["vdd"] == 1.2
    assert source_value("100p", params) == pytest.approx(1e-10)
    assert source_value("{t_ref-1.6n}", params) == pytest.approx(5.96068211904e-09 - 1.6e-9, abs=1e-24)
    assert source_value("{vdd*0.5}", params) == 0.6
    with pytest.raises(BenchError):
        source_value("{unknown+1}", params)


def test_reference_commands_give_the_sources_and_every_corner():
    t_ref, stop = 5.96068211904e-09, 3.86073164747e-08
    lines = reference_commands(TEN_CYCLE, 3e-9, stop)
    alters = [line for line in lines if line.startswith("alter")]
    assert alters[0].startswith("alter @vrefp[pulse] = [ 0.45 0.75 5.91068211904")
    assert alters[2].startswith("alter @vrst[pwl] = [ 0.0 1.2 4.36068211904")
    corners = [float(line.split()[1]) for line in lines if line.startswith("breakpoint")]
    assert corners == sorted(corners) and corners[0] == pytest.approx(t_ref - 1.6e-9)
    assert corners[2] == pytest.approx(t_ref - 50e-12)
    # ten whole pulses and the next one's first two corners fit before the stop
    assert len(corners) == 2 + 4 * 10 + 2
    assert all(3e-9 < corner < stop for corner in corners)


def test_source_corners_of_a_pulse_repeat_each_period():
    corners = source_corners("pulse", [0, 1, 1e-9, 1e-10, 1e-10, 1e-9, 3e-9], 0.0, 5e-9)
    assert corners == pytest.approx([1e-9, 1.1e-9, 2.1e-9, 2.2e-9, 4e-9, 4.1e-9])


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
