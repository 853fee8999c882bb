"""Loop plant tests"""

import json
import math

import pytest

from model.plant import (ROOT, BandTable, Controls, Plant, PlantError, table_path,
                         TABLE_VARIABLE)

EXAMPLE = ROOT / "tests" / "cases" / "band_table_example.json"
PERIOD = 1 / 312.5e6


def flat_table(frequency):
    return BandTable([0.3, 0.9], [[frequency, frequency]] * 16)


def running(**changes):
    values = dict(band=4, en_bias=True, en_vco=True, en_div=True, run=True, en_cp=True,
                  pfd_rst_first=False, pfd_rst_second=False)
    values.update(changes)
    return Controls(**values)


def test_table_interpolates_and_extrapolates():
    table = BandTable.load(EXAMPLE)
    assert table(4, 0.6) == pytest.approx(9.982e9)
    assert table(4, 0.675) == pytest.approx((9.982e9 + 10.022e9) / 2)
    assert table(15, 0.9) == pytest.approx(11.044e9)
    assert table(0, 0.2) == pytest.approx(9.573e9 - (9.611e9 - 9.573e9) * 0.1 / 0.15)
    assert table(8, 0.6) > table(7, 0.6)


def test_table_path_follows_the_environment(monkeypatch):
    monkeypatch.delenv(TABLE_VARIABLE, raising=False)
    assert table_path() == ROOT / "model" / "band_table_tt.json"
    monkeypatch.setenv(TABLE_VARIABLE, str(EXAMPLE))
    assert table_path() == EXAMPLE


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(PlantError, match="missing"):
        BandTable.load(tmp_path / "none.json")
    data = json.loads(EXAMPLE.read_text())
    cases = {
        "short": dict(data, frequency_hz=data["frequency_hz"][:15]),
        "nokey": {key: value for key, value in data.items() if key != "vtune_v"},
        "text": dict(data, frequency_hz=[["x"] * 5] * 16),
        "falling": dict(data, vtune_v=[0.9, 0.75, 0.6, 0.45, 0.3]),
        "negative": dict(data, frequency_hz=[[-1.0] * 5] * 16),
    }
    for name, value in cases.items():
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(value))
        with pytest.raises((PlantError, ValueError)):
            BandTable.load(path)
    (tmp_path / "cut.json").write_text(EXAMPLE.read_text()[:200])
    with pytest.raises(PlantError):
        BandTable.load(tmp_path / "cut.json")
    with pytest.raises(PlantError):
        BandTable.load(EXAMPLE)(16, 0.6)


def test_divider_counts_oscillator_cycles():
    # 1% fast with the pump off: 258.56 edges in 256 cycles
    plant = Plant(flat_table(32 * 312.5e6 * 1.01))
    edges = []
    for cycle in range(257):
        result = plant.step(running(en_cp=False), PERIOD)
        edges += [cycle * PERIOD + time for time, level in result.fb_edges if level]
    assert edges[0] == pytest.approx(PERIOD / 1.01)
    in_window = [time for time in edges if PERIOD <= time < 257 * PERIOD]
    assert len(in_window) in (258, 259)


def test_first_edge_follows_the_release():
    plant = Plant(flat_table(32 * 312.5e6 * 1.01))
    assert plant.step(running(run=False, en_cp=False), PERIOD).fb_edges == []
    assert plant.step(running(en_cp=False, run_edge=0.1 * PERIOD), PERIOD).fb_edges == []
    result = plant.step(running(en_cp=False), PERIOD)
    assert result.fb_edges == [(pytest.approx(0.1 * PERIOD + PERIOD / 1.01 - PERIOD), True),
                               (pytest.approx(0.1 * PERIOD + 1.5 * PERIOD / 1.01 - PERIOD), False)]


@pytest.mark.parametrize("delay", [-200e-12, 200e-12])
def test_start_delay_moves_the_first_edge(delay):
    plant = Plant(flat_table(32 * 312.5e6 * 1.01), start_delay=delay)
    plant.step(running(en_cp=False, run_edge=0.1 * PERIOD), PERIOD)
    result = plant.step(running(en_cp=False), PERIOD)
    rising = [time for time, level in result.fb_edges if level]
    assert rising == [pytest.approx(0.1 * PERIOD + PERIOD / 1.01 - PERIOD + delay)]


@pytest.mark.parametrize("delay", [-200e-12, 200e-12])
def test_start_delay_sets_the_first_detector_error(delay):
    plant = Plant(flat_table(32 * 312.5e6), start_delay=delay)
    close_loop(plant, 0.6)
    charges = [plant.step(running(), PERIOD).charge for _ in range(2)]
    first = next(charge for charge in charges if charge)
    assert first / plant.loop.icp == pytest.approx(delay)


def test_window_senses_c0_not_the_proportional_step():
    # a 200 ps late first edge lifts vtune above vt_hi's trip point, but not C0
    plant = Plant(flat_table(32 * 312.5e6), start_delay=200e-12)
    close_loop(plant, 0.84)
    results = [plant.step(running(), PERIOD) for _ in range(2)]
    assert max(result.vtune for result in results) > 0.86
    assert plant.c0 < 0.845
    assert not any(result.vt_hi for result in results)


def test_comparators_follow_c0():
    plant = Plant(BandTable.load(EXAMPLE))
    plant.volts = [0.9, 0.6, 0.9]
    plant.step(running(en_cp=False, en_div=False), PERIOD)
    assert not (plant.comparators["vt_hi"] or plant.comparators["zone_hi"])
    plant.volts = [0.2, 0.6, 0.2]
    plant.step(running(en_cp=False, en_div=False), PERIOD)
    assert not (plant.comparators["vt_lo"] or plant.comparators["zone_lo"])


def test_plan_loop_is_the_drawn_filter():
    loop = Plant(BandTable.load(EXAMPLE)).loop
    assert (loop.r0, loop.c0, loop.c1, loop.r3) == (4.5e3, 50.4e-12, 1.1e-12, 4.0e3)
    assert loop.c3_total == pytest.approx(1.05e-12)
    assert loop.icp == pytest.approx(393e-6)


def close_loop(plant, vtune):
    """Start the divider with the detector held, then release it midway."""
    plant.set_vtune(vtune)
    plant.step(running(pfd_rst_first=True, pfd_rst_second=True), PERIOD)
    plant.step(running(pfd_rst_first=True, pfd_rst_second=False, pfd_rst_edge=PERIOD / 2), PERIOD)


def test_closed_loop_locks_at_the_table_point():
    plant = Plant(BandTable.load(EXAMPLE))
    plant.set_vtune(0.6)
    for _ in range(1500):
        result = plant.step(running(), PERIOD)
    # 10.0 GHz lies 18/40 of the way from 0.6 to 0.75 V in band 4
    assert plant.vtune == pytest.approx(0.6675, abs=0.5e-3)
    assert result.frequency == pytest.approx(10.0e9, rel=1e-6)


def test_slow_oscillator_pumps_up_and_fast_pumps_down():
    for start, sign in ((0.62, 1), (0.72, -1)):
        plant = Plant(BandTable.load(EXAMPLE))
        close_loop(plant, start)
        for _ in range(20):
            plant.step(running(), PERIOD)
        assert (plant.vtune - start) * sign > 0.01


def test_detector_reset_holds_vtune():
    plant = Plant(BandTable.load(EXAMPLE))
    plant.set_vtune(0.62)
    for _ in range(100):
        result = plant.step(running(pfd_rst_first=True, pfd_rst_second=True), PERIOD)
        assert result.charge == 0.0
    assert plant.vtune == pytest.approx(0.62, abs=1e-9)


def test_release_midway_starts_the_detector():
    plant = Plant(flat_table(32 * 312.5e6))
    plant.set_vtune(0.6)
    plant.step(running(en_cp=False), PERIOD)
    result = plant.step(running(pfd_rst_first=True, pfd_rst_second=False, pfd_rst_edge=PERIOD / 2), PERIOD)
    assert result.charge == 0.0
    result = plant.step(running(), PERIOD)
    assert abs(result.charge) < 1e-18


@pytest.mark.parametrize("lvl0, lvl1, level", [(False, False, 0.4), (True, False, 0.6), (False, True, 0.8)])
def test_preset_levels(lvl0, lvl1, level):
    plant = Plant(BandTable.load(EXAMPLE))
    plant.set_vtune(0.6 if level != 0.6 else 0.3)
    for _ in range(100):
        plant.step(running(preset=True, lvl0=lvl0, lvl1=lvl1, pfd_rst_first=True, pfd_rst_second=True), PERIOD)
    assert plant.vtune == pytest.approx(level, abs=1e-3)


@pytest.mark.parametrize("vtune, flags", [
    (0.32, {"vt_lo", "zone_lo"}), (0.34, {"zone_lo"}), (0.49, {"zone_lo"}), (0.51, set()),
    (0.69, set()), (0.71, {"zone_hi"}), (0.84, {"zone_hi"}), (0.86, {"zone_hi", "vt_hi"}),
])
def test_comparator_thresholds(vtune, flags):
    plant = Plant(BandTable.load(EXAMPLE))
    plant.set_vtune(vtune)
    result = plant.step(running(en_cp=False, en_div=False), PERIOD)
    assert {name for name in ("vt_lo", "vt_hi", "zone_lo", "zone_hi") if getattr(result, name)} == flags


def test_comparator_hysteresis():
    plant = Plant(BandTable.load(EXAMPLE))
    plant.set_vtune(0.86)
    plant.set_vtune(0.849)
    assert plant.comparators["vt_hi"]
    plant.set_vtune(0.847)
    assert not plant.comparators["vt_hi"]


def test_temperature_shift_and_parking():
    plant = Plant(BandTable.load(EXAMPLE))
    plant.set_vtune(0.6)
    plant.temperature_shift = -0.01
    result = plant.step(running(en_cp=False), PERIOD)
    assert result.frequency == pytest.approx(9.982e9 * 0.99)
    result = plant.step(running(en_vco=False, en_cp=False), PERIOD)
    assert result.frequency == 0.0
    for _ in range(3):
        result = plant.step(running(en_vco=False, en_cp=False), PERIOD)
        assert result.fb_edges == []
    result = plant.step(running(run=False, en_cp=False), PERIOD)
    assert not plant.fb and all(not level for _, level in result.fb_edges)


def test_bad_period_or_band_fails():
    plant = Plant(BandTable.load(EXAMPLE))
    with pytest.raises(PlantError):
        plant.step(running(), 0.0)
    with pytest.raises(PlantError):
        plant.step(running(), math.nan)
    with pytest.raises(PlantError):
        plant.step(running(band=16), PERIOD)
    with pytest.raises(PlantError):
        plant.step(running(band=-1), PERIOD)
