"""Sampled loop model"""

from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


def expm(matrix):
    """Matrix exponential by scaling and squaring a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix / (2.0 ** squarings)
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 24):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Loop:
    """Charge-pump loop with a third-order filter, sampled at the reference edges.

    Filter states are v_cp (C1), v_c0 (C0) and v_tune (C3), as deviations from the
    lock point.  The fourth state is the feedback edge's advance in seconds, so the
    detector input error is e = e0 - advance.
    """

    i_up: float           # pump source current (A)
    i_down: float         # pump sink current (A)
    kvco: float           # oscillator gain at the lock point (Hz/V)
    n: int                # divide ratio
    fref: float           # reference frequency (Hz)
    r0: float
    c0: float
    c1: float
    r3: float
    c3: float
    divider_delay: float = 0.0   # oscillator edge to feedback edge (s)
    charge_offsets: tuple = None  # detector offsets of the measured pump charge (s)
    charge_values: tuple = None   # net charge a cycle at those offsets (C)
    c_vtune: float = 0.0          # oscillator's tuning port, beside C3 (F)

    def __post_init__(self):
        if (self.charge_offsets is None) != (self.charge_values is None):
            raise ModelError("pump charge needs both offsets and values")
        if self.charge_offsets is not None:
            offsets = np.asarray(self.charge_offsets, dtype=float)
            values = np.asarray(self.charge_values, dtype=float)
            if offsets.shape != values.shape or len(offsets) < 3:
                raise ModelError("pump charge needs at least three offsets, each with a value")
            if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
                raise ModelError("pump charge holds a non-finite value")
            order = np.argsort(offsets)
            offsets, values = offsets[order], values[order]
            if np.any(np.diff(offsets) <= 0):
                raise ModelError("pump charge offsets repeat")
            if np.any(np.diff(values) <= 0):
                raise ModelError("pump charge does not rise with the offset")
            if not values[0] < 0 < values[-1]:
                raise ModelError("pump charge does not change sign inside the measured offsets")
            self._curve = (offsets, values)
        else:
            self._curve = None
        if self.c_vtune < 0:
            raise ModelError("tuning port capacitance is negative")

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def icp(self):
        return 0.5 * (self.i_up + self.i_down)

    @property
    def c_total(self):
        return self.c0 + self.c1 + self.c3_total

    @property
    def c3_total(self):
        return self.c3 + self.c_vtune

    @property
    def static_offset(self):
        """Detector offset at zero net charge (s); the model's errors are taken from it."""
        if self._curve is None:
            return 0.0
        offsets, values = self._curve
        return float(np.interp(0.0, values, offsets))

    @property
    def pump_gain(self):
        """Small-signal charge a cycle per second of offset at the lock point (A).

        The slope is fitted to the three measured offsets nearest the zero-charge point.
        """
        if self._curve is None:
            return self.icp
        offsets, values = self._curve
        nearest = np.argsort(np.abs(offsets - self.static_offset))[:3]
        slope, _ = np.polyfit(offsets[nearest], values[nearest], 1)
        return float(slope)

    def state_matrix(self):
        g0 = 1.0 / self.r0
        g3 = 1.0 / self.r3
        a = np.zeros((4, 4))
        a[0] = [-(g0 + g3) / self.c1, g0 / self.c1, g3 / self.c1, 0.0]
        a[1] = [g0 / self.c0, -g0 / self.c0, 0.0, 0.0]
        a[2] = [g3 / self.c3_total, 0.0, -g3 / self.c3_total, 0.0]
        a[3] = [0.0, 0.0, self.kvco / (self.n * self.fref), 0.0]
        return a

    def pump_charge(self, error):
        """Net charge into the filter for a detector input error (s) from the lock point.

        With a measured curve the charge is interpolated between its points and continued
        beyond them at i_up or i_down. Without one it is the pump current times the error.
        """
        if self._curve is None:
            return (self.i_up if error > 0 else self.i_down) * error
        offsets, values = self._curve
        offset = error + self.static_offset
        if offset > offsets[-1]:
            return values[-1] + self.i_up * (offset - offsets[-1])
        if offset < offsets[0]:
            return values[0] + self.i_down * (offset - offsets[0])
        return float(np.interp(offset, offsets, values))

    def step_response(self, error0, cycles, frequency_offset=0.0, samples_per_cycle=16, start=None,
                      states=None):
        """Detector errors e[k] and v_tune after a phase step of error0 seconds.

        frequency_offset is the oscillator's error at the starting v_tune (Hz). The states are
        deviations from that start; start gives them at the first edge (zero if None). A list
        given as states gets the state at each reference edge, before the pump's charge.
        Returns (errors, times, v_tune) with v_tune sampled samples_per_cycle times a cycle.
        """
        a = self.state_matrix()
        drift = np.array([0.0, 0.0, 0.0, frequency_offset / (self.n * self.fref)])
        sub = self.period / samples_per_cycle
        step, drift_step = self._discretise(a, drift, sub)
        before, drift_before = self._discretise(a, drift, self.divider_delay)

        state = np.zeros(4) if start is None else np.array(start, dtype=float)
        errors, times, v_tune = [], [], []
        for cycle in range(cycles):
            if states is not None:
                states.append(state.copy())
            # read the advance one divider delay before the reference edge
            sampled = before @ state + drift_before
            error = error0 - sampled[3]
            errors.append(error)

            # dump the pump charge on C1
            state = state.copy()
            state[0] += self.pump_charge(error) / self.c1

            for index in range(samples_per_cycle):
                times.append((cycle + index / samples_per_cycle) * self.period)
                v_tune.append(state[2])
                state = step @ state + drift_step
        return np.array(errors), np.array(times), np.array(v_tune)

    @staticmethod
    def _discretise(a, drift, interval):
        """Exact transition over interval for x' = a x + drift (drift constant)."""
        size = len(a)
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size] = a
        augmented[:size, size] = drift
        transition = expm(augmented * interval)
        return transition[:size, :size], transition[:size, size]

    def open_loop(self, frequencies):
        """Loop gain at each frequency (Hz), continuous time with the divider delay."""
        a = self.state_matrix()[:3, :3]
        gains = []
        for frequency in frequencies:
            s = 2j * np.pi * frequency
            solve = np.linalg.solve(s * np.eye(3) - a, np.array([1.0 / self.c1, 0.0, 0.0]))
            z_tune = solve[2]
            gains.append(self.pump_gain * self.kvco * z_tune / (self.n * s)
                         * np.exp(-s * self.divider_delay))
        return np.array(gains)

    def open_loop_sampled(self, frequencies):
        """Loop gain of the sampled loop at each frequency (Hz) below fref / 2.

        The pump charge is an impulse into C1 at each reference edge, and the error is read one
        divider delay before the next edge, as in step_response.
        """
        a = self.state_matrix()
        cycle, _ = self._discretise(a, np.zeros(4), self.period)
        before, _ = self._discretise(a, np.zeros(4), self.period - self.divider_delay)
        kick = np.array([self.pump_gain / self.c1, 0.0, 0.0, 0.0])
        gains = []
        for frequency in frequencies:
            z = np.exp(2j * np.pi * frequency * self.period)
            response = np.linalg.solve(z * np.eye(4) - cycle, kick)
            gains.append((before @ response)[3])
        return np.array(gains)

    def bandwidth_and_margin(self):
        """Closed-loop -3 dB bandwidth (Hz) and phase margin (degrees) of the sampled loop."""
        frequencies = np.logspace(4, np.log10(0.45 * self.fref), 4000)
        gain = self.open_loop_sampled(frequencies)
        magnitude = np.abs(gain)
        if not (magnitude[0] > 1.0 > magnitude[-1]):
            raise ModelError("loop gain does not cross unity between 10 kHz and fref / 2")
        crossing = np.argmax(magnitude < 1.0)
        margin = 180.0 + np.degrees(np.angle(gain[crossing]))
        closed = np.abs(gain / (1.0 + gain))
        if not np.any(closed < 1.0 / np.sqrt(2.0)):
            raise ModelError("closed loop does not fall 3 dB below fref / 2")
        bandwidth = frequencies[np.argmax(closed < 1.0 / np.sqrt(2.0))]
        return bandwidth, margin
