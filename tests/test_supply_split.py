import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from tb import BenchError  # noqa: E402

PORTS = {"amp": ["vdd", "vss", "in", "out", "ib"], "src": ["vdd", "vss", "ib"], "dac": ["in", "ib", "vss"]}
TOP = """* two blocks
.subckt top vdd vss in out
xs vdd vss ib src
xa vdd vss in out
+ ib amp gain=2
xd in ib vss dac
.ends top
"""


def test_split_renames_each_supply_and_fed_pin():
    text, supplies, bias, _ = supply.split_supplies(
        TOP, "top", {"xs": "source", "xa": "amplifier"}, PORTS, fed={"ib"}, no_supply={"xd": "dac"},
        feeders=("xs",))
    assert supplies == {"source": "vsupply_source", "amplifier": "vsupply_amplifier"}
    assert bias == {("ib", "amplifier"): "vbias_ib_amplifier", ("ib", "dac"): "vbias_ib_dac"}
    lines = text.splitlines()
    assert "xs vdd_source vss ib src" in lines
    assert "xa vdd_amplifier vss in out ib_amplifier amp gain=2" in lines
    assert "xd in ib_dac vss dac" in lines
    assert "vsupply_amplifier vdd vdd_amplifier 0" in lines
    assert "vbias_ib_dac ib ib_dac 0" in lines
    assert lines.index("vbias_ib_dac ib ib_dac 0") < lines.index(".ends top")


def test_split_fails_on_an_instance_in_no_block():
    with pytest.raises(BenchError, match="in no block"):
        supply.split_supplies(TOP, "top", {"xs": "source"}, PORTS, no_supply={"xd": "dac"})


def test_split_fails_on_a_missing_instance():
    with pytest.raises(BenchError, match="no instance xb"):
        supply.split_supplies(TOP, "top", {"xs": "source", "xa": "amplifier", "xb": "other"}, PORTS,
                              no_supply={"xd": "dac"})


def test_split_fails_when_vdd_sits_on_another_port():
    text = TOP.replace("xs vdd vss ib src", "xs vss vdd ib src")
    with pytest.raises(BenchError, match="vdd is not one pin"):
        supply.split_supplies(text, "top", {"xs": "source", "xa": "amplifier"}, PORTS, no_supply={"xd": "dac"})


def test_split_fails_on_a_wrong_pin_count():
    text = TOP.replace("xd in ib vss dac", "xd in ib dac")
    with pytest.raises(BenchError, match="2 nodes against 3"):
        supply.split_supplies(text, "top", {"xs": "source", "xa": "amplifier"}, PORTS, no_supply={"xd": "dac"})


def test_detector_split_reaches_every_block(tmp_path):
    supplies, bias = supply.split_circuit(tmp_path)
    assert set(supplies) == set(supply.TOP_SUPPLIES.values()) | set(supply.FILTER_SUPPLIES.values())
    assert {block for _, block in bias} >= {"tdac", "cmp", "gm", "oex", "absv", "rms"}
    assert (tmp_path / "avelog_split.spice").exists() and (tmp_path / "bpf_split.spice").exists()


def test_testbench_swaps_both_levels_and_holds_enable():
    cells = ROOT / "cells"
    text = f".include {cells / 'bpf.spice'}\n.include {cells / 'avelog.spice'}\nven ens 0 pwl(0 0 5e-05 0 5.002e-05 1.8)\n"
    folder = Path("/scratch")
    split = supply.split_testbench(text, folder)
    assert ".include /scratch/bpf_split.spice" in split and ".include /scratch/avelog_split.spice" in split
    assert "ven ens 0 0" in supply.standby_testbench(split).splitlines()
    with pytest.raises(BenchError):
        supply.split_testbench(split, folder)
    with pytest.raises(BenchError):
        supply.standby_testbench("ven ens 0 1.8\n")


def test_table_adds_up_or_fails():
    currents = {("supply", "bias"): 0.3e-6, ("supply", "cmp"): 0.2e-6, ("bias", ("icmp", "cmp")): 2.5e-9}
    currents.update({("supply", block): 0.01e-6 for block in supply.FILTER_BLOCKS})
    idd = 0.5e-6 + 0.07e-6 + 10e-9
    table = supply.block_table(currents, idd, 10e-9)
    assert table["supply_cmp_ua"] == pytest.approx(0.2)
    assert table["supply_filter_ua"] == pytest.approx(0.07)
    assert table["bias_own_ua"] == pytest.approx(0.2975)
    with pytest.raises(BenchError, match="add up"):
        supply.block_table(currents, idd * 1.01, 10e-9)
