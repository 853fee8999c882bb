"""Loop harness tests"""

import re

import numpy as np
import pytest

from sim.harness import (POWER_UP_CHECK, POWER_UP_RAMP, POWER_UP_TURN_ON_STEP, BenchError, band_bits,
                         fastest_turn_on, power_up_text, ramp_value, raw_point, read_raw, set_params)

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
