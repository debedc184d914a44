import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_figures  # noqa: E402
from measure.contributors import contributors  # noqa: E402
from measure.noise_groups import group_of, group_shares  # noqa: E402

# percent of 1e-4 V^2 for each group of tests/cases/noise_summary.txt
EXPECTED = {
    "roots and reference diodes": 16 + 4,
    "bias outputs": 9,
    "vq and gate line": 25 + 1,
    "compressors": 1,
    "gm": 4,
    "row 1": 0,
    "row 2": 0,
    "row 3": 9,
    "row 4": 25 + 4,
    "oex": 1,
    "loads and bench": 1,
}


def test_known_shares_of_a_summary():
    total, ranked = contributors((CASES / "noise_summary.txt").read_text())
    shares = group_shares(total, ranked)
    assert shares == pytest.approx(EXPECTED, abs=1e-6)
    assert sum(shares.values()) == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("name, group", [
    ("m.xb.xpa29.msky130_fd_pr__pfet_01v8", "bias outputs"),
    ("m.xb.xpb23.msky130_fd_pr__pfet_01v8", "bias outputs"),
    ("m.xb.xpad16.msky130_fd_pr__pfet_01v8", "roots and reference diodes"),
    ("m.xb.xnr3.msky130_fd_pr__nfet_01v8", "roots and reference diodes"),
    ("m.xf.xlc.xg1.msky130_fd_pr__nfet_01v8", "vq and gate line"),
    ("m.xf.xlc.xn1.msky130_fd_pr__nfet_01v8", "compressors"),
    ("m.xf.xgm.xp2.msky130_fd_pr__pfet_01v8_lvt", "gm"),
    ("m.xf.x1.xmf.msky130_fd_pr__nfet_01v8", "row 1"),
    ("m.xf.x2.xp3.msky130_fd_pr__nfet_01v8", "row 2"),
    ("m.xf.xo.xa12.msky130_fd_pr__nfet_01v8", "oex"),
    ("m.xc.xm1.msky130_fd_pr__nfet_01v8", "loads and bench"),
])
def test_groups_of_device_names(name, group):
    assert group_of(name) == group


def test_share_follows_the_total():
    ranked = [("m.xf.x3.xp2.msky130_fd_pr__nfet_01v8", 3e-6), ("m.xf.x4.xp2.msky130_fd_pr__nfet_01v8", 4e-6)]
    shares = group_shares(5e-6, ranked)
    assert shares["row 3"] == pytest.approx(36)
    assert shares["row 4"] == pytest.approx(64)
    swapped = group_shares(5e-6, [(name, value) for (name, _), (_, value) in zip(ranked, reversed(ranked))])
    assert swapped["row 3"] == pytest.approx(64)
    assert swapped["row 4"] == pytest.approx(36)


def test_garbled_name_fails():
    with pytest.raises(MeasureError, match="unreadable noise source"):
        group_of("m.xf x3.xp2")


def test_empty_or_zero_fails():
    with pytest.raises(MeasureError, match="no noise sources"):
        group_shares(1e-6, [])
    with pytest.raises(MeasureError, match="total noise must be positive"):
        group_shares(0.0, [("rp", 1e-6)])


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.noise_groups", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line():
    result = run_module(CASES / "noise_summary.txt")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["total"] == pytest.approx(1e-4)
    assert figures["row 4"] == pytest.approx(29)


@pytest.mark.parametrize("case", ["empty.txt", "text_field.txt"])
def test_command_line_garbled_file_fails(case):
    result = run_module(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_missing_file_fails(tmp_path):
    result = run_module(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "No such file" in result.stderr
