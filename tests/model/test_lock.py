"""Lock and relock time tests"""

import re
import types
from pathlib import Path

import numpy as np
import pytest

from model import lock
from model.loop import Loop, ModelError
from model.tuning import Curves

ROOT = Path(__file__).resolve().parents[2]


def plan_loop(**changes):
    values = dict(i_up=400e-6, i_down=400e-6, kvco=270e6, n=32, fref=312.5e6, r0=4.3e3,
                  c0=43.2e-12, c1=1.1e-12, r3=4e3, c3=0.4e-12, c_vtune=0.6e-12)
    values.update(changes)
    return Loop(**values)


def test_worst_bandwidth_picks_the_edge_nearest_a_limit_in_either_order():
    assert lock.worst_bandwidth([4.5e6, 3.4e6, 5.5e6]) == 3.4e6
    assert lock.worst_bandwidth([5.8e6, 3.4e6]) == 5.8e6
    assert lock.worst_bandwidth([3.4e6, 5.8e6]) == 5.8e6
    assert lock.worst_bandwidth([2.0e6, 6.5e6]) == 2.0e6
    with pytest.raises(ModelError):
        lock.worst_bandwidth([])


def test_zone_cases_scale_with_vdd():
    cases = np.array(lock.zone_cases(1.2))
    expected = [(0.4, 0.33), (0.4, 0.5), (0.6, 0.5), (0.6, 0.7), (0.8, 0.7), (0.8, 0.85), (0.4, 0.32), (0.8, 0.86)]
    assert cases == pytest.approx(np.array(expected))
    low = lock.zone_cases(1.14)
    assert low[5] == pytest.approx((0.76, 0.8075))
    assert low[-1] == pytest.approx((0.76, 0.8175))
    assert low[2] == pytest.approx((0.57, 0.475))


def test_lock_time_is_zero_in_lock_and_grows_with_the_error():
    loop = plan_loop()
    assert lock.lock_time(loop, 0.0, 0.0) == 0.0
    small = lock.lock_time(loop, 50e-12, 0.0)
    large = lock.lock_time(loop, 1e-9, 0.0)
    assert 0 < small < large < 2e-6
    late = lock.lock_time(loop, 0.0, 27e6)
    early = lock.lock_time(loop, 0.0, -27e6)
    assert late == pytest.approx(early, rel=0.05)
    assert late > small


def test_lock_time_fails_when_the_loop_never_locks():
    with pytest.raises(ModelError):
        lock.lock_time(plan_loop(kvco=-270e6), 10e-12, 0.0)


def test_lock_time_reports_the_tuning_swing():
    swing = []
    lock.lock_time(plan_loop(), 0.0, 27e6, swing=swing)
    # 27 MHz at 270 MHz/V settles 0.1 V away, with some overshoot
    assert 0.1 < swing[0] < 0.2


def test_kvco_spread_pools_the_output_bands():
    gains = {(3, 0.3): 300e6, (3, 0.9): 250e6, (4, 0.3): 330e6, (4, 0.9): 220e6}
    table = types.SimpleNamespace(kvco=lambda band, vtune: gains[(band, vtune)])
    assert lock.kvco_spread(table, [3, 4, 4], points=(0.3, 0.9)) == pytest.approx(1.5)
    assert lock.kvco_spread(table, [3], points=(0.3, 0.9)) == pytest.approx(1.2)


def rtl_parameter(path, name):
    text = (ROOT / "rtl" / path).read_text()
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert match, f"{name} not found in {path}"
    return int(match.group(1))


def test_sequencer_waits_match_the_logic():
    assert lock.BIAS_WAIT_CYCLES == 4 * rtl_parameter("tauwake_ctrl.sv", "BIAS_CYCLES")
    assert lock.VCO_CYCLES == 4 * rtl_parameter("sequencer.sv", "VCO_CYCLES")
    assert lock.PRESET_CYCLES == 4 * rtl_parameter("sequencer.sv", "PRESET_CYCLES")


def test_window_flags_trip_with_hysteresis():
    c0 = [0.84, 0.851, 0.853, 0.849, 0.847, 0.34, 0.331, 0.327, 0.331, 0.333]
    flags = lock.window_flags(c0, 1.2)
    assert flags[:, 1].tolist() == [False, False, True, True, False, False, False, False, False, False]
    assert flags[:, 0].tolist() == [False, False, False, False, False, False, False, True, True, False]
    # the taps follow vdd
    assert lock.window_flags([0.82], 1.14)[0, 1]


def test_monitor_steps_once_a_flag_has_held():
    hold = lock.MONITOR_CYCLES
    flags = np.zeros((200, 2), dtype=bool)
    flags[10:10 + hold - 1, 1] = True
    assert lock.monitor_step(flags) == (None, 0)
    flags[50:50 + hold, 1] = True
    assert lock.monitor_step(flags) == (50 + hold - 1 + lock.STEP_CYCLES, 1)
    flags = np.zeros((200, 2), dtype=bool)
    flags[30:, 0] = True
    assert lock.monitor_step(flags) == (30 + hold - 1 + lock.STEP_CYCLES, -1)


def test_monitor_hold_after_a_wake_matches_the_logic():
    assert lock.WAKE_HOLD == rtl_parameter("window_monitor.sv", "WAKE_HOLD")


def test_zone_cases_add_a_drift_past_each_window_edge():
    cases = np.array(lock.zone_cases(1.2))
    assert cases[-2] == pytest.approx((0.4, 0.32))
    assert cases[-1] == pytest.approx((0.8, 0.86))


def test_a_wake_past_the_window_steps_the_band_and_takes_longer(linear_table):
    # bands 1% apart, each 2% wide over 0.3 to 0.9 V, so a step moves the lock point by 0.3 V
    table = Curves(linear_table(first=9.5e9, step=0.01, width=0.02))
    target = table.frequency(5, 0.6)

    def loop_for(kvco):
        return plan_loop(kvco=kvco, fref=target / 32)

    inside, sign = lock.wake(table, loop_for, 5, 0.8, 0.8, 0.0, target, 1.2)
    assert sign == 0
    assert inside == pytest.approx(0.0)
    inside, sign = lock.wake(table, loop_for, 5, 0.8, 0.84, 0.0, target, 1.2)
    assert sign == 0 and 0 < inside < 1.5e-6
    swing = []
    past, sign = lock.wake(table, loop_for, 5, 0.8, 0.86, 0.0, target, 1.2, swing=swing)
    assert sign == 1
    assert past > inside
    # the step takes C0 from about 0.86 V down to the next band's lock point near 0.56 V
    assert 0.25 < swing[0] < 0.45
    past, sign = lock.wake(table, loop_for, 5, 0.4, 0.32, 0.0, target, 1.2)
    assert sign == -1
