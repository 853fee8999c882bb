"""Noise and ripple run tests"""

import math

import numpy as np
import pytest

from model.noise import JitterError
from sim import noise_runs


# impulse sensitivity

def kicked_tank(sensitivity, charge=3e-15, frequency=10e9, kicks=20, spacing=5, drift=2e-6):
    """Differential tank with a phase step of sensitivity(phase) * charge at each kick."""
    period = 1 / frequency
    gap = (spacing + 1 / kicks) * period
    first = 1.6e-9
    kick_times = first + np.arange(kicks) * gap + 1.5e-12
    times = np.arange(0.0, first + kicks * gap, period / 200)
    phase = 2 * np.pi * frequency * times * (1 + drift * times / times[-1])
    steps = np.zeros_like(times)
    taken = 0.0
    for kick in kick_times:
        where = (frequency * kick * (1 + drift * kick / times[-1]) + taken / (2 * np.pi)) % 1.0
        step = float(sensitivity(where) * charge)
        taken += step
        steps = steps + np.where(times > kick, step, 0.0)
    tank = np.sin(phase + steps) + 0.02 * np.sin(2 * (phase + steps))
    return times, tank, kick_times


def test_kicks_recover_a_known_sensitivity_and_its_phase():
    def sensitivity(phase):
        return 2e12 * np.cos(2 * np.pi * phase) - 0.2e12

    times, tank, kicks = kicked_tank(sensitivity)
    response = noise_runs.kick_response(times, tank, kicks, 3e-15)
    assert response["period"] == pytest.approx(1e-10, rel=1e-4)
    assert response["sensitivity"] == pytest.approx(sensitivity(response["phases"]), abs=0.04e12)
    coefficients = noise_runs.fourier_fit(response["phases"], response["sensitivity"], 6)
    assert coefficients[0] == pytest.approx(-0.2e12, abs=0.02e12)
    assert coefficients[1] == pytest.approx(2e12, rel=0.02)


def test_kicks_tell_an_advance_from_a_delay():
    times, tank, kicks = kicked_tank(lambda phase: np.full_like(np.asarray(phase, float), 1e12))
    advance = noise_runs.kick_response(times, tank, kicks, 3e-15)["sensitivity"]
    times, tank, kicks = kicked_tank(lambda phase: np.full_like(np.asarray(phase, float), -1e12))
    delay = noise_runs.kick_response(times, tank, kicks, 3e-15)["sensitivity"]
    assert np.all(advance > 0.9e12) and np.all(delay < -0.9e12)


def test_kicks_too_close_or_missing_fail():
    times, tank, kicks = kicked_tank(lambda phase: 0 * phase)
    with pytest.raises(JitterError):
        noise_runs.kick_response(times, tank, kicks[:1], 3e-15)
    with pytest.raises(JitterError):
        noise_runs.kick_response(times, tank, kicks[::-1], 3e-15)
    with pytest.raises(JitterError):
        noise_runs.kick_response(times, tank, np.array([2e-9, 2.05e-9, 2.1e-9]), 3e-15)


# files and inputs

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(JitterError):
        noise_runs.read_blocks(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e4 2e-9\n1e5 oops\n")
    with pytest.raises(JitterError):
        noise_runs.read_blocks(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1e4 2e-9\n1e5 2e-9\n1e6 2e-9\n")
    with pytest.raises(JitterError):
        noise_runs.read_blocks(short, 2)
    with pytest.raises(JitterError):
        noise_runs.read_blocks(short, 1, expected_rows=4)
    with pytest.raises(JitterError):
        noise_runs.read_columns(garbled)
    with pytest.raises(JitterError):
        noise_runs.read_raw(garbled)
    with pytest.raises(JitterError):
        noise_runs.read_raw(tmp_path / "absent.raw")


def test_appended_sweeps_split_in_order(tmp_path):
    path = tmp_path / "sweeps.txt"
    rows = [f"{frequency:g} {value:g}" for value in (1e-9, 2e-9) for frequency in (1e4, 1e5, 1e6)]
    path.write_text("\n".join(rows) + "\n")
    frequencies, blocks = noise_runs.read_blocks(path, 2, 3)
    assert list(frequencies) == [1e4, 1e5, 1e6]
    assert blocks[0][0, 0] == 1e-9 and blocks[1][2, 0] == 2e-9


def test_binary_raw_reads_back(tmp_path):
    names = ["time", "v(a)", "v(xb.c)"]
    values = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    header = "\n".join(["Title: t", "Plotname: Transient Analysis", "Flags: real",
                        f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
                       + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
                       + ["Binary:", ""])
    path = tmp_path / "run.raw"
    path.write_bytes(header.encode() + values.astype("<f8").tobytes())
    vectors = noise_runs.read_raw(path)
    assert list(vectors["xb.c"]) == [2.0, 2.5]
    path.write_bytes(header.encode() + values.astype("<f8").tobytes()[:-8])
    with pytest.raises(JitterError):
        noise_runs.read_raw(path)


def test_lock_point_must_be_whole():
    assert noise_runs._band_values((8, 0.707, 10e9)) == {"b0": 0, "b1": 0, "b2": 0, "b3": 1, "v_tune": 0.707}
    for lock in ((8, 0.707), (16, 0.7, 10e9), (8, -0.1, 10e9), (8, "x", 10e9), None):
        with pytest.raises(JitterError):
            noise_runs._band_values(lock)


def test_crossing_slew_reads_time_and_slope():
    times = np.linspace(0, 1e-9, 101)
    values = 1e9 * (times - 0.3e-9)
    at, slew = noise_runs.crossing_slew(times, values, 0.0, 0.0)
    assert at == pytest.approx(0.3e-9) and slew == pytest.approx(1e9)
    with pytest.raises(JitterError):
        noise_runs.crossing_slew(times, values, 0.0, 0.5e-9)


def test_hold_text_holds_every_node_and_sets_each_point():
    points = [{"nodes": {"a": 1.0, "xb.c": 2.0}, "alter": {"vtank_p": 2.5}},
              {"nodes": {"a": 1.5, "xb.c": 2.5}, "analyses": ["noise v(a) vcc dec 5 1e4 1e9"]}]
    text = noise_runs.hold_text(["a", "xb.c"], points, ["op"], "test")
    lines = text.splitlines()
    assert "lhold1 xb.c hold1 1e+06" in lines and "vhold1 hold1 0 dc 0" in lines
    assert lines.index("alter vtank_p dc = 2.5") < lines.index("op") < lines.index("alter vhold0 dc = 1.5")
    assert lines[-2] == "noise v(a) vcc dec 5 1e4 1e9" and lines[-1] == ".endc"
    with pytest.raises(KeyError):
        noise_runs.hold_text(["a", "missing"], points, ["op"], "test")


def test_lock_search_finds_the_band_and_voltage_of_a_known_oscillator(monkeypatch):
    def frequency(bench, band, v_tune, target):
        return 9.6e9 * 1.009 ** band + 290e6 * (v_tune - 0.6)

    monkeypatch.setattr(noise_runs, "oscillator_frequency", frequency)
    band, v_tune, kvco = noise_runs.find_lock(None, 8, 10e9)
    assert band == round(math.log(10e9 / 9.6e9) / math.log(1.009))
    assert kvco == pytest.approx(290e6, rel=1e-6)
    assert frequency(None, band, v_tune, 10e9) == pytest.approx(10e9, rel=1e-9)
    band_from_above, _, _ = noise_runs.find_lock(None, 12, 10e9)
    assert band_from_above == band
