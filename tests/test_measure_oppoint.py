import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import oppoint, wrdata  # noqa: E402


def operating_point(coefficient, current=2e-9, slope=1.3, temp_c=27.0):
    """gm, gmbs and id of a device at a given inversion coefficient and slope factor."""
    efficiency = 2 / (1 + np.sqrt(1 + 4 * np.asarray(coefficient, dtype=float)))
    gm = efficiency * current / (slope * oppoint.thermal_voltage(temp_c))
    return {"id": np.full_like(gm, current), "gm": gm, "gmbs": gm * (slope - 1)}


def test_thermal_voltage():
    assert oppoint.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert oppoint.thermal_voltage(70) == pytest.approx(0.029570, rel=1e-4)


def test_known_coefficients():
    current = 1e-9
    thermal = oppoint.thermal_voltage(27)
    weak = oppoint.inversion_coefficient(current / thermal * 0.8, current / thermal * 0.2, current, 27)
    half = oppoint.inversion_coefficient(current / thermal * 0.4, current / thermal * 0.1, current, 27)
    assert weak == pytest.approx(0, abs=1e-12)
    assert half == pytest.approx(2, rel=1e-9)


@pytest.mark.parametrize("coefficient", [0.01, 0.1, 1.0, 10.0])
@pytest.mark.parametrize("temp_c", [0.0, 27.0, 70.0])
def test_round_trip(coefficient, temp_c):
    record = operating_point(coefficient, temp_c=temp_c)
    assert oppoint.inversion_coefficient(record["gm"], record["gmbs"], record["id"], temp_c) == \
        pytest.approx(coefficient, rel=1e-9)


def test_factor_of_two_in_current_is_caught():
    record = operating_point(0.1)
    doubled = oppoint.inversion_coefficient(record["gm"], record["gmbs"], 2 * record["id"], 27)
    body_effect_left_out = oppoint.inversion_coefficient(record["gm"], 0 * record["gmbs"], record["id"], 27)
    assert doubled > 2
    assert body_effect_left_out > 0.5


def test_temperature_enters():
    record = operating_point(0.1, temp_c=70)
    at_room = oppoint.inversion_coefficient(record["gm"], record["gmbs"], record["id"], 27)
    assert at_room == pytest.approx(0.306, abs=0.005)


@pytest.mark.parametrize("field, value, message", [
    ("id", 0.0, "not positive"),
    ("id", -1e-9, "not positive"),
    ("gm", -1e-8, "transconductance"),
    ("gm", np.nan, "non-finite"),
])
def test_bad_operating_point_fails(field, value, message):
    record = operating_point(0.1)
    record[field] = np.asarray(value)
    with pytest.raises(MeasureError, match=message):
        oppoint.inversion_coefficient(record["gm"], record["gmbs"], record["id"], 27)


def sweep_records(time, first_peak, second_peak):
    """Two devices whose inversion rises to a peak at mid record and whose current dips there."""
    shape = np.exp(-((time - 5e-3) / 0.5e-3) ** 2)
    records = {}
    for device, peak in (("xf.x1.xp1", first_peak), ("xf.x2.xm1", second_peak)):
        record = operating_point(0.01 + (peak - 0.01) * shape)
        record["id"] = 2e-9 * (1 - (1 - peak) * shape)
        record["gm"] = record["gm"] * record["id"] / 2e-9
        record["gmbs"] = record["gmbs"] * record["id"] / 2e-9
        records[device] = record
    return records


@pytest.mark.parametrize("first, second, expected", [(0.3, 0.2, "xf.x1.xp1"), (0.2, 0.3, "xf.x2.xm1")])
def test_worst_inversion_in_both_orders(first, second, expected):
    time = np.linspace(0, 10e-3, 2001)
    records = sweep_records(time, first, second)
    device, value = oppoint.worst_inversion(time, records, 27, (4e-3, 6e-3))
    assert device == expected
    assert value == pytest.approx(0.3, rel=1e-6)


def test_worst_inversion_outside_the_window_is_not_seen():
    time = np.linspace(0, 10e-3, 2001)
    _, value = oppoint.worst_inversion(time, sweep_records(time, 0.3, 0.2), 27, (8e-3, 10e-3))
    assert value == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("first, second, expected, least", [
    (0.3, 0.2, "xf.x2.xm1", 0.2),
    (0.2, 0.3, "xf.x1.xp1", 0.2),
])
def test_least_fraction_in_both_orders(first, second, expected, least):
    time = np.linspace(0, 10e-3, 2001)
    device, value = oppoint.least_fraction(time, sweep_records(time, first, second), (0, 2e-3), (4e-3, 6e-3))
    assert device == expected
    assert value == pytest.approx(least, rel=1e-6)


def test_least_fraction_takes_the_rest_mean_as_quiescent():
    time = np.linspace(0, 10e-3, 2001)
    records = {"xa.xma": {"id": np.where(time < 3e-3, 4e-9, 1e-9)}}
    _, value = oppoint.least_fraction(time, records, (0, 2e-3), (4e-3, 6e-3))
    assert value == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("current, message", [(0.0, "not a positive current"), (np.nan, "non-finite")])
def test_least_fraction_without_a_quiescent_fails(current, message):
    time = np.linspace(0, 10e-3, 2001)
    records = {"xa.xma": {"id": np.full_like(time, current)}}
    with pytest.raises(MeasureError, match=message):
        oppoint.least_fraction(time, records, (0, 2e-3), (4e-3, 6e-3))


@pytest.mark.parametrize("window", [(6e-3, 4e-3), (9e-3, 11e-3)])
def test_window_outside_or_empty_fails(window):
    time = np.linspace(0, 10e-3, 2001)
    with pytest.raises(MeasureError, match="window"):
        oppoint.worst_inversion(time, sweep_records(time, 0.3, 0.2), 27, window)


def test_records_round_trip(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    path = tmp_path / "points.txt"
    wrdata.write(path, time, 1e-9 + 0 * time, 3e-8 + 0 * time, 1e-8 + 0 * time,
                 2e-9 + 0 * time, 5e-8 + 0 * time, 2e-8 + 0 * time)
    read_time, records = oppoint.read_records(path, ["a", "b"], oppoint.OPERATING_POINT)
    np.testing.assert_allclose(read_time, time)
    assert records["b"]["id"][0] == pytest.approx(2e-9)
    assert records["b"]["gm"][0] == pytest.approx(5e-8)
    assert records["a"]["gmbs"][0] == pytest.approx(1e-8)


def test_missing_record_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    path = tmp_path / "points.txt"
    wrdata.write(path, time, 1e-9 + 0 * time, 3e-8 + 0 * time, 1e-8 + 0 * time, 2e-9 + 0 * time)
    with pytest.raises(MeasureError, match="4 vectors, expected 6"):
        oppoint.read_records(path, ["a", "b"], oppoint.OPERATING_POINT)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "no data"),
    ("text_field.txt", "non-numeric"),
    ("nan_value.txt", "non-finite"),
])
def test_garbled_record_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        oppoint.read_records(CASES / case, ["a"], ("id",))


def test_junction_current_less_gmin():
    record = {"ibd": np.array([-2.3e-12]), "ibs": np.array([-2.1e-12]),
              "vbs": np.array([-0.4]), "vds": np.array([0.2])}
    drain = oppoint.junction_current(record, "d", 1e-12)
    source = oppoint.junction_current(record, "s", 1e-12)
    assert drain[0] == pytest.approx(-1.7e-12, rel=1e-9)
    assert source[0] == pytest.approx(-1.7e-12, rel=1e-9)


def test_junction_of_a_gate_fails():
    record = {"ibd": np.array([0.0]), "ibs": np.array([0.0]), "vbs": np.array([0.0]), "vds": np.array([0.0])}
    with pytest.raises(MeasureError, match="no junction"):
        oppoint.junction_current(record, "g", 1e-12)


NETLIST = """* two levels
.subckt inner a b vss w=1
* comment
m1 a b vss vss plain
x1 a b n vss sky130_fd_pr__nfet_01v8 w={w} l=1 $ on a
x2 vdd n a
+ vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends inner
.subckt outer p vss
xa p q vss inner w=2
xb q p vss inner
.ends outer
"""


def test_diffusions_of_a_small_netlist():
    found = oppoint.diffusions(NETLIST, "outer", "xo")
    assert ("xo.xa.x1", "d", "sky130_fd_pr__nfet_01v8", "p") in found
    assert ("xo.xa.x1", "s", "sky130_fd_pr__nfet_01v8", "xo.xa.n") in found
    assert ("xo.xa.x2", "s", "sky130_fd_pr__pfet_01v8_lvt", "p") in found
    assert ("xo.xb.x1", "d", "sky130_fd_pr__nfet_01v8", "xo.q") in found
    assert len(found) == 8


def test_diffusions_with_a_wrong_port_count_fail():
    with pytest.raises(MeasureError, match="has 2 nodes, inner has 3 ports"):
        oppoint.diffusions(NETLIST.replace("xb q p vss inner", "xb q p inner"), "outer", "xo")


def test_diffusions_of_an_unclosed_subcircuit_fail():
    with pytest.raises(MeasureError, match="no .ends"):
        oppoint.diffusions(NETLIST.replace(".ends outer", ""), "outer", "xo")


def test_state_nets_of_the_filter():
    cells = ["bias", "gm", "calsw", "lcomp", "ldi1", "ldi2", "ldi3", "ldi4", "oex", "bpf"]
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells)
    on = {}
    for device, terminal, _, net in oppoint.diffusions(text, "bpf", "xf"):
        on.setdefault(net, set()).add((device, terminal))
    assert {("xf.x2.xm2", "s"), ("xf.xo.xb1", "s"), ("xf.x1.xmf", "s")} <= on["xf.b1"]
    assert {("xf.x1.xp2", "s"), ("xf.x3.xm2", "s"), ("xf.x2.xp1", "s")} <= on["xf.b2"]
    assert {("xf.x2.xsp2", "d"), ("xf.x2.xnc2", "d"), ("xf.x2.xpp", "d")} <= on["xf.x2.c"]
    assert ("xf.x2.xmf", "d") not in on["xf.x2.c"]


FILTER = """
.subckt bpf vdd vss
x1 vdd vss b1 row
.ends bpf
"""
SCHEMATIC_ROW = """
.subckt row vdd vss b
xp1 sp g b vss sky130_fd_pr__nfet_01v8 w=8 l=8
xp2 sn g b vss sky130_fd_pr__nfet_01v8 w=8 l=8
xs1 sp sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8
.ends row
"""
DRAWN_ROW = """
.subckt row vdd vss b
X0 sp g b vss sky130_fd_pr__nfet_01v8 w=4 l=8
X1 sn g b vss sky130_fd_pr__nfet_01v8 w=8 l=8
X2 sp g b vss sky130_fd_pr__nfet_01v8 w=4 l=8
X3 sp sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=8
.ends row
"""


def _cells(row):
    return oppoint.subcircuits(FILTER + row)


def test_fingers_of_a_schematic_device_is_itself():
    cells = _cells(SCHEMATIC_ROW)
    assert oppoint.fingers(cells, cells, "xf.x1.xp1", {"xf": "bpf"}) == ["xf.x1.xp1"]


def test_fingers_of_a_drawn_device_are_found_by_nets():
    found = oppoint.fingers(_cells(DRAWN_ROW), _cells(SCHEMATIC_ROW), "xf.x1.xp1", {"xf": "bpf"})
    assert found == ["xf.x1.x0", "xf.x1.x2"]
    assert oppoint.fingers(_cells(DRAWN_ROW), _cells(SCHEMATIC_ROW), "xf.x1.xp2", {"xf": "bpf"}) == ["xf.x1.x1"]


def test_fingers_narrower_than_the_device_fail():
    drawn = DRAWN_ROW.replace("X2 sp g b vss sky130_fd_pr__nfet_01v8 w=4 l=8\n", "")
    with pytest.raises(MeasureError, match="wide"):
        oppoint.fingers(_cells(drawn), _cells(SCHEMATIC_ROW), "xf.x1.xp1", {"xf": "bpf"})


def test_fingers_of_twin_schematic_devices_fail():
    schematic = SCHEMATIC_ROW.replace("xp2 sn g b", "xp2 sp g b")
    with pytest.raises(MeasureError, match="share"):
        oppoint.fingers(_cells(DRAWN_ROW), _cells(schematic), "xf.x1.xp1", {"xf": "bpf"})


def test_diffusions_of_a_missing_cell_fail():
    with pytest.raises(MeasureError, match="no subcircuit row"):
        oppoint.diffusions(FILTER, "bpf", "xf")


def test_fingers_of_an_unknown_instance_fail():
    cells = _cells(SCHEMATIC_ROW)
    with pytest.raises(MeasureError):
        oppoint.fingers(cells, cells, "xf.x9.xp1", {"xf": "bpf"})
    with pytest.raises(MeasureError):
        oppoint.fingers(cells, cells, "xq.x1.xp1", {"xf": "bpf"})


def test_combine_adds_the_fingers():
    records = {"a": {"id": np.array([1e-9, 2e-9]), "gm": np.array([3e-8, 6e-8]), "gmbs": np.array([1e-8, 2e-8])},
               "b": {"id": np.array([2e-9, 1e-9]), "gm": np.array([6e-8, 3e-8]), "gmbs": np.array([2e-8, 1e-8])}}
    combined = oppoint.combine(records, {"dev": ["a", "b"]})
    assert np.allclose(combined["dev"]["id"], [3e-9, 3e-9])
    assert np.allclose(combined["dev"]["gm"], [9e-8, 9e-8])
    with pytest.raises(MeasureError):
        oppoint.combine(records, {"dev": ["a", "c"]})
