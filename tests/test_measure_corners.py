import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures, run_command  # noqa: E402
from measure import corners, wrdata  # noqa: E402


def butterworth_bandpass(frequency, f_low, f_high, gain=1.0):
    # second-order Butterworth lowpass prototype through the bandpass transform
    s = 2j * np.pi * frequency
    w_low, w_high = 2 * np.pi * f_low, 2 * np.pi * f_high
    p = (s ** 2 + w_low * w_high) / (s * (w_high - w_low))
    return gain * np.abs(1 / (p ** 2 + np.sqrt(2) * p + 1))


def resonator(frequency, f_center, quality):
    x = frequency / f_center
    return np.abs(1j * x / quality / (1 - x ** 2 + 1j * x / quality))


def test_fourth_order_bandpass():
    frequency = np.logspace(0, 6, 121)
    figures = corners.corners(frequency, butterworth_bandpass(frequency, 50, 7000, gain=4))
    assert figures["f_low_hz"] == pytest.approx(50, rel=0.005)
    assert figures["f_high_hz"] == pytest.approx(7000, rel=0.005)
    assert figures["peak_gain"] == pytest.approx(4, rel=1e-3)
    assert figures["f_peak_hz"] == pytest.approx(np.sqrt(50 * 7000), rel=0.07)


def test_second_order_bandpass():
    quality = 2.0
    offset = np.sqrt(1 + 1 / (4 * quality ** 2))
    expected_low = 1000 * (offset - 1 / (2 * quality))
    expected_high = 1000 * (offset + 1 / (2 * quality))

    frequency = np.logspace(1, 5, 81)
    figures = corners.corners(frequency, 0.5 * resonator(frequency, 1000, quality))
    assert figures["f_low_hz"] == pytest.approx(expected_low, rel=0.005)
    assert figures["f_high_hz"] == pytest.approx(expected_high, rel=0.005)
    assert figures["peak_gain"] == pytest.approx(0.5, rel=1e-9)
    assert figures["f_peak_hz"] == pytest.approx(1000, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_reference_is_the_higher_peak(reverse):
    # two unequal peaks, and the crossings sit halfway in dB between octave points
    frequency = np.array([100, 200, 400, 800, 1600, 3200], dtype=float)
    level_db = np.array([-6.0206, 0.0, -2.0, -0.9151, -1.0103, -5.0103])
    magnitude = 10 ** (level_db / 20)
    if reverse:
        magnitude = magnitude[::-1]

    figures = corners.corners(frequency, magnitude)
    assert figures["f_low_hz"] == pytest.approx(np.sqrt(100 * 200), rel=1e-4)
    assert figures["f_high_hz"] == pytest.approx(np.sqrt(1600 * 3200), rel=1e-4)
    assert figures["peak_gain"] == pytest.approx(1.0, rel=1e-9)
    assert figures["f_peak_hz"] == (3200 * 100 / 200 if reverse else 200)


def test_point_order_does_not_matter():
    frequency = np.logspace(1, 5, 81)
    magnitude = resonator(frequency, 1000, 2.0)
    forward = corners.corners(frequency, magnitude)
    backward = corners.corners(frequency[::-1], magnitude[::-1])
    order = np.random.default_rng(3).permutation(len(frequency))
    shuffled = corners.corners(frequency[order], magnitude[order])
    assert forward == backward == shuffled
    assert forward["f_low_hz"] < forward["f_peak_hz"] < forward["f_high_hz"]


@pytest.mark.parametrize("start, stop, message", [
    (200, 1e5, "no lower"),
    (1, 3000, "no upper"),
])
def test_no_crossing_fails(start, stop, message):
    frequency = np.logspace(np.log10(start), np.log10(stop), 50)
    with pytest.raises(MeasureError, match=message):
        corners.corners(frequency, butterworth_bandpass(frequency, 50, 7000))


def test_command(tmp_path):
    frequency = np.logspace(0, 6, 121)
    path = tmp_path / "response.txt"
    wrdata.write(path, frequency, butterworth_bandpass(frequency, 50, 7000))

    result = subprocess.run([sys.executable, "-m", "measure.corners", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert list(figures) == ["f_low_hz", "f_high_hz", "peak_gain", "f_peak_hz"]
    assert figures["f_low_hz"] == pytest.approx(50, rel=0.005)
    assert figures["f_high_hz"] == pytest.approx(7000, rel=0.005)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "text_field.txt",
                                  "nan_value.txt", "unequal_scale.txt"])
def test_command_fails_on_bad_file(name, capsys):
    assert run_command(corners.main, [str(CASES / name)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


def test_command_fails_without_crossing(tmp_path, capsys):
    frequency = np.logspace(2, 5, 40)
    path = tmp_path / "no_lower.txt"
    wrdata.write(path, frequency, butterworth_bandpass(frequency, 50, 7000))
    assert run_command(corners.main, [str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no lower" in captured.err
