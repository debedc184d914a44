import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import manchester
from model import avelog, filter_design, fit
from model.avelog import Bandpass, Detector, ModelError, RmsConverter, Slicer, Transconductor

STEP_S = 10e-6


def design_bandpass(lag_s=(0.0, 0.0, 0.0, 0.0)):
    a, b, c = filter_design.realisation()
    return Bandpass(a, b / 60e-9, c * 50e-9, c * 20e-9, lag_s)


def detector(offset_a=0.0, sign=1.0):
    bandpass = design_bandpass()
    bandpass.c_out = sign * bandpass.c_out
    return Detector(Transconductor(1e6, 0.04, 50e-9), bandpass, RmsConverter(0.15, 0.1e-9, 4e-3),
                    Slicer(1.2, offset_a, 30e-6))


# transconductor

def test_transconductor_inverts_its_equation():
    pair = Transconductor(1.5e6, 0.044, 50e-9)
    current = np.linspace(-90e-9, 90e-9, 7)
    assert np.allclose(pair.current(pair.voltage(current)), current, atol=1e-12)


def test_transconductance_is_the_slope_at_the_offset():
    pair = Transconductor(1.5e6, 0.044, 50e-9, offset_v=2e-3)
    slope = (pair.current(2e-3 + 1e-5) - pair.current(2e-3 - 1e-5)) / 2e-5
    assert pair.transconductance == pytest.approx(2 / (1.5e6 + 2 * 0.044 / 50e-9))
    assert slope == pytest.approx(pair.transconductance, rel=1e-3)


def test_transconductor_stops_at_its_tails():
    pair = Transconductor(1e6, 0.04, 50e-9)
    assert pair.current(1.0) == pytest.approx(100e-9, rel=1e-3)
    assert pair.current(-1.0) == pytest.approx(-100e-9, rel=1e-3)


@pytest.mark.parametrize("arguments", [(-1e6, 0.04, 50e-9), (1e6, float("nan"), 50e-9), (1e6, 0.04, 0.0)])
def test_transconductor_refuses_a_bad_parameter(arguments):
    with pytest.raises(ModelError):
        Transconductor(*arguments)


def test_transconductor_fit_recovers_its_parameters():
    pair = Transconductor(1.57e6, 0.0441, 49.97e-9, offset_v=1e-3)
    current = np.linspace(-99.9e-9, 99.9e-9, 400)
    voltage = pair.voltage(current)
    fitted = fit.transconductor(voltage, 50e-9 + current / 2, 50e-9 - current / 2)
    assert fitted.resistance == pytest.approx(1.57e6, rel=0.01)
    assert fitted.slope_v == pytest.approx(0.0441, rel=0.01)
    assert fitted.offset_v == pytest.approx(1e-3, abs=1e-5)


def test_transconductor_fit_refuses_a_sweep_short_of_the_tails():
    pair = Transconductor(1.57e6, 0.0441, 50e-9)
    current = np.linspace(-60e-9, 60e-9, 400)
    with pytest.raises(ModelError):
        fit.transconductor(pair.voltage(current), 50e-9 + current / 2, 50e-9 - current / 2)


def test_transconductor_fit_refuses_a_falling_output():
    voltage = np.linspace(-0.4, 0.4, 100)
    current = 50e-9 * np.tanh(voltage / 0.1)
    with pytest.raises(ModelError):
        fit.transconductor(voltage, 50e-9 - current / 2, 50e-9 + current / 2)


def test_noise_follows_its_density():
    rng = np.random.default_rng(5)
    flat = avelog.coloured_noise([1.0, 1e6], [1e-6, 1e-6], (4, 100000), STEP_S, rng)
    assert np.std(flat) == pytest.approx(1e-6 * np.sqrt(0.5 / STEP_S), rel=0.03)
    shaped = avelog.coloured_noise([1.0, 999.0, 1001.0, 1e6], [1e-6, 1e-6, 0.0, 0.0], (4, 100000), STEP_S, rng)
    assert np.std(shaped) == pytest.approx(1e-6 * np.sqrt(1000.0), rel=0.05)


def test_noise_needs_a_density():
    with pytest.raises(ModelError):
        Transconductor(1e6, 0.04, 50e-9).noise((1, 10), STEP_S, np.random.default_rng(1))
    with pytest.raises(ModelError):
        Transconductor(1e6, 0.04, 50e-9, noise_hz=[10.0, 5.0], noise_density=[1e-6, 1e-6])


# bandpass

def test_bandpass_is_the_butterworth_of_its_corners():
    frequency = np.logspace(0, 5, 300)
    numerator, denominator = signal.butter(2, [2 * np.pi * 50, 2 * np.pi * 7000], btype="bandpass", analog=True)
    _, reference = signal.freqs(numerator, denominator, 2 * np.pi * frequency)
    model = design_bandpass().response(frequency)
    gain = np.abs(model) / np.max(np.abs(model))
    assert np.allclose(gain, np.abs(reference) / np.max(np.abs(reference)), atol=0.005)


def test_mirror_lag_raises_the_upper_corner():
    from measure.corners import corners
    frequency = np.logspace(0, 5, 800)
    plain = corners(frequency, np.abs(design_bandpass().response(frequency)))
    lagged = corners(frequency, np.abs(design_bandpass((0, 0, 0, 3e-6)).response(frequency)))
    assert lagged["f_high_hz"] > plain["f_high_hz"] * 1.01


def test_bandpass_refuses_an_unstable_or_misshapen_matrix():
    a, b, c = filter_design.realisation()
    with pytest.raises(ModelError):
        Bandpass(-a, b, c, c)
    with pytest.raises(ModelError):
        Bandpass(a[:3, :3], b, c, c)
    with pytest.raises(ModelError):
        Bandpass(a, b, c, c, (0, 0, -1e-6, 0))


def test_bandpass_fit_recovers_a_known_ladder():
    truth = design_bandpass((50e-6, 40e-6, 3e-6, 1e-6))
    frequency = np.logspace(np.log10(5), np.log10(30e3), 120)
    drive = 0.6e-6
    states = truth.states(frequency) * drive
    voltages = -states * avelog.thermal_voltage(27)
    fitted = fit.bandpass(frequency, voltages, truth.c_out @ states, truth.c_rms @ states, drive, 27)
    from measure.corners import corners
    sweep = np.logspace(0, 5, 800)
    expected = corners(sweep, np.abs(truth.response(sweep)))
    found = corners(sweep, np.abs(fitted.response(sweep)))
    assert found["f_high_hz"] == pytest.approx(expected["f_high_hz"], rel=0.005)
    assert found["f_low_hz"] == pytest.approx(expected["f_low_hz"], rel=0.005)


def test_bandpass_fit_refuses_a_garbled_record():
    frequency = np.logspace(1, 4, 50)
    states = np.ones((4, 50), dtype=complex)
    with pytest.raises(ModelError):
        fit.bandpass(frequency, states[:3], states[0], states[0], 0.6e-6, 27)
    states[2, 10] = np.nan
    with pytest.raises(ModelError):
        fit.bandpass(frequency, states, states[0], states[0], 0.6e-6, 27)


def test_states_stop_at_their_class_a_limit():
    model = detector()
    data, output, _ = model.run(np.full((1, 2000), 5.0), STEP_S)
    assert np.all(np.isfinite(output))
    transition, gain = model.bandpass.discrete(STEP_S)
    assert transition.shape == (8, 8) and gain.shape == (8,)


# rms converter

def test_rms_of_a_sine():
    rms = RmsConverter(0.15, 0.1e-9, 4e-3)
    time = np.arange(0, 40e-3, STEP_S)
    copy = 20e-9 * np.sin(2 * np.pi * 1e3 * time)
    square = rms.floor_a ** 2
    decay = rms.decay(STEP_S)
    for value in copy:
        square = rms.step(square, value, decay)
    expected = np.sqrt((0.15 * 20e-9 / np.sqrt(2)) ** 2 + 0.1e-9 ** 2)
    assert np.sqrt(square) == pytest.approx(expected, rel=0.02)


def test_rms_fit_recovers_a_known_step():
    truth = RmsConverter(0.153, 0.086e-9, 4.4e-3)
    time = np.arange(0, 20e-3, STEP_S)
    square = np.empty_like(time)
    value = truth.floor_a ** 2
    for index, moment in enumerate(time):
        square[index] = value
        value = truth.step(value, 14e-9 if moment >= 10e-3 else 0.0, truth.decay(STEP_S))
    fitted = fit.rms_converter(time, np.sqrt(square), 10e-3, 14e-9, (8e-3, 10e-3))
    assert fitted.gain == pytest.approx(0.153, rel=0.01)
    assert fitted.floor_a == pytest.approx(0.086e-9, rel=0.01)
    assert fitted.tau_s == pytest.approx(4.4e-3, rel=0.03)


def test_rms_fit_refuses_an_output_that_does_not_rise():
    time = np.arange(0, 20e-3, STEP_S)
    with pytest.raises(ModelError):
        fit.rms_converter(time, np.full_like(time, 1e-10), 10e-3, 14e-9, (8e-3, 10e-3))
    with pytest.raises(ModelError):
        fit.rms_converter(time, np.full_like(time, np.nan), 10e-3, 14e-9, (8e-3, 10e-3))


# slicer

def test_slicer_hysteresis_on_a_ramp():
    slicer = Slicer(1.2, 0.3e-9, 0.0)
    ramp = np.concatenate([np.linspace(-5e-9, 5e-9, 1001), np.linspace(5e-9, -5e-9, 1001)])
    high = False
    states = []
    for value in ramp:
        high = bool(slicer.decide(high, value, 2e-9))
        states.append(high)
    states = np.array(states)
    rise = ramp[np.argmax(states)]
    fall = ramp[1001 + np.argmax(~states[1001:])]
    assert rise == pytest.approx(0.3e-9 + 2.4e-9, abs=0.02e-9)
    assert fall == pytest.approx(0.3e-9 - 2.4e-9, abs=0.02e-9)


def comparator_record(rise_a, fall_a):
    time = np.linspace(0, 16e-3, 16001)
    difference = np.interp(time, [0, 8e-3, 16e-3], [-8e-9, 8e-9, -8e-9])
    output = np.zeros_like(time)
    high = False
    for index, value in enumerate(difference):
        high = value > rise_a if not high else value >= fall_a
        output[index] = 1.8 if high else 0.0
    return time, difference, output


def test_thresholds_are_read_in_both_directions():
    time, difference, output = comparator_record(2.0e-9, -1.0e-9)
    rise, fall = fit.thresholds(time, difference, output, 1.8, (0, 8e-3), (8e-3, 16e-3))
    assert rise == pytest.approx(2.0e-9, abs=0.02e-9)
    assert fall == pytest.approx(-1.0e-9, abs=0.02e-9)


def test_thresholds_refuse_a_record_without_an_edge():
    time, difference, _ = comparator_record(2.0e-9, -1.0e-9)
    with pytest.raises(ModelError):
        fit.thresholds(time, difference, np.zeros_like(time), 1.8, (0, 8e-3), (8e-3, 16e-3))


def test_trim_search_finds_the_code_below_the_balance():
    def threshold(code):
        return 1.3e-9 + (code - 16) * 0.5e-9
    code = avelog.trim_search(threshold, lambda step, level: 0.0 > level)
    assert code == 13
    assert threshold(13) <= 0 < threshold(14)
    assert avelog.trim_search(threshold, lambda step, level: True) == 31
    assert avelog.trim_search(threshold, lambda step, level: False) == 0


def test_half_step_centres_the_residual():
    measured = dict(offset_a=1.3e-9, code=16, step_a=0.5e-9, half_step_a=-0.25e-9, fraction=1.2, delay_s=3e-5)
    slicer, code = fit.trimmed_slicer(measured, avelog.trim_search)
    assert code == 13
    assert slicer.offset_a == pytest.approx(-0.2e-9)


# detector

def test_clean_packet_decodes_and_an_inverted_output_does_not():
    bits = manchester.sent_bits(1)
    count = int(round(30e-3 / STEP_S))
    envelope = avelog.manchester_envelope(bits, 0.046, 2e-3, STEP_S, count)
    for sign, expected in ((1.0, 0), (-1.0, len(bits))):
        model = detector(sign=sign)
        data, _, _ = model.run(envelope, STEP_S)
        errors = avelog.count_errors(model.delayed(data, STEP_S), STEP_S, bits, 2e-3, 0.1e-3)
        if expected:
            assert errors[0] > len(bits) // 2
        else:
            assert errors[0] == 0


def test_silent_record_has_lost_every_bit():
    bits = manchester.sent_bits(1)
    data = np.zeros((1, 3000), dtype=bool)
    assert avelog.count_errors(data, STEP_S, bits, 1e-3, 0.1e-3)[0] == len(bits)


def test_envelope_of_a_one_is_on_then_off():
    envelope = avelog.manchester_envelope("1", 0.05, 1e-3, STEP_S, 300)
    assert envelope[int(1.2e-3 / STEP_S)] == pytest.approx(0.05)
    assert envelope[int(1.8e-3 / STEP_S)] == pytest.approx(0.0)
    envelope = avelog.manchester_envelope("0", 0.05, 1e-3, STEP_S, 300)
    assert envelope[int(1.2e-3 / STEP_S)] == pytest.approx(0.0)
    assert envelope[int(1.8e-3 / STEP_S)] == pytest.approx(0.05)


@pytest.mark.parametrize("errors, expected", [
    ([5, 0, 0, 0, 1, 0, 0, 3], (-4.0, -2.0)),
    ([5, 0, 0, 1, 0, 0, 0, 3], (-1.0, 1.0)),
    ([0, 0, 0, 0, 0, 0, 0, 0], (-5.0, 2.0)),
])
def test_widest_clean_span_in_either_order(errors, expected):
    levels = np.arange(-5.0, 3.0)
    assert avelog.error_free_range(levels, errors) == expected


def test_no_clean_span_and_garbled_levels():
    assert avelog.error_free_range([0.0, 1.0], [1, 2]) is None
    with pytest.raises(ModelError):
        avelog.error_free_range([1.0, 0.0], [0, 0])
