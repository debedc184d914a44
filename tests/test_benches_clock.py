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


def test_ramps_mid_code_then_trimmed_then_idle():
    times, currents, mid_hold, windows = calibration.ramps()
    assert np.all(np.diff(times) > 0)
    untrimmed, trimmed = windows["untrimmed"], windows["trimmed"]
    assert mid_hold[0] < untrimmed[0] - calibration.REST_S
    assert untrimmed[-1] < mid_hold[1] < trimmed[0] - calibration.REST_S
    assert trimmed[-1] < calibration.STOP_S - calibration.IDLE_WINDOW_S
    assert times[-1] == calibration.STOP_S
    peak = np.interp([untrimmed[2], trimmed[2]], times, currents)
    assert peak == pytest.approx([calibration.UNTRIMMED_SPAN_NA, calibration.SPAN_NA])
    assert np.interp(untrimmed[0] - 1e-6, times, currents) == 0


def test_cosim_logic_has_one_input_and_one_output_vector(monkeypatch, tmp_path):
    vvp = tmp_path / "build" / "cal_ctrl_cosim.vvp"
    vvp.parent.mkdir()
    vvp.write_text("")
    folder = tmp_path / "runs" / "typical"
    folder.mkdir(parents=True)
    monkeypatch.setattr(tb, "LOGIC_COSIM", vvp)
    text = tb.cosim_logic(1.8, folder, mid_hold=(2e-3, 3e-3))
    assert text.count("adc_bridge") == 1 and text.count("dac_bridge") == 1
    assert "vmid mid vss pwl(0 0 0.002 0 0.00200002 1.8 0.003 1.8 0.00300002 0)" in text
    assert "vmid mid vss 0" in tb.cosim_logic(1.8, folder)
    with pytest.raises(tb.BenchError, match="time window"):
        tb.cosim_logic(1.8, folder, mid_hold=(3e-3, 2e-3))
    # named from the run folder, since ngspice lowercases the model line
    assert 'sim_args=["../../build/cal_ctrl_cosim.vvp"]' in text


def test_cosim_logic_below_a_folder_with_capitals_fails(monkeypatch, tmp_path):
    vvp = tmp_path / "Build" / "cal_ctrl_cosim.vvp"
    vvp.parent.mkdir()
    vvp.write_text("")
    monkeypatch.setattr(tb, "LOGIC_COSIM", vvp)
    with pytest.raises(tb.BenchError, match="capitals"):
        tb.cosim_logic(1.8, tmp_path / "runs")


def test_cosim_logic_without_its_build_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tb, "LOGIC_COSIM", tmp_path / "missing.vvp")
    with pytest.raises(tb.BenchError, match="make cosim"):
        tb.cosim_logic(1.8, tmp_path)


def test_settle_names_its_node_file_from_the_run_folder(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, name, folder):
        decks.append(deck)
        (folder / f"{name}.nodes").write_text(".ic v(a)=0.5\n")
        return ""

    folder = tmp_path / "Run"
    folder.mkdir()
    monkeypatch.setattr(tb, "run", fake_run)
    env = {"folder": folder, "vdd": 1.8}
    nodeset = tb.settle(env, lambda boost: "", "settle")
    assert "wrnodev settle.nodes" in decks[0]
    assert nodeset.read_text() == ".nodeset v(a)=0.5\n"
    with pytest.raises(tb.BenchError, match="capitals"):
        tb.settle(env, lambda boost: "", "Settle")
