"""Loop model tests"""

import numpy as np
import pytest

from model.loop import Loop, expm


def plan_loop(**changes):
    values = dict(i_up=400e-6, i_down=400e-6, kvco=270e6, n=32, fref=312.5e6, r0=5.5e3,
                  c0=35e-12, c1=1.6e-12, r3=1e3, c3=0.4e-12, divider_delay=150e-12)
    values.update(changes)
    return Loop(**values)


def test_expm_known_answers():
    assert expm(np.array([[0.0, 1.0], [0.0, 0.0]])) == pytest.approx(np.array([[1.0, 1.0], [0.0, 1.0]]))
    assert expm(np.diag([-3.0, 2.0])) == pytest.approx(np.diag(np.exp([-3.0, 2.0])))


def sampled_second_order(frequencies, r0=5.5e3, c0=35e-12, gain=400e-6, kvco=270e6):
    # impulse q into R0 + C0 advances the feedback by K q (R0 delta(t) + t / C0)
    period = 1 / 312.5e6
    k = kvco / (32 * 312.5e6)
    z = np.exp(2j * np.pi * np.asarray(frequencies) * period)
    return gain * k * (r0 / (z - 1) + period / c0 * z / (z - 1) ** 2)


def test_continuous_second_order_crossover():
    # tiny C1, C3 and R3 leave R0 and C0 alone: |L| = K |R0 + 1/(jw C0)| / w
    loop = plan_loop(c1=1e-16, c3=1e-16, r3=1.0, divider_delay=0.0)
    gain = 400e-6 * 270e6 / 32
    r0, c0 = 5.5e3, 35e-12
    crossover = np.sqrt((gain**2 * r0**2 + np.sqrt(gain**4 * r0**4 + 4 * gain**2 / c0**2)) / 2)
    frequencies = np.array([crossover / (2 * np.pi)])
    assert abs(loop.open_loop(frequencies)[0]) == pytest.approx(1.0, rel=0.01)


def test_sampled_second_order_known_answer():
    loop = plan_loop(c1=1e-16, c3=1e-16, r3=1.0, divider_delay=0.0)
    frequencies = np.array([1e5, 1e6, 3e6, 3e7])
    assert loop.open_loop_sampled(frequencies) == pytest.approx(sampled_second_order(frequencies), rel=1e-3)


def test_sampled_margin_known_answer():
    loop = plan_loop(c1=1e-16, c3=1e-16, r3=1.0, divider_delay=0.0)
    frequencies = np.logspace(5, 8, 200000)
    gain = sampled_second_order(frequencies)
    crossing = np.argmax(np.abs(gain) < 1.0)
    expected = 180.0 + np.degrees(np.angle(gain[crossing]))
    _, margin = loop.bandwidth_and_margin()
    assert margin == pytest.approx(expected, abs=0.1)

    # doubling the pump gain moves the crossover and the margin
    _, stronger = plan_loop(c1=1e-16, c3=1e-16, r3=1.0, divider_delay=0.0,
                            i_up=800e-6, i_down=800e-6).bandwidth_and_margin()
    assert stronger > margin + 3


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


# measured pump charge and tuning port

OFFSETS = np.array([-20, -10, -5, 0, 5, 10, 20]) * 1e-12


def curve_loop(slope=520e-6, zero=-4e-12, **changes):
    values = slope * (OFFSETS - zero)
    return plan_loop(charge_offsets=tuple(OFFSETS), charge_values=tuple(values), **changes)


def test_pump_gain_and_offset_from_a_straight_curve():
    loop = curve_loop()
    assert loop.pump_gain == pytest.approx(520e-6, rel=1e-6)
    assert loop.static_offset == pytest.approx(-4e-12, abs=1e-16)
    assert loop.pump_charge(0.0) == pytest.approx(0.0, abs=1e-22)
    assert loop.pump_charge(5e-12) == pytest.approx(520e-6 * 5e-12)


def test_pump_gain_reads_the_slope_at_the_zero_not_the_ends():
    # steep near zero, Icp further out, in both orders of the offsets
    values = np.array([-8.0, -3.0, -0.4, 2.6, 5.0, 7.6, 12.4]) * 1e-15
    loop = plan_loop(charge_offsets=tuple(OFFSETS), charge_values=tuple(values))
    reverse = plan_loop(charge_offsets=tuple(OFFSETS[::-1]), charge_values=tuple(values[::-1]))
    assert loop.pump_gain == pytest.approx(reverse.pump_gain)
    assert loop.pump_gain == pytest.approx(np.polyfit(OFFSETS[1:4], values[1:4], 1)[0])
    assert 1.3 < loop.pump_gain / 400e-6 < 1.5


def test_pump_charge_continues_at_the_pump_current_outside_the_curve():
    loop = curve_loop(i_up=500e-6, i_down=300e-6, zero=0.0)
    top = 520e-6 * 20e-12
    assert loop.pump_charge(120e-12) == pytest.approx(top + 500e-6 * 100e-12)
    assert loop.pump_charge(-120e-12) == pytest.approx(-top - 300e-6 * 100e-12)


def test_stronger_pump_gain_widens_the_loop():
    weak, _ = plan_loop().bandwidth_and_margin()
    strong, _ = curve_loop(slope=560e-6).bandwidth_and_margin()
    assert strong / weak == pytest.approx(1.4, rel=0.15)


def test_tuning_port_adds_to_c3():
    loop = plan_loop(kvco=0.0, c_vtune=0.8e-12)
    assert loop.c3_total == pytest.approx(1.2e-12)
    _, _, v_tune = loop.step_response(20e-12, 200)
    per_cycle = 400e-6 * 20e-12 / (35e-12 + 1.6e-12 + 1.2e-12)
    assert v_tune[-1] - v_tune[-17] == pytest.approx(per_cycle, rel=1e-3)
    _, bare = plan_loop().bandwidth_and_margin()
    _, loaded = plan_loop(c_vtune=0.8e-12).bandwidth_and_margin()
    assert loaded < bare


@pytest.mark.parametrize("offsets, values", [
    (OFFSETS, None),
    (OFFSETS[:3], np.array([-1.0, 0.5]) * 1e-15),
    (OFFSETS, np.array([-8, -3, -0.4, 2.6, 2.0, 7.6, 12.4]) * 1e-15),
    (OFFSETS, np.array([1, 3, 4, 5, 6, 7, 8]) * 1e-15),
    (OFFSETS, np.array([-8, -3, np.nan, 2.6, 5, 7.6, 12.4]) * 1e-15),
    (np.array([-5, 0, 0, 5]) * 1e-12, np.array([-2, 0, 1, 2]) * 1e-15),
])
def test_garbled_pump_charge_is_refused(offsets, values):
    from model.loop import ModelError
    with pytest.raises(ModelError):
        plan_loop(charge_offsets=None if offsets is None else tuple(offsets),
                  charge_values=None if values is None else tuple(values))


def test_negative_port_capacitance_is_refused():
    from model.loop import ModelError
    with pytest.raises(ModelError):
        plan_loop(c_vtune=-1e-13)
