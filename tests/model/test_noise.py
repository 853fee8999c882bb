"""Noise and ripple algebra tests"""

import math

import numpy as np
import pytest

from model import noise
from model.loop import Loop

BOLTZMANN_T = 1.380649e-23 * 300.15


def loop_at_tt():
    return Loop(i_up=390e-6, i_down=391e-6, kvco=291e6, n=32, fref=312.5e6, r0=5.2e3, c0=36e-12,
                c1=1.1e-12, r3=4.0e3, c3=0.6e-12, divider_delay=407e-12)


# spectra and integration

def test_integrated_one_over_f_squared_gives_its_jitter():
    frequencies = np.logspace(3, 9, 61)
    spectrum = 1e2 / frequencies ** 2
    expected = math.sqrt(1e2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 10e9)
    assert noise.rms_jitter(frequencies, spectrum, 10e9) == pytest.approx(expected, rel=1e-3)


def test_integration_takes_the_band_edges_and_the_carrier():
    frequencies = np.logspace(3, 9, 61)
    flat = np.full(len(frequencies), 1e-14)
    expected = math.sqrt(1e-14 * (1e8 - 1e4)) / (2 * math.pi * 10e9)
    assert noise.rms_jitter(frequencies, flat, 10e9) == pytest.approx(expected, rel=1e-3)
    assert noise.rms_jitter(frequencies, flat, 5e9) == pytest.approx(2 * expected, rel=1e-3)


def test_phase_noise_in_dbc_is_half_the_phase_spectrum():
    assert noise.phase_noise_dbc(np.array([2e-11]))[0] == pytest.approx(-110.0, abs=1e-9)


def test_spectrum_outside_its_sweep_or_not_positive_fails():
    frequencies = np.logspace(4, 8, 5)
    with pytest.raises(noise.JitterError):
        noise.log_interpolate(frequencies, np.ones(5), 1e9)
    with pytest.raises(noise.JitterError):
        noise.log_interpolate(frequencies, np.array([1, 1, 0, 1, 1.0]), 1e6)
    with pytest.raises(noise.JitterError):
        noise.log_interpolate(frequencies, np.array([1, 1, np.nan, 1, 1.0]), 1e6)
    with pytest.raises(noise.JitterError):
        noise.rms_jitter(frequencies, np.ones(5), 0.0)


# impulse sensitivity

def test_fourier_fit_needs_enough_samples():
    with pytest.raises(noise.JitterError):
        noise.fourier_fit(np.linspace(0, 1, 5, endpoint=False), np.zeros(5), 6)


# oscillator phase noise

def sinusoid_cycle(amplitude, points=16):
    phases = np.arange(points) / points
    coefficients = np.zeros(13)
    coefficients[2] = amplitude
    return {"coefficients": coefficients, "points": [{"phase": phase} for phase in phases]}


def bias_runs(carrier, frequencies=np.logspace(4, 10.5, 33)):
    tiny = np.full(len(frequencies), 1e-60)
    return {"frequencies": frequencies, "carrier": np.asarray(carrier), "common": [tiny],
            "gates": [tiny, tiny, tiny], "coil": tiny}


def point_phases(cycle):
    return [point["phase"] for point in cycle["points"]]


def test_sinusoidal_isf_with_white_noise_gives_the_hajimiri_lee_figure():
    # h = 2e12 sin on each side with independent white noise S on each side: the phase rate
    # has density h^2 S summed over both sides, so S_phi = amplitude^2 S / (2 pi f)^2.
    amplitude, white = 2e12, 1e-22
    cycle = sinusoid_cycle(amplitude)
    weight_p, weight_n = noise.carrier_weights(cycle["coefficients"], point_phases(cycle))
    frequencies, parts = noise.oscillator_noise(
        cycle, bias_runs(weight_p ** 2 * white + weight_n ** 2 * white), 291e6, 10e9)
    at_1mhz = noise.log_interpolate(frequencies, parts["oscillator_carrier"], 1e6)[0]
    assert at_1mhz == pytest.approx(amplitude ** 2 * white / (2 * math.pi * 1e6) ** 2, rel=1e-3)
    assert noise.phase_noise_dbc(at_1mhz) == pytest.approx(-112.95, abs=0.01)


def test_one_node_with_cosine_isf_matches_the_textbook_formula():
    # Gamma = cos on one node only: L = Gamma_rms^2 S / (2 q_max^2 omega^2) = S / (4 q_max^2 omega^2).
    q_max, white = 0.25e-12, 1e-22
    cycle = sinusoid_cycle(0.0)
    cycle["coefficients"][1] = 1 / q_max
    weight_p, _ = noise.carrier_weights(cycle["coefficients"], point_phases(cycle))
    frequencies, parts = noise.oscillator_noise(cycle, bias_runs(weight_p ** 2 * white), 291e6, 10e9)
    at_1mhz = noise.log_interpolate(frequencies, parts["oscillator_carrier"], 1e6)[0]
    expected = white / (4 * q_max ** 2 * (2 * math.pi * 1e6) ** 2)
    assert 0.5 * at_1mhz == pytest.approx(expected, rel=1e-3)


def test_carrier_weights_swap_sign_for_the_fundamental_and_not_the_second_harmonic():
    phases = np.arange(16) / 16
    fundamental = np.zeros(13)
    fundamental[0], fundamental[1] = 0.3e12, 2e12
    weight_p, weight_n = noise.carrier_weights(fundamental, phases)
    assert weight_p == pytest.approx(2e12 * np.cos(2 * np.pi * phases), abs=1.0)
    assert weight_n == pytest.approx(-weight_p, abs=1.0)
    second = np.zeros(13)
    second[3] = 1e12
    weight_p, weight_n = noise.carrier_weights(second, phases)
    assert weight_n == pytest.approx(weight_p, abs=1.0)
    assert np.max(np.abs(weight_p)) == pytest.approx(1e12)


def test_low_frequency_noise_takes_the_isf_mean():
    cycle = sinusoid_cycle(2e12)
    cycle["coefficients"][0] = 0.1e12
    frequencies = np.logspace(4, 10.5, 33)
    runs = bias_runs(np.full(16, 1e-40), frequencies)
    runs["common"] = [np.full(len(frequencies), 4e-22), np.full(len(frequencies), 2e-22)]
    _, parts = noise.oscillator_noise(cycle, runs, 291e6, 10e9)
    expected = (0.1e12) ** 2 * 3e-22 / (2 * np.pi * frequencies) ** 2
    assert parts["oscillator_low_frequency"] == pytest.approx(expected, rel=1e-9)


def test_oscillator_rail_pushing_weights_the_tank_currents_by_the_isf():
    cycle = sinusoid_cycle(2e12)
    cycle["coefficients"][0] = 0.1e12
    frequencies = np.array([1e6, 1e7])
    current = np.array([1e-6 + 0j, 2e-6 + 0j])
    runs = {"supply_frequencies": frequencies,
            "supply": [[current, current] for _ in range(16)],
            "supply_gates": [np.zeros(2, complex), np.array([1e-3 + 0j, -2e-3 + 0j]), np.zeros(2, complex)]}
    _, pushing = noise.oscillator_supply(cycle, runs, 291e6)
    expected = 2 * 0.1e12 * current / (2 * np.pi) - 291e6 * np.array([1e-3, -2e-3])
    assert pushing == pytest.approx(expected, rel=1e-9)


# edges, gating and the loop

def test_gated_white_noise_keeps_its_duty_and_flicker_its_square():
    flat = np.full(5, 4e-22)
    assert noise.gated_noise(flat, 0.05, 4e-22) == pytest.approx(np.full(5, 0.05 * 4e-22))
    assert noise.gated_noise(np.array([1e-18]), 0.1, 0.0)[0] == pytest.approx(1e-20)
    with pytest.raises(noise.JitterError):
        noise.gated_noise(flat, 1.2, 4e-22)
    with pytest.raises(noise.JitterError):
        noise.gated_noise(flat, 0.05, float("nan"))


def test_filter_transimpedance_is_the_loop_models():
    loop = loop_at_tt()
    frequencies = np.logspace(4, 8, 9)
    s = 2j * np.pi * frequencies
    expected = loop.open_loop(frequencies) * loop.n * s * np.exp(s * loop.divider_delay) / (loop.icp * loop.kvco)
    assert noise.filter_transimpedance(loop, frequencies) == pytest.approx(expected, rel=1e-9)


def direct_resistor_transfer(loop, frequency, which):
    """v_tune per volt in series with one resistor, by a nodal solve with the source inside."""
    s = 2j * np.pi * frequency
    g0, g3 = 1 / loop.r0, 1 / loop.r3
    # nodes: cp, c0, tune; a series source e in R0 (cp side to c0 side) or R3 (cp side to tune side)
    admittance = np.array([[s * loop.c1 + g0 + g3, -g0, -g3], [-g0, s * loop.c0 + g0, 0], [-g3, 0, s * loop.c3 + g3]])
    source = np.zeros(3, dtype=complex)
    if which == "r0":
        source[0], source[1] = -g0, g0
    else:
        source[0], source[2] = -g3, g3
    return np.linalg.solve(admittance, source)[2]


def test_resistor_transfers_match_a_direct_solve_and_their_limits():
    loop = loop_at_tt()
    frequencies = np.array([1e4, 1e6, 3e7])
    through_r0, through_r3 = noise.resistor_to_tune(loop, frequencies)
    for index, frequency in enumerate(frequencies):
        assert through_r0[index] == pytest.approx(direct_resistor_transfer(loop, frequency, "r0"), rel=1e-6)
        assert through_r3[index] == pytest.approx(direct_resistor_transfer(loop, frequency, "r3"), rel=1e-6)
    total = loop.c0 + loop.c1 + loop.c3
    assert abs(through_r0[0]) == pytest.approx(loop.c0 / total, rel=1e-2)
    assert abs(through_r3[0]) == pytest.approx((loop.c0 + loop.c1) / total, rel=1e-2)


def test_loop_shapes_pass_the_reference_and_block_the_oscillator_inside_the_band():
    low_pass, high_pass, _ = noise.loop_shapes(loop_at_tt(), np.array([1e4, 1e8]))
    assert abs(low_pass[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(high_pass[0]) < 1e-3
    assert abs(high_pass[1]) == pytest.approx(1.0, abs=0.05)
    assert abs(low_pass[1]) < 0.05


def test_frozen_edge_keeps_only_the_noise_above_its_corner():
    frequencies = np.logspace(4, 10.5, 66)
    white = np.full(len(frequencies), 1e-16)
    fref = 312.5e6
    fast = noise.frozen_edge_noise(frequencies, white, 20e9, 1.2, fref)
    corner = 20e9 / (2 * math.pi * 1.2)
    assert fast[0] == pytest.approx(2 * 1e-16 * (10 ** 10.5 - corner) / (20e9 ** 2 * fref), rel=2e-3)
    slow = noise.frozen_edge_noise(frequencies, white, 0.5e9, 1.2, fref)
    assert slow[-1] == pytest.approx(2 * 1e-16 * (10 ** 10.5 - fref / 2) / (0.5e9 ** 2 * fref), rel=2e-3)
    with pytest.raises(noise.JitterError):
        noise.frozen_edge_noise(frequencies, white, -1.0, 1.2, fref)
    with pytest.raises(noise.JitterError):
        noise.frozen_edge_noise(frequencies[:20], white[:20], 20e9, 1.2, fref)


# supply ripple

def test_one_path_gives_its_own_peak_to_peak():
    frequencies = np.logspace(6, 8, 41)
    worst, _, own = noise.ripple_jitter(frequencies, {"delay": np.full(41, 30e-12 + 0j)})
    assert worst == pytest.approx(30e-12 * 0.020)
    assert own["delay"] == pytest.approx(0.6e-12)


def test_paths_add_as_phasors_and_the_worst_frequency_is_picked_in_either_order():
    frequencies = np.logspace(6, 8, 41)
    rising = np.linspace(1, 2, 41) * 10e-12 + 0j
    falling = rising[::-1].copy()
    worst, at, _ = noise.ripple_jitter(frequencies, {"a": rising})
    assert at == pytest.approx(1e8) and worst == pytest.approx(20e-12 * 0.02)
    worst, at, _ = noise.ripple_jitter(frequencies, {"a": falling})
    assert at == pytest.approx(1e6) and worst == pytest.approx(20e-12 * 0.02)
    worst, _, _ = noise.ripple_jitter(frequencies, {"a": rising, "b": -rising})
    assert worst == pytest.approx(0.0, abs=1e-30)
    worst, _, _ = noise.ripple_jitter(frequencies, {"a": rising, "b": 1j * rising})
    assert worst == pytest.approx(math.sqrt(2) * 20e-12 * 0.02)


def test_ripple_with_a_missing_or_broken_path_fails():
    frequencies = np.logspace(6, 8, 41)
    with pytest.raises(noise.JitterError):
        noise.ripple_jitter(frequencies, {})
    broken = np.full(41, 1e-12 + 0j)
    broken[3] = np.nan
    with pytest.raises(noise.JitterError):
        noise.ripple_jitter(frequencies, {"a": broken})
    with pytest.raises(noise.JitterError):
        noise.ripple_jitter(frequencies, {"a": np.ones(40, dtype=complex)})
