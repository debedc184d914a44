import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures, run_command  # noqa: E402
from measure import manchester, wrdata  # noqa: E402

VDD = 1.8
START = 2e-3
BITS = manchester.sent_bits(11)


def sliced(levels, delay=0.0, stop=30e-3, seed=2):
    steps = np.random.default_rng(seed).uniform(1e-6, 20e-6, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    index = np.floor((time - START - delay) / 0.5e-3).astype(int)
    inside = (index >= 0) & (index < len(levels))
    high = np.zeros(len(time), dtype=bool)
    high[inside] = np.array(levels)[index[inside]]
    return time, np.where(high, VDD, 0.0)


def pwl_points(text):
    numbers = text.replace("PWL(", " ").replace("+", " ").replace(")", " ").split()
    return np.array(numbers, dtype=float).reshape(-1, 2).T


def test_sent_bits():
    expected = "".join(str(bit) for bit in np.random.default_rng(11).integers(0, 2, 16))
    assert BITS == "10101010" + expected
    assert manchester.sent_bits(12) != BITS


def test_halves_order():
    assert manchester.halves("10") == [True, False, False, True]


def test_clean_packet():
    time, value = sliced(manchester.halves(BITS))
    assert manchester.bit_errors(time, value, VDD / 2, BITS, START) == {
        "bit_errors": 0, "bits": 24}


def test_one_flipped_half_is_one_error():
    levels = manchester.halves(BITS)
    levels[19] = not levels[19]
    time, value = sliced(levels)
    assert manchester.bit_errors(time, value, VDD / 2, BITS, START)["bit_errors"] == 1


def test_inverted_packet_is_all_errors():
    levels = [not level for level in manchester.halves(BITS)]
    time, value = sliced(levels)
    assert manchester.bit_errors(time, value, VDD / 2, BITS, START)["bit_errors"] == 24


def test_decision_delay():
    time, value = sliced(manchester.halves(BITS), delay=0.3e-3)
    assert manchester.bit_errors(time, value, VDD / 2, BITS, START, delay=0.3e-3)[
        "bit_errors"] == 0
    assert manchester.bit_errors(time, value, VDD / 2, BITS, START, delay=-0.3e-3)[
        "bit_errors"] > 12
    assert manchester.bit_errors(time, value, VDD / 2, BITS, START)["bit_errors"] > 12


def test_pwl_source():
    text = manchester.pwl("10", on=0.02, off=0.0, start=1e-3)
    time, value = pwl_points(text)
    np.testing.assert_allclose(time, [0, 1e-3, 1.02e-3, 1.5e-3, 1.52e-3, 2.5e-3, 2.52e-3,
                                      3e-3, 3.02e-3], rtol=1e-9)
    np.testing.assert_allclose(value, [0, 0, 0.02, 0.02, 0, 0, 0.02, 0.02, 0], atol=1e-12)


def test_pwl_source_decodes():
    text = manchester.pwl(BITS, on=VDD, off=0.0, start=0.0)
    corner_time, corner_value = pwl_points(text)
    assert np.all(np.diff(corner_time) > 0)
    time = np.linspace(0, 25e-3, 25001)
    value = np.interp(time, corner_time, corner_value)
    assert manchester.bit_errors(time, value, VDD / 2, BITS, 0.0)["bit_errors"] == 0


@pytest.mark.parametrize("bits", ["", "10a1", "2"])
def test_bad_bit_string_fails(bits):
    time, value = sliced(manchester.halves(BITS))
    with pytest.raises(MeasureError, match="string of 0 and 1"):
        manchester.bit_errors(time, value, VDD / 2, bits, START)


def test_stuck_output_fails():
    time, value = sliced([False] * 48)
    with pytest.raises(MeasureError, match="no edges"):
        manchester.bit_errors(time, value, VDD / 2, BITS, START)


def test_short_record_fails():
    time, value = sliced(manchester.halves(BITS), stop=20e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        manchester.bit_errors(time, value, VDD / 2, BITS, START)


def test_command(tmp_path):
    levels = manchester.halves(BITS)
    levels[4] = not levels[4]
    path = tmp_path / "data.txt"
    wrdata.write(path, *sliced(levels))

    for sequence in (["--seed", "11"], ["--bits", BITS]):
        result = subprocess.run([sys.executable, "-m", "measure.manchester", str(path),
                                 "--threshold", "0.9", "--start", "2e-3", *sequence],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert read_figures(result.stdout) == {"bit_errors": 1, "bits": 24}
        assert "bit_errors = 1\n" in result.stdout


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "text_field.txt",
                                  "nan_value.txt", "unequal_scale.txt"])
def test_command_fails_on_bad_file(name, capsys):
    argv = [str(CASES / name), "--threshold", "0.9", "--start", "0", "--seed", "1"]
    assert run_command(manchester.main, argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


def test_command_fails_without_edges(tmp_path, capsys):
    path = tmp_path / "stuck.txt"
    wrdata.write(path, *sliced([True] * 48))
    argv = [str(path), "--threshold", "0.9", "--start", "2e-3", "--seed", "11"]
    assert run_command(manchester.main, argv) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no edges" in captured.err
