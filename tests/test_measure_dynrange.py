import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures, run_command  # noqa: E402
from measure import dynrange, wrdata  # noqa: E402

FREQUENCY = np.logspace(1, 5, 41)


def test_white_noise():
    density = np.full_like(FREQUENCY, 100e-9)
    expected = 100e-9 * np.sqrt(7000 - 50)
    assert dynrange.noise_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)


def test_band_ends_are_interpolated():
    # power density rising linearly with frequency, so the trapezoid is exact
    slope = 1e-18
    density = np.sqrt(slope * FREQUENCY)
    expected = np.sqrt(slope / 2 * (7000 ** 2 - 50 ** 2))
    assert dynrange.noise_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)

    narrow = np.sqrt(slope / 2 * (2000 ** 2 - 300 ** 2))
    assert dynrange.noise_rms(FREQUENCY, density, 300, 2000) == pytest.approx(narrow, rel=1e-9)


def test_point_order_does_not_matter():
    density = 1e-8 * (1 + 30 / np.sqrt(FREQUENCY))
    forward = dynrange.noise_rms(FREQUENCY, density)
    assert dynrange.noise_rms(FREQUENCY[::-1], density[::-1]) == forward


def test_dynamic_range():
    density = np.full_like(FREQUENCY, 50e-6 / np.sqrt(6950))
    figures = dynrange.dynamic_range(20e-3, FREQUENCY, density)
    assert figures["noise_uv_rms"] == pytest.approx(50.0, rel=1e-9)
    assert figures["fullscale_mv_rms"] == pytest.approx(14.14214, rel=1e-6)
    assert figures["dr_db"] == pytest.approx(49.0309, abs=1e-4)


def test_band_outside_data_fails():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(MeasureError, match="not the band"):
        dynrange.noise_rms(frequency, np.full_like(frequency, 1e-8))


@pytest.mark.parametrize("reverse", [False, True])
def test_amplitude_at_one_percent(reverse):
    pairs = [(0.01, 0.25), (0.02, 2.0), (0.04, 4.0)]
    pairs = pairs[::-1] if reverse else pairs
    # thd from 0.25% to 2% over one octave, so 1% lies at 10 mV times 2 ** (2 / 3)
    assert dynrange.amplitude_at_thd(pairs) == pytest.approx(0.01 * 2 ** (2 / 3), rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_crossing_is_taken(reverse):
    pairs = [(0.01, 0.5), (0.02, 2.0), (0.03, 0.7), (0.05, 4.0)]
    pairs = pairs[::-1] if reverse else pairs
    assert dynrange.amplitude_at_thd(pairs) == pytest.approx(0.01 * np.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("pairs", [
    [(0.01, 0.2), (0.02, 0.5), (0.04, 0.9)],
    [(0.01, 1.2), (0.02, 2.5)],
    [(0.01, 0.2)],
])
def test_unbracketed_search_fails(pairs):
    with pytest.raises(MeasureError):
        dynrange.amplitude_at_thd(pairs)


def test_command(tmp_path):
    noise = tmp_path / "inoise.txt"
    wrdata.write(noise, FREQUENCY, np.full_like(FREQUENCY, 50e-6 / np.sqrt(6950)))
    search = tmp_path / "search.txt"
    wrdata.write(search, [0.01, 0.04], [0.25, 4.0])

    result = subprocess.run([sys.executable, "-m", "measure.dynrange", str(noise),
                             "--fullscale-peak", "20e-3"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert list(figures) == ["noise_uv_rms", "fullscale_mv_rms", "dr_db"]
    assert figures["dr_db"] == pytest.approx(49.0309, abs=1e-4)

    result = subprocess.run([sys.executable, "-m", "measure.dynrange", str(noise),
                             "--search", str(search)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["fullscale_v_peak"] == pytest.approx(0.02, rel=1e-6)
    assert figures["dr_db"] == pytest.approx(49.0309, abs=1e-4)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "text_field.txt",
                                  "nan_value.txt", "unequal_scale.txt", "odd_columns.txt"])
def test_command_fails_on_bad_file(name, capsys):
    assert run_command(dynrange.main, [str(CASES / name), "--fullscale-peak", "0.02"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


def test_command_fails_on_unbracketed_search(tmp_path, capsys):
    noise = tmp_path / "inoise.txt"
    wrdata.write(noise, FREQUENCY, np.full_like(FREQUENCY, 1e-7))
    search = tmp_path / "search.txt"
    wrdata.write(search, [0.01, 0.02], [0.2, 0.6])
    assert run_command(dynrange.main, [str(noise), "--search", str(search)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not bracketed" in captured.err
