import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.contributors import contributors  # noqa: E402

# the layout of ngspice's 'print all' on the noise2 plot, parts after each device total
SUMMARY = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
inoise_total = 5.000000e-06
inoise_total_m.xf.xgm.xp1.msky130_fd_pr__pfet_01v8_lvt = 3.000000e-06
inoise_total_m.xf.xgm.xp1.msky130_fd_pr__pfet_01v8_lvt_id = 2.900000e-06
inoise_total_m.xf.xgm.xp1.msky130_fd_pr__pfet_01v8_lvt_1overf = 7.000000e-07
inoise_total_r.xf.xgm.xr.rbody = 4.000000e-06
inoise_total_r.xf.xgm.xr.rbody_1overf = 0.000000e+00
inoise_total_r.xf.xgm.xr.rbody_thermal = 4.000000e-06
inoise_total_rp = 1.000000e-07
inoise_total_rp_thermal = 1.000000e-07
onoise_total = 1.000000e-03
onoise_total_rp = 2.000000e-05
"""


def test_devices_ranked_without_their_parts():
    total, ranked = contributors(SUMMARY)
    assert total == pytest.approx(5e-6)
    assert [name for name, _ in ranked] == ["r.xf.xgm.xr.rbody",
                                            "m.xf.xgm.xp1.msky130_fd_pr__pfet_01v8_lvt", "rp"]
    assert math.hypot(*[value for _, value in ranked]) == pytest.approx(5e-6, rel=1e-3)


def test_dotted_names_of_the_project_settings():
    dotted = SUMMARY.replace("inoise_total_", "inoise_total.").replace("_lvt_", "_lvt.")
    dotted = dotted.replace("rbody_", "rbody.").replace("rp_", "rp.")
    total, ranked = contributors(dotted)
    assert [name for name, _ in ranked] == ["r.xf.xgm.xr.rbody",
                                            "m.xf.xgm.xp1.msky130_fd_pr__pfet_01v8_lvt", "rp"]


def test_missing_total_fails():
    with pytest.raises(MeasureError, match="no inoise_total"):
        contributors("\n".join(line for line in SUMMARY.splitlines()
                               if not line.startswith("inoise_total =")))


def test_missing_devices_fails():
    with pytest.raises(MeasureError, match="no device totals"):
        contributors("inoise_total = 1e-6\n")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        contributors(SUMMARY.replace("4.000000e-06", "4.0e-0x", 1))


def test_non_finite_value_fails():
    with pytest.raises(MeasureError, match="not a finite"):
        contributors(SUMMARY.replace("4.000000e-06", "nan", 1))


def test_command_line(tmp_path):
    path = tmp_path / "noise.log"
    path.write_text(SUMMARY)
    result = subprocess.run([sys.executable, "-m", "measure.contributors", str(path), "--count", "2"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["total = 5e-06", "r.xf.xgm.xr.rbody = 4e-06",
                                          "m.xf.xgm.xp1.msky130_fd_pr__pfet_01v8_lvt = 3e-06"]


def test_command_line_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.contributors", str(tmp_path / "absent.log")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
