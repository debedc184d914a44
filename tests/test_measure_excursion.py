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
from measure import excursion, wrdata  # noqa: E402


def lopsided_current(time, quiescent=50e-9, sign=1):
    # a second harmonic makes the two sides unequal; the start-up step must not count
    phase = 2 * np.pi * 1e3 * time
    shape = 0.6 * np.sin(phase) + sign * 0.2 * np.cos(2 * phase)
    return quiescent * (1 + shape) + 40e-9 * np.exp(-time / 1e-4)


def expected(sign):
    phase = np.linspace(0, 2 * np.pi, 200001)
    shape = 0.6 * np.sin(phase) + sign * 0.2 * np.cos(2 * phase)
    return shape.min(), shape.max()


@pytest.mark.parametrize("sign", [1, -1])
def test_known_sides_in_both_orders(sign):
    time = uneven_time(10e-3, 0.5e-6)
    figures = excursion.excursions(time, lopsided_current(time, sign=sign), 1e3, 4)
    low, high = expected(sign)
    assert figures["low"] == pytest.approx(low, abs=3e-3)
    assert figures["high"] == pytest.approx(high, abs=3e-3)
    assert figures["low"] < 0 < figures["high"]


def test_sides_scale_with_depth_not_quiescent():
    time = uneven_time(10e-3, 0.5e-6)
    small = excursion.excursions(time, lopsided_current(time, quiescent=5e-9), 1e3, 4)
    large = excursion.excursions(time, lopsided_current(time, quiescent=50e-9), 1e3, 4)
    assert small["low"] == pytest.approx(large["low"], abs=3e-3)
    assert small["high"] == pytest.approx(large["high"], abs=3e-3)


def test_negative_quiescent_fails():
    time = uneven_time(10e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="not a positive quiescent"):
        excursion.excursions(time, -lopsided_current(time), 1e3, 4)


def test_short_record_fails():
    time = uneven_time(3e-3, 0.5e-6)
    with pytest.raises(MeasureError, match="shorter than 4 periods"):
        excursion.excursions(time, lopsided_current(time), 1e3, 4)


def packet_current(time, sign=1):
    # 20 nA at rest, then a packet that swings the current from 5 to 60 nA (or its mirror image)
    inside = (time >= 2e-3) & (time <= 6e-3)
    shape = np.where(time < 4e-3, 2.0, -0.75) if sign > 0 else np.where(time < 4e-3, -0.75, 2.0)
    return 20e-9 * (1 + np.where(inside, shape * np.sin(np.pi * (time - 2e-3) / 2e-3) ** 2, 0.0))


@pytest.mark.parametrize("sign", [1, -1])
def test_packet_sides_in_both_orders(sign):
    time = uneven_time(8e-3, 1e-6)
    figures = excursion.window_excursions(time, packet_current(time, sign), (1e-3, 2e-3), (2e-3, 6e-3))
    assert figures["low"] == pytest.approx(-0.75, abs=2e-3)
    assert figures["high"] == pytest.approx(2.0, abs=2e-3)


def test_packet_quiescent_is_the_rest_average():
    time = uneven_time(8e-3, 1e-6)
    doubled = np.where(time < 2e-3, 40e-9, packet_current(time))
    figures = excursion.window_excursions(time, doubled, (1e-3, 2e-3), (2e-3, 6e-3))
    assert figures["low"] == pytest.approx(5 / 40 - 1, abs=2e-3)
    assert figures["high"] == pytest.approx(60 / 40 - 1, abs=2e-3)


@pytest.mark.parametrize("rest, during", [((2e-3, 1e-3), (2e-3, 6e-3)), ((1e-3, 2e-3), (2e-3, 9e-3))])
def test_packet_window_outside_or_empty_fails(rest, during):
    time = uneven_time(8e-3, 1e-6)
    with pytest.raises(MeasureError, match="window"):
        excursion.window_excursions(time, packet_current(time), rest, during)


def test_packet_with_no_rest_current_fails():
    time = uneven_time(8e-3, 1e-6)
    with pytest.raises(MeasureError, match="not a positive current"):
        excursion.window_excursions(time, -packet_current(time), (1e-3, 2e-3), (2e-3, 6e-3))


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.excursion", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line(tmp_path):
    time = uneven_time(10e-3, 0.5e-6)
    path = tmp_path / "state.txt"
    wrdata.write(path, time, lopsided_current(time))
    result = run_module(path, "--frequency", 1e3, "--periods", 4)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    low, high = expected(1)
    assert figures["low"] == pytest.approx(low, abs=3e-3)
    assert figures["high"] == pytest.approx(high, abs=3e-3)


@pytest.mark.parametrize("case", ["empty.txt", "text_field.txt", "short_row.txt", "nan_value.txt"])
def test_command_line_garbled_file_fails(case):
    result = run_module(CASES / case, "--frequency", 1e3, "--periods", 1)
    assert result.returncode != 0
    assert result.stdout == ""
