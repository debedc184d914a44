import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402
import tb  # noqa: E402

VDD = 1.8


def clock_points(text):
    lines = [line.split() for line in text.splitlines()]
    rows = [fields[1:] for fields in lines if len(fields) == 3 and fields[0] == "+"]
    return np.array([[float(time), float(value)] for time, value in rows])


def test_clock_points_only_up_to_fine_until():
    half = 1 / tb.CLOCK_HZ / 2
    points = clock_points(tb.clock_source(VDD, 10 * half, 4 * half))
    assert np.all(np.diff(points[:, 0]) > 0)
    edges = np.floor(points[:, 0] / half + 1e-9)
    assert np.sum(edges == 1) == 17
    assert np.sum(edges == 6) == 2


def test_clock_stays_low_after_until():
    half = 1 / tb.CLOCK_HZ / 2
    points = clock_points(tb.clock_source(VDD, 20 * half, 4 * half, until=6.5 * half))
    assert points[-1, 1] == 0
    assert points[-1, 0] == pytest.approx(7 * half + tb.CLOCK_EDGE_S)


def test_clock_ends_low_when_until_falls_in_a_low_phase():
    half = 1 / tb.CLOCK_HZ / 2
    points = clock_points(tb.clock_source(VDD, 20 * half, 0, until=5.5 * half))
    assert points[-1, 1] == 0
    assert points[-1, 0] == pytest.approx(5 * half + tb.CLOCK_EDGE_S)


def test_search_end_beyond_the_fine_window_fails():
    tb.check_search_end(tb.SEARCH_END_S)
    with pytest.raises(tb.BenchError):
        tb.check_search_end(tb.CALIBRATION_WINDOW_S + 1e-6)


def test_replay_switches_at_each_crossing():
    time = np.linspace(0, 10e-6, 1001)
    wave = np.where((time > 2.0e-6) & (time < 7.0e-6), VDD, 0.0)
    fields = [float(field) for field in calibration.replay_pwl(time, wave, VDD / 2).split()]
    moments, values = np.array(fields[0::2]), np.array(fields[1::2])
    assert np.all(np.diff(moments) > 0)
    assert list(values) == [0, 0, VDD, VDD, 0]
    assert moments[1:3].mean() == pytest.approx(2.005e-6)
    assert moments[3:5].mean() == pytest.approx(6.995e-6)
