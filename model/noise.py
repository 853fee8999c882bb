"""Noise and ripple through the loop"""

import math

import numpy as np

JITTER_BAND = (1e4, 1e8)
RIPPLE_PP = 0.020
CML_STAGES = 4
CML_SWING = 0.6


class JitterError(RuntimeError):
    pass


# spectra and integration

def log_interpolate(frequencies, values, at):
    """Interpolate a positive spectrum linearly in log-log; never extrapolates."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if frequencies.ndim != 1 or frequencies.shape != values.shape or len(frequencies) < 2:
        raise JitterError("spectrum needs matching frequency and value arrays of two points or more")
    if not (np.all(np.isfinite(values)) and np.all(values > 0) and np.all(np.diff(frequencies) > 0)):
        raise JitterError("spectrum must be positive, finite and on rising frequencies")
    if at.min() < frequencies[0] * (1 - 1e-9) or at.max() > frequencies[-1] * (1 + 1e-9):
        raise JitterError(f"{at.min():.3g} to {at.max():.3g} Hz lies outside the spectrum")
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(values)))


def integrate_band(frequencies, spectrum, low, high, points=2000):
    """Integral of a single-sided spectrum from low to high, log-log interpolated."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    return float(np.trapezoid(log_interpolate(frequencies, spectrum, grid), grid))


def rms_jitter(frequencies, phase_spectrum, carrier, low=JITTER_BAND[0], high=JITTER_BAND[1]):
    """Rms jitter (s) of a carrier from its single-sided phase spectrum S_phi (rad^2/Hz)."""
    if carrier <= 0:
        raise JitterError("carrier frequency must be positive")
    return math.sqrt(integrate_band(frequencies, phase_spectrum, low, high)) / (2 * math.pi * carrier)


def phase_noise_dbc(phase_spectrum):
    """L(f) in dBc/Hz from a single-sided phase spectrum."""
    return 10 * np.log10(0.5 * np.asarray(phase_spectrum))


# impulse sensitivity

def fourier_fit(phases, values, harmonics):
    """Coefficients [a0, a1, b1, ...] of a periodic fit to samples at phases (cycles)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 2:
        raise JitterError(f"{len(phases)} samples cannot carry {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        result = result + coefficients[2 * order - 1] * np.cos(2 * np.pi * order * phases)
        result = result + coefficients[2 * order] * np.sin(2 * np.pi * order * phases)
    return result


def carrier_weights(coefficients, phases):
    """ISF less its mean on each side of the tank; the n side runs half a cycle behind."""
    phases = np.asarray(phases, dtype=float)
    return (fourier_value(coefficients, phases) - coefficients[0],
            fourier_value(coefficients, phases + 0.5) - coefficients[0])


# noise shaping through the loop

def filter_transimpedance(loop, frequencies):
    """v_tune per amp into the pump node, from the filter values."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    g0 = 1.0 / loop.r0
    g3 = 1.0 / loop.r3
    result = []
    for value in s:
        admittance = np.array([
            [value * loop.c1 + g0 + g3, -g0, -g3],
            [-g0, value * loop.c0 + g0, 0.0],
            [-g3, 0.0, value * loop.c3 + g3],
        ])
        result.append(np.linalg.solve(admittance, np.array([1.0, 0.0, 0.0]))[2])
    return np.array(result)


def loop_shapes(loop, frequencies):
    """Closed-loop shapes: low-pass G/(1+G), high-pass 1/(1+G), and v_tune per pump amp."""
    gain = np.asarray(loop.open_loop(frequencies))
    if gain.shape != np.shape(frequencies) or not np.all(np.isfinite(gain)):
        raise JitterError("the loop's open-loop gain is not finite")
    return gain / (1 + gain), 1 / (1 + gain), filter_transimpedance(loop, frequencies)


def resistor_to_tune(loop, frequencies):
    """v_tune per volt of noise in series with R0 and with R3, pump node open."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    z_tune = filter_transimpedance(loop, frequencies)
    pump_side = s * loop.c1 + 1.0 / (loop.r0 + 1.0 / (s * loop.c0))
    through_r0 = -z_tune * s * loop.c0 / (1 + s * loop.r0 * loop.c0)
    through_r3 = z_tune * pump_side
    return through_r0, through_r3


def frozen_edge_noise(frequencies, voltage_spectrum, slew, swing, fref):
    """White time noise (s^2/Hz) of an edge from a node's noise while it crosses, sampled at fref.

    The node is linearized at the instant it crosses, with every other node held where it is,
    so below 1/(2 pi tau) (tau = swing / slew, the time the edge takes) the spectrum carries the
    static gain of stages the edge passes through in an instant. Only the noise above that
    corner, or above fref/2 where that is higher, is taken; it folds into a white floor.
    """
    if slew <= 0 or swing <= 0 or fref <= 0:
        raise JitterError("slew, swing and reference frequency must be positive")
    corner = max(slew / (2 * np.pi * swing), fref / 2)
    frequencies = np.asarray(frequencies, dtype=float)
    if corner >= frequencies[-1]:
        raise JitterError("edge noise sweep ends below the edge's own corner")
    variance = integrate_band(frequencies, voltage_spectrum, corner, frequencies[-1]) / slew ** 2
    return np.full(len(frequencies), 2 * variance / fref)


def gated_noise(current_spectrum, duty, white):
    """Low-frequency spectrum of a current noise gated on for a share duty of each period.

    The gated source keeps duty^2 of its spectrum and folds duty - duty^2 of its white
    floor down to low frequency.
    """
    if not 0 < duty < 1:
        raise JitterError(f"duty {duty} must lie between 0 and 1")
    if not white >= 0:
        raise JitterError("white floor must be a non-negative number")
    return duty ** 2 * np.asarray(current_spectrum, dtype=float) + (duty - duty ** 2) * white


# supply ripple

def ripple_jitter(frequencies, paths, ripple_pp=RIPPLE_PP):
    """Worst peak-to-peak output time error from ripple through paths added as phasors.

    paths maps a name to the complex output time displacement (s) per volt of rail at each
    frequency. Returns the worst peak-to-peak value, its frequency and each path's own worst.
    """
    if not paths:
        raise JitterError("no ripple paths")
    total = np.zeros(len(frequencies), dtype=complex)
    own = {}
    for name, response in paths.items():
        response = np.asarray(response, dtype=complex)
        if response.shape != np.shape(frequencies) or not np.all(np.isfinite(response)):
            raise JitterError(f"ripple path {name} is not finite at every frequency")
        total = total + response
        own[name] = float(np.max(np.abs(response)) * ripple_pp)
    worst = int(np.argmax(np.abs(total)))
    return float(np.abs(total[worst]) * ripple_pp), float(frequencies[worst]), own


# oscillator

def oscillator_noise(cycle, runs, kvco, carrier):
    """Free-running oscillator phase noise S_phi(f), with its parts, from the ISF and the noise.

    The carrier band is the tank noise at the carrier weighted at each bias point by the ISF
    less its mean, the cyclostationary form of Hajimiri and Lee; the mean of the ISF takes the
    low-frequency noise of the common-mode tank current. The varactor gate noise enters as
    tuning noise through the whole gain, which bounds it.
    """
    coefficients = cycle["coefficients"]
    c0 = coefficients[0]
    weight_p, weight_n = carrier_weights(coefficients, [point["phase"] for point in cycle["points"]])
    frequencies = runs["frequencies"]
    carrier_rate = float(np.mean(runs["carrier"]))
    coil_rate = float(np.mean(weight_p ** 2 + weight_n ** 2)
                      * log_interpolate(frequencies, runs["coil"], carrier)[0])
    common = np.mean(runs["common"], axis=0)
    gates = np.max(np.array(runs["gates"]), axis=0)
    omega = 2 * np.pi * frequencies
    parts = {
        "oscillator_carrier": carrier_rate / omega ** 2,
        "oscillator_coil": coil_rate / omega ** 2,
        "oscillator_low_frequency": c0 ** 2 * common / omega ** 2,
        "oscillator_varactor_bias": kvco ** 2 * gates / frequencies ** 2,
    }
    floor = np.finfo(float).tiny
    return frequencies, {name: np.maximum(spectrum, floor) for name, spectrum in parts.items()}


def oscillator_supply(cycle, runs, kvco):
    """Oscillator frequency per volt of the 1.2 V rail (Hz/V, complex) at each frequency.

    The tank currents at each bias point are weighted by the ISF and averaged over the
    cycle; the varactor gates add their own ripple through the whole gain, which bounds them.
    """
    coefficients = cycle["coefficients"]
    phases = np.array([point["phase"] for point in cycle["points"]])
    weight_p = fourier_value(coefficients, phases)
    weight_n = fourier_value(coefficients, phases + 0.5)
    added = np.mean([weight_p[number] * current_p + weight_n[number] * current_n
                     for number, (current_p, current_n) in enumerate(runs["supply"])], axis=0)
    gates = np.array(runs["supply_gates"])
    largest = gates[np.argmax(np.abs(gates), axis=0), np.arange(gates.shape[1])]
    return runs["supply_frequencies"], added / (2 * np.pi) - kvco * largest


# the two figures

def random_jitter(loop, carrier, cycle, runs, paths, edges, pump):
    """Integrated random jitter from 10 kHz to 100 MHz, an estimate, with each source's part.

    The oscillator's phase noise comes from its impulse sensitivity (cycle) and .noise at the
    bias points of its cycle (runs); the paths (paths, edges), pump and filter (pump) come from
    .noise at their operating points. Each is shaped by the loop model and integrated at the
    output frequency. Returns the figures and the output spectra by source.
    """
    fref = float(loop.fref)
    duty = paths["overlap"] * fref

    grid = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 161)
    low_pass, high_pass, z_tune = loop_shapes(loop, grid)
    tuning = (loop.kvco / grid) ** 2 * np.abs(high_pass) ** 2
    timing = (2 * np.pi * carrier) ** 2 * np.abs(low_pass) ** 2

    # shape the oscillator by the loop's high-pass
    vco_frequencies, vco_parts = oscillator_noise(cycle, runs, loop.kvco, cycle["frequency"])
    output = {name: log_interpolate(vco_frequencies, spectrum, grid) * np.abs(high_pass) ** 2
              for name, spectrum in vco_parts.items()}
    free_running = sum(log_interpolate(vco_frequencies, spectrum, grid) for spectrum in vco_parts.values())

    # shape the edges at the detector by the low-pass
    stage = frozen_edge_noise(runs["frequencies"], runs["divider"], cycle["divider_slew"],
                              CML_SWING, fref)
    dividers = CML_STAGES * stage[0] * np.ones(len(grid))
    output["cml_dividers"] = dividers * timing
    for label in ("reference", "feedback"):
        output[f"{label}_path"] = log_interpolate(edges["frequencies"], edges[label], grid) * timing

    # shape the pump current and the filter resistors through the filter
    white = float(log_interpolate(pump["frequencies"], pump["on"], fref / 2)[0])
    pump_current = (gated_noise(pump["on"], duty, white) + (1 - duty) * pump["off"])
    output["pump"] = (log_interpolate(pump["frequencies"], pump_current, grid)
                      * np.abs(z_tune) ** 2 * tuning)
    through_r0, through_r3 = resistor_to_tune(loop, grid)
    r0_voltage = log_interpolate(pump["frequencies"], pump["r0"], grid) * loop.r0 ** 2
    r3_voltage = log_interpolate(pump["frequencies"], pump["r3"], grid) * loop.r3 ** 2
    output["filter"] = (np.abs(through_r0) ** 2 * r0_voltage + np.abs(through_r3) ** 2 * r3_voltage) * tuning

    # integrate each part and the whole
    result = {}
    for name, spectrum in output.items():
        result[f"{name}_ps"] = rms_jitter(grid, spectrum, carrier) * 1e12
    total = sum(output.values())
    result["random_jitter_ps"] = rms_jitter(grid, total, carrier) * 1e12
    oscillator = sum(output[name] for name in vco_parts)
    result["oscillator_ps"] = rms_jitter(grid, oscillator, carrier) * 1e12

    # report the oscillator's own figures
    coefficients = cycle["coefficients"]
    fine = np.linspace(0, 1, 400, endpoint=False)
    isf_rms = float(np.sqrt(np.mean(fourier_value(coefficients, fine) ** 2)))
    capacitance = abs(runs["tank_admittance"].imag) / (2 * np.pi * carrier)
    q_max = capacitance * cycle["amplitude"]
    result.update({
        "oscillator_free_running_dbc_at_1mhz": float(phase_noise_dbc(
            log_interpolate(grid, free_running, 1e6))[0]),
        "isf_rms_rad_per_fc": isf_rms * 1e-15,
        "isf_mean_rad_per_fc": float(coefficients[0]) * 1e-15,
        "q_max_fc": q_max * 1e15,
        "gamma_rms": isf_rms * q_max,
        "kick_fit_residual_fs": cycle["kicks"]["residual_rms"] * 1e15,
        "oscillator_frequency_ghz": cycle["frequency"] / 1e9,
        "pump_on_share": duty,
    })
    return result, {"frequencies": grid, "output": output, "free_running": free_running}


def deterministic_jitter(loop, carrier, cycle, runs, paths, pump):
    """Worst peak-to-peak output jitter for 20 mV pp of ripple on the 1.2 V rail, 1 to 100 MHz.

    The paths' rail sensitivities enter the loop model at their own points and add as phasors.
    """
    fref = float(loop.fref)
    duty = paths["overlap"] * fref

    grid, oscillator = oscillator_supply(cycle, runs, loop.kvco)
    if len(grid) != len(pump["supply_frequencies"]) or not np.allclose(grid, pump["supply_frequencies"]):
        raise JitterError("the oscillator and pump rail sweeps differ in frequency")
    low_pass, high_pass, z_tune = loop_shapes(loop, grid)
    pump_current = duty * pump["supply_on"] + (1 - duty) * pump["supply_off"]
    responses = {
        "reference_path": low_pass * paths["reference_slope"],
        "feedback_path": -low_pass * paths["feedback_slope"],
        "pump": -(loop.kvco * z_tune * pump_current * high_pass) / (2j * np.pi * grid * carrier),
        "oscillator": -(oscillator * high_pass) / (2j * np.pi * grid * carrier),
    }
    worst, frequency, own = ripple_jitter(grid, responses)

    def at(values, frequency):
        return float(np.abs(values[np.argmin(np.abs(np.log(grid / frequency)))]))

    others, _, _ = ripple_jitter(grid, {name: value for name, value in responses.items() if name != "pump"})
    result = {"deterministic_jitter_ps": worst * 1e12, "worst_ripple_mhz": frequency / 1e6,
              "deterministic_jitter_without_pump_ps": others * 1e12}
    for name, value in own.items():
        result[f"{name}_pp_ps"] = value * 1e12
    result.update({
        "reference_delay_ps_per_v": paths["reference_slope"] * 1e12,
        "feedback_delay_ps_per_v": paths["feedback_slope"] * 1e12,
        "feedback_minus_reference_ps_per_v": (paths["feedback_slope"] - paths["reference_slope"]) * 1e12,
        "pump_ua_per_v_1mhz": at(pump_current, 1e6) * 1e6,
        "pump_ua_per_v_10mhz": at(pump_current, 1e7) * 1e6,
        "pump_ua_per_v_100mhz": at(pump_current, 1e8) * 1e6,
        "pump_on_ua_per_v_10mhz": at(pump["supply_on"], 1e7) * 1e6,
        "oscillator_khz_per_v_1mhz": at(oscillator, 1e6) / 1e3,
        "oscillator_khz_per_v_100mhz": at(oscillator, 1e8) / 1e3,
    })
    return result
