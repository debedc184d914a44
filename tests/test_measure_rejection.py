import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures  # noqa: E402
from measure import rejection, wrdata  # noqa: E402


def leaky_bandpass(frequency, leak, gain=4.0, f_low=50.0, f_high=7000.0):
    # Butterworth bandpass plus a flat leak of leak times the peak gain
    s = 2j * np.pi * frequency
    w_low, w_high = 2 * np.pi * f_low, 2 * np.pi * f_high
    p = (s ** 2 + w_low * w_high) / (s * (w_high - w_low))
    return gain * np.abs(1 / (p ** 2 + np.sqrt(2) * p + 1) + leak)


def test_known_rejection():
    frequency = np.logspace(-1, 5, 121)
    figures = rejection.dc_rejection(frequency, leaky_bandpass(frequency, 0.01))
    assert figures["dc_rejection_db"] == pytest.approx(20 * np.log10(1.01 / 0.01), abs=0.05)
    assert figures["f_dc_hz"] == pytest.approx(0.1)
    assert figures["f_peak_hz"] == pytest.approx(np.sqrt(50 * 7000), rel=0.1)


def test_larger_leak_less_rejection():
    frequency = np.logspace(-1, 5, 121)
    small = rejection.dc_rejection(frequency, leaky_bandpass(frequency, 0.005))
    large = rejection.dc_rejection(frequency, leaky_bandpass(frequency, 0.01))
    assert small["dc_rejection_db"] - large["dc_rejection_db"] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("reverse", [False, True])
def test_higher_peak_counts(reverse):
    frequency = np.array([0.1, 1.0, 10.0, 100.0, 1000.0])
    magnitude = np.array([0.01, 0.1, 1.0, 0.5, 2.0])
    if reverse:
        frequency, magnitude = frequency[::-1], magnitude[::-1]
    figures = rejection.dc_rejection(frequency, magnitude)
    assert figures["dc_rejection_db"] == pytest.approx(20 * np.log10(200))
    assert figures["f_peak_hz"] == 1000.0


def test_lowest_frequency_above_dc_fails():
    frequency = np.logspace(0, 5, 101)
    with pytest.raises(MeasureError, match="above 0.1 Hz"):
        rejection.dc_rejection(frequency, leaky_bandpass(frequency, 0.01))


def test_response_peaking_at_dc_fails():
    frequency = np.logspace(-1, 5, 121)
    lowpass = 1 / np.abs(1 + 1j * frequency / 100)
    with pytest.raises(MeasureError, match="peaks at its lowest frequency"):
        rejection.dc_rejection(frequency, lowpass)


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.rejection", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line(tmp_path):
    frequency = np.logspace(-1, 5, 121)
    path = tmp_path / "response.txt"
    wrdata.write(path, frequency, leaky_bandpass(frequency, 0.02))
    result = run_module(path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["dc_rejection_db"] == pytest.approx(20 * np.log10(1.02 / 0.02), abs=0.05)


@pytest.mark.parametrize("case", ["empty.txt", "text_field.txt", "nan_value.txt", "unequal_scale.txt"])
def test_command_line_garbled_file_fails(case):
    result = run_module(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_missing_file_fails(tmp_path):
    result = run_module(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr
