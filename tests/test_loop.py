"""Loop model tests"""

import numpy as np
import pytest

from model.loop import Loop, expm
from model.loop_bench import BenchError, band_bits, set_params


def plan_loop(**changes):
    values = dict(i_up=400e-6, i_down=400e-6, kvco=270e6, n=32, fref=312.5e6, r0=5.5e3,
                  c0=35e-12, c1=1.6e-12, r3=1e3, c3=0.4e-12, divider_delay=150e-12)
    values.update(changes)
    return Loop(**values)


def test_expm_known_answers():
    assert expm(np.array([[0.0, 1.0], [0.0, 0.0]])) == pytest.approx(np.array([[1.0, 1.0], [0.0, 1.0]]))
    assert expm(np.diag([-3.0, 2.0])) == pytest.approx(np.diag(np.exp([-3.0, 2.0])))


def test_second_order_crossover_and_margin():
    # tiny C1, C3 and R3 leave R0 and C0 alone: |L| = K |R0 + 1/(jw C0)| / w
    loop = plan_loop(c1=1e-16, c3=1e-16, r3=1.0, divider_delay=0.0)
    gain = 400e-6 * 270e6 / 32
    r0, c0 = 5.5e3, 35e-12
    crossover = np.sqrt((gain**2 * r0**2 + np.sqrt(gain**4 * r0**4 + 4 * gain**2 / c0**2)) / 2)
    frequencies = np.array([crossover / (2 * np.pi)])
    assert abs(loop.open_loop(frequencies)[0]) == pytest.approx(1.0, rel=0.01)
    _, margin = loop.bandwidth_and_margin()
    assert margin == pytest.approx(np.degrees(np.arctan(crossover * r0 * c0)), abs=0.3)


def test_plan_values_give_the_planned_loop():
    bandwidth, margin = plan_loop().bandwidth_and_margin()
    assert 3.5e6 < bandwidth < 5e6
    assert 55 < margin < 70


def test_late_feedback_raises_vtune_and_settles():
    errors, _, v_tune = plan_loop().step_response(100e-12, 400)
    assert v_tune[16] > 0
    assert abs(errors[-1]) < 0.1e-12


def test_wrong_sign_gain_diverges():
    errors, _, _ = plan_loop(kvco=-270e6).step_response(10e-12, 200)
    assert abs(errors[-1]) > 1e-9


def test_charge_is_conserved_without_gain():
    loop = plan_loop(kvco=0.0)
    _, _, v_tune = loop.step_response(20e-12, 200)
    per_cycle = 400e-6 * 20e-12 / loop.c_total
    assert v_tune[-1] - v_tune[-17] == pytest.approx(per_cycle, rel=1e-3)


def test_unequal_pump_currents_pick_by_sign():
    loop = plan_loop(i_up=500e-6, i_down=300e-6)
    assert loop.pump_charge(10e-12) == pytest.approx(5e-15)
    assert loop.pump_charge(-10e-12) == pytest.approx(-3e-15)


def test_frequency_offset_moves_the_error():
    fast, _, _ = plan_loop(kvco=0.0).step_response(0.0, 3, frequency_offset=1e6)
    # 1 MHz fast at 10 GHz advances the feedback by 100 ppm of each period
    assert fast[2] == pytest.approx(-2 * 1e6 / 10e9 * 3.2e-9, rel=1e-6)


def test_set_params_rewrites_and_refuses_unknown():
    deck = "title\n.param t_ref=1 v_tune=0.6\nr1 a b 1k\n"
    text = set_params(deck, {"v_tune": 0.45})
    assert ".param t_ref=1 v_tune=0.45" in text
    with pytest.raises(BenchError):
        set_params(deck, {"missing": 1})


def test_band_bits():
    assert band_bits(9) == {"b0": 1, "b1": 0, "b2": 0, "b3": 1}
    assert band_bits(6) == {"b0": 0, "b1": 1, "b2": 1, "b3": 0}


def test_log_check_tells_errors_from_figures():
    from model.spice import SpiceError, check_log
    check_log("error1_mv = 3.2\nerror = 0.1\n")
    with pytest.raises(SpiceError):
        check_log("Error: unknown subckt: xbias\n")
    with pytest.raises(SpiceError):
        check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_failed_run_reports_its_cpu(tmp_path):
    from model.spice import SpiceError, run
    with pytest.raises(SpiceError) as caught:
        run("broken deck\nx1 a b missing_subcircuit\n.op\n.end\n", tmp_path, "broken")
    assert caught.value.cpu >= 0.0
