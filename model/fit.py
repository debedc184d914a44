"""Parameters of the behavioural model from the block runs on transistors."""

import numpy as np
from scipy.optimize import least_squares

from model.avelog import Bandpass, ModelError, RmsConverter, Slicer, Transconductor, thermal_voltage

# terms of each row of the ladder, the diagonal included for the leak and damping
ROW_TERMS = ([0, 1], [0, 1, 2], [1, 2, 3], [2, 3])
# output expanders sit on states 1 and 3
OUTPUT_STATES = [0, 2]
# the largest share of the tails used in the fit, clear of the saturated ends
TRANSFER_SHARE = 0.9
# steps of the solver's own noise in a swept output, as a share of the tail
MONOTONIC_TOLERANCE = 1e-4
# largest share of the gm output's span in either outer tenth of its sweep
# (a tenth for a linear pair)
SATURATED_SHARE = 0.01
# evaluations of the ladder fit, a count and not a time
FIT_EVALUATIONS = 400
# first guess of each subtractor mirror's lag, a pole near 30 kHz
START_LAG_S = 5e-6


def _vectors(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.shape[-1] != length or not np.all(np.isfinite(array)):
            raise ModelError("block record has unequal lengths or a non-finite value")
    return arrays


def transconductor(voltage, current_up, current_un, noise_hz=None, noise_density=None):
    """Fit v - v_os = R u / 2 + 2 V_s artanh(u / (2 I_t)) to a sweep of the pair's output currents."""
    voltage, current_up, current_un = _vectors(voltage, current_up, current_un)
    if len(voltage) < 20 or np.any(np.diff(voltage) <= 0):
        raise ModelError("the gm sweep must rise through at least 20 points")
    output = current_up - current_un
    tail = (output[-1] - output[0]) / 4
    if np.any(np.diff(output) < -MONOTONIC_TOLERANCE * abs(tail)):
        raise ModelError("the gm output does not rise with its input")
    if tail <= 0:
        raise ModelError("the gm sweep shows no tail current")
    # the tails are read from the ends, so the outer tenths of the sweep must be flat
    edge = 0.1 * (voltage[-1] - voltage[0])
    inner = np.interp([voltage[0] + edge, voltage[-1] - edge], voltage, output)
    if max(inner[0] - output[0], output[-1] - inner[1]) > SATURATED_SHARE * (output[-1] - output[0]):
        raise ModelError("the gm sweep does not reach the pair's tails at its ends")
    offset = float(np.interp(0.0, output, voltage))
    share = output / (2 * tail)
    used = np.abs(share) < TRANSFER_SHARE
    if np.count_nonzero(used) < 10:
        raise ModelError("too few points of the gm sweep inside its tails")
    basis = np.column_stack([output[used] / 2, 2 * np.arctanh(share[used])])
    (resistance, slope), *_ = np.linalg.lstsq(basis, voltage[used] - offset, rcond=None)
    return Transconductor(resistance, slope, tail, offset, noise_hz, noise_density)


def bandpass(frequency, states, output, copy, drive, temp_c, band=(5.0, 30e3), slow_band=(5.0, 300.0)):
    """A, b, c_y and c_r of the orthonormal ladder from the ac response of its states and outputs.

    states holds the complex voltage of each state's buffer output against
    the quiescent log voltage vq, per volt of input; the modulation is
    x = -v / U_T, since the devices on a state carry exp((v_q - v_b) / U_T).
    drive is the transconductor's du/dv, which turns the volt input into its
    current.

    The terms of each row first come from s x_i = sum a_ij x_j (+ b_4 u),
    rows 1 and 2 over slow_band only, since the poles of their subtractor
    mirrors lie at a few kHz. The ladder's coefficients, its diagonal and b_4,
    c_1 and c_3 are then refined together so that the model's states and
    output follow the measured ones over band, each error taken against the
    peak of its own response.
    """
    frequency = np.asarray(frequency, dtype=float)
    states = np.asarray(states, dtype=complex)
    output, copy = np.asarray(output, dtype=complex), np.asarray(copy, dtype=complex)
    if states.shape != (4, len(frequency)) or output.shape != frequency.shape or copy.shape != frequency.shape:
        raise ModelError("ac record must hold four states and two outputs at each frequency")
    if not (np.all(np.isfinite(states)) and np.all(np.isfinite(output)) and np.all(np.isfinite(copy))):
        raise ModelError("ac record holds a non-finite value")
    drive = _positive_drive(drive)
    modulation = -states / thermal_voltage(temp_c)
    laplace = 2j * np.pi * frequency
    used = (frequency >= band[0]) & (frequency <= band[1])
    slow = (frequency >= slow_band[0]) & (frequency <= slow_band[1])
    if np.count_nonzero(used) < 8 or np.count_nonzero(slow) < 8:
        raise ModelError("too few ac points in the fitting bands")

    # row by row
    a = np.zeros((4, 4))
    b = np.zeros(4)
    for row, terms in enumerate(ROW_TERMS):
        points = slow if row < 2 else used
        columns = [modulation[term, points] for term in terms]
        if row == 3:
            columns.append(np.full(np.count_nonzero(points), drive, dtype=complex))
        target = laplace[points] * modulation[row, points]
        weight = 1 / np.abs(target)
        solution = _real_lstsq(np.column_stack(columns) * weight[:, None], target * weight)
        a[row, terms] = solution[:len(terms)]
        if row == 3:
            b[3] = solution[-1]
    c_out = np.zeros(4)
    c_out[OUTPUT_STATES] = _output_terms(modulation[:, used], output[used])

    # whole ladder against the measured responses
    mask = np.zeros((4, 4), dtype=bool)
    for row, terms in enumerate(ROW_TERMS):
        mask[row, terms] = True
    measured = np.vstack([modulation[:, used], output[used]])
    scale = np.max(np.abs(measured), axis=1, keepdims=True)

    count = mask.sum()
    taps = len(OUTPUT_STATES)

    def unpack(vector):
        matrix = np.zeros((4, 4))
        matrix[mask] = vector[:count]
        gain = vector[count]
        output_taps = vector[count + 1:count + 1 + taps]
        return matrix, gain, output_taps, vector[count + 1 + taps:]

    def error(vector):
        matrix, gain, output_taps, lags = unpack(vector)
        source = np.zeros(4)
        source[3] = gain * drive
        model = _responses(matrix, source, lags, laplace[used])
        rows = np.vstack([model, output_taps @ model[OUTPUT_STATES]])
        difference = (rows - measured) / scale
        return np.concatenate([difference.real.ravel(), difference.imag.ravel()])

    start = np.concatenate([a[mask], [b[3]], c_out[OUTPUT_STATES], np.full(4, START_LAG_S)])
    lower = np.full(len(start), -np.inf)
    lower[-4:] = 0.0
    solution = least_squares(error, start, x_scale=np.abs(start) + 1e-30, bounds=(lower, np.inf),
                             max_nfev=FIT_EVALUATIONS)
    if not solution.success:
        raise ModelError(f"the ladder fit did not converge: {solution.message}")
    a, gain, output_taps, lags = unpack(solution.x)
    b = np.array([0.0, 0.0, 0.0, gain])
    c_out = np.zeros(4)
    c_out[OUTPUT_STATES] = output_taps
    c_rms = np.zeros(4)
    c_rms[OUTPUT_STATES] = _output_terms(modulation[:, used], copy[used])
    return Bandpass(a, b, c_out, c_rms, lags)


def _responses(matrix, source, lags, laplace):
    return np.column_stack([np.linalg.solve(np.diag(value * (1 + value * lags)) - matrix, source)
                            for value in laplace])


def _output_terms(modulation, response):
    columns = np.column_stack([modulation[state] for state in OUTPUT_STATES])
    weight = 1 / np.abs(response)
    return _real_lstsq(columns * weight[:, None], response * weight)


def _positive_drive(drive):
    drive = float(drive)
    if not np.isfinite(drive) or drive <= 0:
        raise ModelError(f"transconductance must be positive, got {drive}")
    return drive


def _real_lstsq(matrix, target):
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def rms_converter(time, ihys, step_s, step_a, floor_window):
    """Gain, floor and time constant of the rms converter from a step of its copy input.

    After the step, I^2 is a first-order low-pass of g^2 r^2 + I_f^2 with
    time constant tau / 2, so tau is twice the time that I^2 takes to cover
    1 - 1/e of its change.
    """
    time, ihys = _vectors(time, ihys)
    if np.any(np.diff(time) <= 0) or step_a <= 0:
        raise ModelError("rms record must rise in time, with a positive step")
    rest = (time >= floor_window[0]) & (time <= floor_window[1])
    settled = time >= time[-1] - 0.1 * (time[-1] - step_s)
    if not rest.any() or not settled.any() or time[-1] <= step_s:
        raise ModelError("rms record does not cover its rest and the end of its step")
    floor = float(np.mean(ihys[rest]))
    final = float(np.mean(ihys[settled]))
    if floor <= 0 or final <= floor:
        raise ModelError(f"rms output does not rise from its floor: {floor:.3g} to {final:.3g} A")
    gain = np.sqrt(final ** 2 - floor ** 2) / step_a
    square = ihys ** 2
    target = floor ** 2 + (1 - np.exp(-1)) * (final ** 2 - floor ** 2)
    after = np.nonzero((time > step_s) & (square >= target))[0]
    if not len(after):
        raise ModelError("rms output never covers 1 - 1/e of its step")
    crossing = after[0]
    fraction = (target - square[crossing - 1]) / (square[crossing] - square[crossing - 1])
    reached = time[crossing - 1] + fraction * (time[crossing] - time[crossing - 1])
    return RmsConverter(gain, floor, 2 * (reached - step_s))


def thresholds(time, difference, output, vdd, rise_window, fall_window):
    """Difference at which the comparator output rises within rise_window and falls within fall_window."""
    time, difference, output = _vectors(time, difference, output)
    high = output > vdd / 2
    found = []
    for (start, end), edge in ((rise_window, 1), (fall_window, -1)):
        inside = (time[1:] > start) & (time[1:] < end)
        changes = np.nonzero(inside & (np.diff(high.astype(int)) == edge))[0]
        if len(changes) != 1:
            raise ModelError(f"expected one {'rising' if edge > 0 else 'falling'} comparator edge "
                             f"from {start * 1e3:.3g} to {end * 1e3:.3g} ms, found {len(changes)}")
        found.append(float(difference[changes[0] + 1]))
    return found


def delay(time, output, vdd, step_time):
    time, output = _vectors(time, output)
    after = np.nonzero((time > step_time) & (np.abs(output - output[np.searchsorted(time, step_time)]) > vdd / 2))[0]
    if not len(after):
        raise ModelError(f"comparator output does not change after the step at {step_time * 1e3:.3g} ms")
    return float(time[after[0]] - step_time)


def slicer(time, difference, outputs, codes, vdd, ihys, ramp, steps):
    """Hysteresis fraction, offsets, trim step, half step and decision delay from the ramps.

    difference is iyp - iyn in A; outputs are the comparator outputs at the
    two codes, then at the first code with the half step of calibration,
    each with ihys on, which moves both thresholds alike. ramp is (start, top, end) of the
    triangle, steps the times of the rising and falling steps after it.
    """
    if len(outputs) != 3 or len(codes) != 2 or codes[0] == codes[1]:
        raise ModelError("the slicer needs outputs at two codes and one during calibration")
    start, top, end = ramp
    offsets = []
    widths = []
    for output in outputs:
        rise, fall = thresholds(time, difference, output, vdd, (start, top), (top, end))
        if rise < fall:
            raise ModelError(f"the comparator rises at {rise:.3g} A, below where it falls, {fall:.3g} A")
        offsets.append((rise + fall) / 2)
        widths.append(rise - fall)
    fraction = widths[0] / (2 * _positive_drive(ihys))
    step_a = (offsets[1] - offsets[0]) / (codes[1] - codes[0])
    delays = [delay(time, outputs[0], vdd, moment) for moment in steps]
    return dict(fraction=fraction, offset_a=offsets[0], code=codes[0], step_a=step_a,
                half_step_a=offsets[2] - offsets[0], delay_s=float(np.mean(delays)), delays_s=delays)


def threshold_at(measured, code, calibrating=False):
    """The comparator threshold at a trim code, with the half step while calibrating."""
    level = measured["offset_a"] + (code - measured["code"]) * measured["step_a"]
    return level + (measured["half_step_a"] if calibrating else 0.0)


def trimmed_slicer(measured, search):
    """The slicer after the calibration logic's search on its own threshold, without noise."""
    found = search(lambda trial: threshold_at(measured, trial, calibrating=True),
                   lambda index, threshold: 0.0 > threshold)
    return Slicer(measured["fraction"], threshold_at(measured, found), measured["delay_s"]), found
