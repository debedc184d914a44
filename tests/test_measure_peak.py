import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures  # noqa: E402
from timebase import uneven_time  # noqa: E402
from measure import peak, wrdata  # noqa: E402


def class_a_current(time, quiescent=50e-9, depth=0.4):
    # a settling step ahead of the window must not count
    phase = 2 * np.pi * 1e3 * time
    return quiescent * (1 + depth * np.sin(phase)) + 30e-9 * np.exp(-time / 1e-4)


def test_known_peak_and_mean():
    time = uneven_time(10e-3, 1e-6, seed=3)
    figures = peak.peak_deviation(time, class_a_current(time), 1e3, 4)
    assert figures["mean"] == pytest.approx(50e-9, rel=1e-3)
    assert figures["peak"] == pytest.approx(20e-9, rel=2e-3)


def test_known_modulation():
    time = uneven_time(10e-3, 1e-6, seed=3)
    assert peak.modulation(time, class_a_current(time, depth=0.8), 1e3, 4) == pytest.approx(0.8, rel=3e-3)


def test_negative_quiescent_fails():
    time = uneven_time(10e-3, 1e-6, seed=3)
    with pytest.raises(MeasureError, match="not a positive quiescent"):
        peak.modulation(time, -class_a_current(time), 1e3, 4)


def test_record_shorter_than_periods_fails():
    time = uneven_time(3e-3, 1e-6, seed=3)
    with pytest.raises(MeasureError, match="shorter than 4 periods"):
        peak.peak_deviation(time, class_a_current(time), 1e3, 4)


def test_non_finite_sample_fails():
    time = uneven_time(10e-3, 1e-6, seed=3)
    value = class_a_current(time)
    value[len(value) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        peak.peak_deviation(time, value, 1e3, 4)


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.peak", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line(tmp_path):
    time = uneven_time(10e-3, 1e-6, seed=3)
    path = tmp_path / "tone.txt"
    wrdata.write(path, time, class_a_current(time))
    result = run_module(path, "--frequency", 1e3, "--periods", 4)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["peak"] == pytest.approx(20e-9, rel=2e-3)
    assert figures["modulation"] == pytest.approx(0.4, rel=3e-3)


@pytest.mark.parametrize("case", ["empty.txt", "text_field.txt", "short_row.txt"])
def test_command_line_garbled_file_fails(case):
    result = run_module(CASES / case, "--frequency", 1e3, "--periods", 1)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_missing_file_fails(tmp_path):
    result = run_module(tmp_path / "absent.txt", "--frequency", 1e3, "--periods", 1)
    assert result.returncode != 0
    assert "no such file" in result.stderr
