import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures, run_command  # noqa: E402
from measure import wrdata  # noqa: E402


def test_round_trip(tmp_path):
    scale = np.linspace(0, 1e-3, 11)
    first = np.sin(2 * np.pi * 1e3 * scale)
    second = -2 * first + 0.5
    path = tmp_path / "two.txt"
    wrdata.write(path, scale, first, second)

    read_scale, values = wrdata.read(path)
    assert values.shape == (11, 2)
    np.testing.assert_allclose(read_scale, scale, rtol=1e-11)
    np.testing.assert_allclose(values[:, 0], first, rtol=1e-11, atol=1e-15)
    np.testing.assert_allclose(values[:, 1], second, rtol=1e-11, atol=1e-15)

    _, picked = wrdata.read_vector(path, column=1)
    np.testing.assert_allclose(picked, second, rtol=1e-11, atol=1e-15)


def test_header_needs_option():
    path = CASES / "two_vectors_header.txt"
    with pytest.raises(MeasureError, match="text line"):
        wrdata.read(path)

    scale, values = wrdata.read(path, header=True)
    assert list(scale) == [10, 20, 30]
    assert list(values[:, 1]) == [0.7, 0.8, 0.9]


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data"),
    ("text_field.txt", "non-numeric"),
    ("nan_value.txt", "non-finite"),
    ("odd_columns.txt", "pairs"),
    ("single_column.txt", "pairs"),
    ("short_row.txt", "columns"),
    ("unequal_scale.txt", "scale column 3"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(CASES / name)


def test_vector_out_of_range():
    with pytest.raises(MeasureError, match="no vector 2"):
        wrdata.read_vector(CASES / "two_vectors_header.txt", column=2, header=True)


def test_command(capsys):
    assert run_command(wrdata.main, [str(CASES / "two_vectors_header.txt"), "--header"]) == 0
    figures = read_figures(capsys.readouterr().out)
    assert figures == {"points": 3, "vectors": 2, "scale_first": 10, "scale_last": 30}


def test_command_fails_on_garbled_file():
    result = subprocess.run([sys.executable, "-m", "measure.wrdata",
                             str(CASES / "text_field.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-numeric" in result.stderr
