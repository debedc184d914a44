import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from filter_design import (MODULATION, STATE_PEAKS, ladder, matrix_a, realisation, response,  # noqa: E402
                           scaled)


def test_entries_of_the_ladder():
    entries = ladder()
    expected = dict(a1=315.3, a2=3704, a3=43826, a4=61756, b4=351.4, c1=-10.54, c3=123.8)
    for key, value in expected.items():
        assert entries[key] == pytest.approx(value, rel=2e-3), key


def test_characteristic_polynomial():
    e = ladder()
    a = matrix_a(e["a1"], e["a2"], e["a3"], e["a4"])
    check = [1, e["a4"], e["a1"] ** 2 + e["a2"] ** 2 + e["a3"] ** 2,
             e["a4"] * (e["a1"] ** 2 + e["a2"] ** 2), e["a1"] ** 2 * e["a3"] ** 2]
    assert np.poly(a) == pytest.approx(check, rel=1e-9)


def test_corners_and_unity_peak():
    f = np.logspace(0, 5, 20001)
    mag = np.abs(response(f))
    band = f[mag >= mag.max() / np.sqrt(2)]
    assert mag.max() == pytest.approx(1.0, abs=1e-3)
    assert band[0] == pytest.approx(50.0, rel=2e-3)
    assert band[-1] == pytest.approx(7000.0, rel=2e-3)


def test_gramian_is_identity():
    a, b, _ = realisation()
    assert a + a.T == pytest.approx(-np.outer(b, b), abs=1e-6)


def test_scaling_keeps_the_response():
    a_s, b_s, c_s, _ = scaled()
    s = 2j * np.pi * 600
    scaled_gain = c_s @ np.linalg.solve(s * np.eye(4) - a_s, b_s)
    assert scaled_gain == pytest.approx(response(600)[0], rel=1e-9)


def test_scaling_direction():
    a_s, _, _, q = scaled()
    a, _, _ = realisation()
    # a12 x2 in the scaled states is a12 q2 / q1 xi2, not the inverse
    assert a_s[0, 1] == pytest.approx(a[0, 1] * q[1] / q[0])
    assert q[0] > q[1] > q[2]


def test_row_2_and_output_ratios_are_whole_units():
    a_s, _, c_s, q = scaled()
    assert a_s[1, 2] / -a_s[1, 0] == pytest.approx(2.0, rel=1e-9)
    assert c_s[2] / -c_s[0] == pytest.approx(2.0, rel=1e-9)
    # x1 still within its class-A range at full scale
    assert STATE_PEAKS[0] / q[0] < MODULATION
