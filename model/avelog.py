"""Behavioural model of the Avelog detector: transconductor, bandpass, rms converter and slicer."""

import numpy as np
from scipy.linalg import expm

from measure import MeasureError
from measure.manchester import bit_errors

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CODE_BITS = 5
MID_CODE = 16


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, got {value}")
    return value


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value}")
    return value


class Transconductor:
    """Source-degenerated pair in weak inversion, with its input-referred noise.

    v - v_os = R i + 2 V_s artanh(i / I_t),   u = I_up - I_un = 2 i

    i is the current through the degeneration R, I_t the current of each
    tail and V_s the pair's source-referred slope, so the pair cannot give
    more than |u| = 2 I_t (its class-A limit). The noise is the density of
    the whole path referred to the input, e_n(f) in V/sqrt(Hz).
    """

    def __init__(self, resistance, slope_v, tail_a, offset_v=0.0, noise_hz=None, noise_density=None):
        self.resistance = _positive("degeneration resistance", resistance)
        self.slope_v = _positive("source slope", slope_v)
        self.tail_a = _positive("tail current", tail_a)
        self.offset_v = _finite("input offset", offset_v)
        self.noise_hz = self.noise_density = None
        if noise_hz is not None or noise_density is not None:
            frequency = np.asarray(noise_hz, dtype=float)
            density = np.asarray(noise_density, dtype=float)
            if (frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2
                    or not np.all(np.isfinite(density)) or np.any(density < 0)
                    or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0):
                raise ModelError("noise density must be non-negative values on rising positive frequencies")
            self.noise_hz, self.noise_density = frequency, density
        fraction = np.linspace(-1, 1, 4001)[1:-1]
        self._current = 2 * self.tail_a * fraction
        self._voltage = self.voltage(self._current)

    def voltage(self, current):
        branch = np.asarray(current, dtype=float) / 2
        if np.any(np.abs(branch) >= self.tail_a):
            raise ModelError("current beyond the pair's tails")
        return self.offset_v + self.resistance * branch + 2 * self.slope_v * np.arctanh(branch / self.tail_a)

    def current(self, voltage):
        return np.interp(voltage, self._voltage, self._current)

    @property
    def transconductance(self):
        """du/dv at the offset, 2 / (R + 2 V_s / I_t)."""
        return 2 / (self.resistance + 2 * self.slope_v / self.tail_a)

    def noise(self, shape, step_s, rng):
        """Seeded input noise of density e_n(f), sampled every step_s, along the last axis."""
        if self.noise_hz is None:
            raise ModelError("the transconductor has no noise density")
        return coloured_noise(self.noise_hz, self.noise_density, shape, step_s, rng)


def coloured_noise(frequency, density, shape, step_s, rng):
    """Gaussian noise whose one-sided density follows density(frequency), held flat beyond its ends.

    White samples of unit variance have the one-sided density 2 dt, so each
    bin is scaled by density / sqrt(2 dt).
    """
    shape = tuple(np.atleast_1d(shape))
    count = shape[-1]
    white = rng.standard_normal(shape)
    spectrum = np.fft.rfft(white, axis=-1)
    bins = np.fft.rfftfreq(count, step_s)
    scale = np.interp(bins, frequency, density) / np.sqrt(2 * step_s)
    scale[0] = 0.0
    return np.fft.irfft(spectrum * scale, n=count, axis=-1)


class Bandpass:
    """Orthonormal state-space of the four log-domain integrators.

    s (1 + s tau_i) x_i = sum_j a_ij x_j + b_i u,   y = c_y x,   r = c_r x,   x_i >= -1

    x_i is the modulation of the currents of the devices whose sources ride
    on state i, so its class-A limit is x_i = -1, where they reach zero.
    The diagonal of A holds the damping of state 4 and the DC leak of the
    others, and tau_i is the lag of the subtractor mirror that carries row
    i's terms to its capacitor. u is the transconductor's output in A, y the
    comparator's input and r the rms copy, both in A.
    """

    def __init__(self, a, b, c_out, c_rms, lag_s=(0.0, 0.0, 0.0, 0.0)):
        self.a = np.asarray(a, dtype=float)
        self.b = np.asarray(b, dtype=float)
        self.c_out = np.asarray(c_out, dtype=float)
        self.c_rms = np.asarray(c_rms, dtype=float)
        self.lag_s = np.asarray(lag_s, dtype=float)
        if self.a.shape != (4, 4) or any(vector.shape != (4,) for vector in
                                         (self.b, self.c_out, self.c_rms, self.lag_s)):
            raise ModelError("the bandpass needs a 4 x 4 matrix A and vectors b, c_y, c_r and tau of 4")
        for vector in (self.a, self.b, self.c_out, self.c_rms, self.lag_s):
            if not np.all(np.isfinite(vector)):
                raise ModelError("bandpass coefficient is not finite")
        if np.any(self.lag_s < 0):
            raise ModelError("a mirror lag is negative")
        if np.any(np.linalg.eigvals(self.system()[0]).real >= 0):
            raise ModelError("the bandpass is not stable")

    def system(self):
        """d/dt [x, m] of the states and their mirror outputs, m_i = dx_i/dt."""
        matrix = np.zeros((8, 8))
        source = np.zeros(8)
        matrix[:4, 4:] = np.eye(4)
        for row in range(4):
            if self.lag_s[row] > 0:
                matrix[4 + row, :4] = self.a[row] / self.lag_s[row]
                matrix[4 + row, 4 + row] = -1 / self.lag_s[row]
                source[4 + row] = self.b[row] / self.lag_s[row]
            else:
                # no lag: m follows at once, so x_i is a plain integrator
                matrix[row, :4] = self.a[row]
                matrix[row, 4:] = 0.0
                matrix[4 + row, 4 + row] = -1.0
                source[row] = self.b[row]
        return matrix, source

    def states(self, frequency):
        """x / u at each frequency in Hz, states by frequencies."""
        out = []
        for value in np.atleast_1d(frequency):
            laplace = 2j * np.pi * value
            out.append(np.linalg.solve(np.diag(laplace * (1 + laplace * self.lag_s)) - self.a, self.b))
        return np.array(out).T

    def response(self, frequency):
        """y / u at each frequency in Hz."""
        return self.c_out @ self.states(frequency)

    def discrete(self, step_s):
        """z[k+1] = F z[k] + g u[k] for u held over each step, z = [x, m]."""
        matrix, source = self.system()
        augmented = np.zeros((9, 9))
        augmented[:8, :8] = matrix
        augmented[:8, 8] = source
        exact = expm(augmented * step_s)
        return exact[:8, :8], exact[:8, 8]


class RmsConverter:
    """Squarer-divider by its own output with a log-domain low-pass (rms-dc after Mulder).

    tau dI/dt = (g^2 r^2 + I_f^2) / I - I,  that is  (tau / 2) d(I^2)/dt = g^2 r^2 + I_f^2 - I^2

    I is the hysteresis current ihys, r the rms copy of the filter output,
    g the gain from the copy's rms to ihys and I_f the floor at zero input.
    """

    def __init__(self, gain, floor_a, tau_s):
        self.gain = _positive("rms gain", gain)
        self.floor_a = _positive("rms floor", floor_a)
        self.tau_s = _positive("rms time constant", tau_s)

    def steady(self, rms_a):
        return np.sqrt((self.gain * np.asarray(rms_a)) ** 2 + self.floor_a ** 2)

    def decay(self, step_s):
        return np.exp(-2 * step_s / self.tau_s)

    def step(self, square, copy, decay):
        """I^2 one step on, held input over the step."""
        target = (self.gain * copy) ** 2 + self.floor_a ** 2
        return target + (square - target) * decay


class Slicer:
    """Current comparator whose hysteresis is a fraction of ihys, after its trim.

    The output rises once y > o + h ihys and falls once y < o - h ihys,
    t_d later. o is the trimmed offset, h the hysteresis fraction.
    """

    def __init__(self, fraction, offset_a, delay_s):
        self.fraction = _positive("hysteresis fraction", fraction)
        self.offset_a = _finite("slicer offset", offset_a)
        self.delay_s = _finite("decision delay", delay_s)
        if self.delay_s < 0:
            raise ModelError("decision delay must not be negative")

    def decide(self, high, y, ihys):
        upper = self.offset_a + self.fraction * ihys
        lower = self.offset_a - self.fraction * ihys
        return np.where(high, y >= lower, y > upper)


class Detector:
    """Transconductor, bandpass, rms converter and slicer from rest, one record a row."""

    def __init__(self, transconductor, bandpass, rms, slicer):
        self.transconductor = transconductor
        self.bandpass = bandpass
        self.rms = rms
        self.slicer = slicer

    def run(self, voltage, step_s):
        """Sliced data (before the decision delay), filter output and ihys for input voltages, records by samples."""
        voltage = np.atleast_2d(np.asarray(voltage, dtype=float))
        if not np.all(np.isfinite(voltage)):
            raise ModelError("input contains a non-finite value")
        drive = self.transconductor.current(voltage)
        transition, gain = self.bandpass.discrete(step_s)
        decay = self.rms.decay(step_s)
        records, count = voltage.shape
        state = np.zeros((8, records))
        square = np.full(records, self.rms.floor_a ** 2)
        high = np.zeros(records, dtype=bool)
        data = np.zeros((records, count), dtype=bool)
        output = np.zeros((records, count))
        hysteresis = np.zeros((records, count))
        for index in range(count):
            state = transition @ state + np.outer(gain, drive[:, index])
            np.maximum(state[:4], -1.0, out=state[:4])
            y = self.bandpass.c_out @ state[:4]
            copy = self.bandpass.c_rms @ state[:4]
            ihys = np.sqrt(square)
            high = self.slicer.decide(high, y, ihys)
            square = self.rms.step(square, copy, decay)
            data[:, index] = high
            output[:, index] = y
            hysteresis[:, index] = ihys
        return data, output, hysteresis

    def delayed(self, data, step_s):
        shift = int(round(self.slicer.delay_s / step_s))
        if shift == 0:
            return data
        held = np.zeros_like(data)
        held[:, shift:] = data[:, :-shift]
        return held


def manchester_envelope(bits, on_volts, start_s, step_s, count, edge_s=20e-6, bit_s=1e-3):
    """OOK envelope of Manchester bits (a 1 is on then off) with linear edges, zero outside the packet."""
    time = np.arange(count) * step_s
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        for half, value in enumerate((on_volts, 0.0) if bit == "1" else (0.0, on_volts)):
            edge = start_s + (2 * index + half) * bit_s / 2
            if value != level:
                points += [(edge, level), (edge + edge_s, value)]
                level = value
    end = start_s + len(bits) * bit_s
    if level != 0.0:
        points += [(end, level), (end + edge_s, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def count_errors(data, step_s, bits, start_s, decision_delay_s, bit_s=1e-3):
    """Bit errors of each record of sliced data; a record with no edge has lost every bit."""
    time = np.arange(data.shape[1]) * step_s
    errors = []
    for record in data:
        try:
            errors.append(bit_errors(time, record.astype(float), 0.5, bits, start_s, bit_s,
                                     decision_delay_s)["bit_errors"])
        except MeasureError as error:
            if "no edges" not in str(error):
                raise ModelError(str(error)) from None
            errors.append(len(bits))
    return np.array(errors)


def error_free_range(levels_db, errors):
    """Widest run of adjacent levels without error, as (low, high) in dB, or None."""
    levels_db = np.asarray(levels_db, dtype=float)
    errors = np.asarray(errors)
    if levels_db.shape != errors.shape or len(levels_db) < 2 or np.any(np.diff(levels_db) <= 0):
        raise ModelError("levels must rise and match the error counts")
    best = None
    start = None
    for index, clean in enumerate(np.append(errors == 0, False)):
        if clean and start is None:
            start = index
        if not clean and start is not None:
            span = (levels_db[start], levels_db[index - 1])
            if best is None or span[1] - span[0] > best[1] - best[0]:
                best = span
            start = None
    return best


def trim_search(threshold, decide):
    """The successive-approximation search of the calibration logic.

    threshold(code) is the comparator threshold at a code, decide(step, t)
    its decision on that threshold at step k; the trial bit is kept when the
    comparator output is high.
    """
    code = MID_CODE
    for step in range(CODE_BITS):
        trial = MID_CODE >> step
        high = decide(step, threshold(code))
        code = (code & ~trial) | (trial if high else 0) | (trial >> 1)
    return code
