import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures, run_command  # noqa: E402
from measure import thd, wrdata  # noqa: E402
from timebase import uneven_time  # noqa: E402


def distorted_sine(time, amplitude=1.0, second=0.01, third=0.005):
    phase = 2 * np.pi * 1e3 * time
    return (0.3 + amplitude * np.sin(phase) + second * np.cos(2 * phase + 0.4)
            + third * np.sin(3 * phase - 1.1) + 0.2 * np.exp(-time / 1e-4))


def test_known_harmonics():
    time = uneven_time(10e-3, 1e-6)
    figures = thd.thd(time, distorted_sine(time, amplitude=2.0), 1e3, 5)

    expected = np.hypot(0.01, 0.005) / 2.0
    assert figures["thd_db"] == pytest.approx(20 * np.log10(expected), abs=0.1)
    assert figures["thd_pct"] == pytest.approx(100 * expected, rel=0.012)
    assert figures["fundamental_peak"] == pytest.approx(2.0, rel=1e-3)


def test_harmonic_count_option():
    time = uneven_time(10e-3, 1e-6)
    figures = thd.thd(time, distorted_sine(time), 1e3, 5, harmonics=2)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)


def test_swapped_harmonic_levels_give_the_same_thd():
    time = uneven_time(6e-3, 1e-6)
    first = thd.thd(time, distorted_sine(time, second=0.02, third=0.001), 1e3, 4)
    second = thd.thd(time, distorted_sine(time, second=0.001, third=0.02), 1e3, 4)
    assert first["thd_db"] == pytest.approx(second["thd_db"], abs=0.05)
    assert first["thd_db"] == pytest.approx(20 * np.log10(np.hypot(0.02, 0.001)), abs=0.1)


def test_record_shorter_than_periods_fails():
    time = uneven_time(4e-3, 2e-6)
    with pytest.raises(MeasureError, match="shorter than 5 periods"):
        thd.thd(time, distorted_sine(time), 1e3, 5)


def test_zero_signal_fails():
    time = np.linspace(0, 2e-3, 2001)
    with pytest.raises(MeasureError, match="fundamental amplitude is zero"):
        thd.thd(time, np.zeros_like(time), 1e3, 2)


def test_command(tmp_path):
    time = uneven_time(5e-3, 1e-6)
    path = tmp_path / "sine.txt"
    wrdata.write(path, time, distorted_sine(time))

    result = subprocess.run([sys.executable, "-m", "measure.thd", str(path),
                             "--frequency", "1e3", "--periods", "3", "--harmonics", "3"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert list(figures) == ["thd_db", "thd_pct", "fundamental_peak"]
    assert figures["thd_db"] == pytest.approx(20 * np.log10(np.hypot(0.01, 0.005)), abs=0.1)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "text_field.txt",
                                  "nan_value.txt", "short_row.txt"])
def test_command_fails_on_bad_file(name, capsys):
    argv = [str(CASES / name), "--frequency", "1e3", "--periods", "1"]
    assert run_command(thd.main, argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


def test_command_fails_on_short_record(tmp_path, capsys):
    time = uneven_time(2e-3, 1e-6)
    path = tmp_path / "short.txt"
    wrdata.write(path, time, distorted_sine(time))
    assert run_command(thd.main, [str(path), "--frequency", "1e3", "--periods", "4"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "shorter" in captured.err
