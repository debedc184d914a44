import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

EXTRACTED = "\n".join(f"* ldi{n}, extracted by Magic\n.subckt ldi{n} vdd vss b\n.ends" for n in range(1, 5))
SCHEMATIC = "\n".join(f"* ldi{n}\n.subckt ldi{n} vdd vss b\n.ends" for n in range(1, 5))

CALIBRATION_LOG = """cal_time_ms = 1.812
trim_code = 16
offset_after_na = 0.7246
hysteresis_after_na = 1.056
offset_before_na = 0.9403
hysteresis_before_na = 2.541
"""

LINEARITY_LOG = """* input common mode 0.5 V
* 55 mV peak: THD 2.52%
* 44 mV peak: THD 0.6059%
* 23.79 mV peak: THD 0.2513%
* 47.59 mV peak: THD 1.004%
* full scale 47.59 mV peak, noise 182.8 uV rms
dr_db = 45.3
"""


def make_folder(run, bench, name, files):
    folder = Path(run) / "spec" / bench / name
    folder.mkdir(parents=True)
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    return folder


def wrdata_file(scale, value):
    return "".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(scale, value))


def passband_folder(run, corner="typical", text=None):
    frequency = np.logspace(np.log10(5), np.log10(2e5), 185)
    if text is None:
        text = wrdata_file(frequency, 1.04e-6 * plots.ideal_bandpass(frequency))
    return make_folder(run, "passband", corner, {"ac_cm500.txt": text, "cells.spice": EXTRACTED})


# filter output rebuilt from the probes

def test_filter_output_is_ten_c3_units_less_five_c1_units():
    time = np.linspace(0, 2e-3, 2001)
    signal = np.where(time > 1e-3, np.sin(2 * np.pi * 1e3 * time), 0.0)
    state1 = 5e-9 + 1e-9 * signal
    state3 = 5e-9 + 2e-9 * signal
    output = plots.filter_output(time, state1, state3, (0.8e-3, 1e-3))
    assert output == pytest.approx(15e-9 * signal, abs=1e-15)


def test_filter_output_keeps_the_rest_of_state_3():
    time = np.linspace(0, 1e-3, 101)
    state1 = np.full_like(time, 5e-9)
    state3 = np.full_like(time, 5.1e-9)
    output = plots.filter_output(time, state1, state3, (0, 0.5e-3))
    assert output == pytest.approx(np.full_like(time, 1e-9), rel=1e-9)
    swapped = plots.filter_output(time, state3, state1, (0, 0.5e-3))
    assert swapped == pytest.approx(np.full_like(time, -1e-9), rel=1e-9)


def test_filter_output_fails_on_a_negative_unit_current():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.filter_output(time, -np.full_like(time, 5e-9), np.full_like(time, 5e-9), (0, 0.5e-3))


def test_filter_output_fails_without_points_at_rest():
    time = np.linspace(0, 1e-3, 11)
    state = np.full_like(time, 5e-9)
    with pytest.raises(plots.PlotError, match="rest window"):
        plots.filter_output(time, state, state, (2e-3, 3e-3))


def test_filter_output_fails_on_unequal_vectors():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(plots.PlotError, match="equal length"):
        plots.filter_output(time, np.full(10, 5e-9), np.full(11, 5e-9), (0, 1e-3))


def test_rest_window_ends_at_the_packet():
    time = np.linspace(0, 5e-3, 5001)
    envelope = np.where(time >= 2.9e-3, 4.6e-3, 0.0)
    start, end = plots.rest_window(time, envelope)
    assert end == pytest.approx(2.9e-3, abs=1.1e-6)
    assert start == pytest.approx(2.7e-3, abs=1.1e-6)


def test_rest_window_fails_without_a_packet():
    time = np.linspace(0, 5e-3, 11)
    with pytest.raises(plots.PlotError, match="never rises"):
        plots.rest_window(time, np.zeros_like(time))


def test_trim_code_has_trim4_as_its_top_bit():
    vdd = 1.8
    bits = [[vdd], [0.0], [vdd], [vdd], [0.0]]
    assert plots.trim_code(bits, vdd)[0] == 22


# figures from a bench's output

def test_figure_from_log():
    assert plots.figure_from_log(CALIBRATION_LOG, "offset_before_na") == 0.9403
    assert plots.figure_from_log(CALIBRATION_LOG, "offset_after_na") == 0.7246


def test_figure_missing_from_log_fails():
    text = CALIBRATION_LOG.replace("offset_after_na = 0.7246\n", "")
    with pytest.raises(plots.PlotError, match="no figure offset_after_na"):
        plots.figure_from_log(text, "offset_after_na")


@pytest.mark.parametrize("value", ["0.72x", "", "nan"])
def test_garbled_figure_fails(value):
    text = CALIBRATION_LOG.replace("0.7246", value)
    with pytest.raises(plots.PlotError, match="offset_after_na"):
        plots.figure_from_log(text, "offset_after_na")


def test_figure_printed_twice_fails():
    with pytest.raises(plots.PlotError, match="2 times"):
        plots.figure_from_log(CALIBRATION_LOG + "offset_after_na = 0.1\n", "offset_after_na")


def test_thd_points_sorted_by_amplitude():
    amplitudes, pcts = plots.thd_points(LINEARITY_LOG)
    assert list(amplitudes) == [23.79, 44, 47.59, 55]
    assert list(pcts) == [0.2513, 0.6059, 1.004, 2.52]
    assert plots.full_scale_mv(LINEARITY_LOG) == 47.59


def test_thd_points_fail_with_one_line():
    text = "\n".join(line for line in LINEARITY_LOG.splitlines() if "THD" not in line or "55 mV" in line)
    with pytest.raises(plots.PlotError, match="1 THD line"):
        plots.thd_points(text)


def test_thd_point_of_zero_fails():
    with pytest.raises(plots.PlotError, match="THD line of 0.0%"):
        plots.thd_points(LINEARITY_LOG.replace("THD 0.6059%", "THD 0%"))


def test_two_thd_figures_for_one_amplitude_fail():
    with pytest.raises(plots.PlotError, match="two THD figures"):
        plots.thd_points(LINEARITY_LOG + "* 44 mV peak: THD 0.7%\n")


# ideal bandpass

def test_ideal_bandpass_is_one_at_the_centre_and_half_power_at_the_corners():
    centre = math.sqrt(plots.F_LOW * plots.F_HIGH)
    values = plots.ideal_bandpass([plots.F_LOW, centre, plots.F_HIGH])
    assert values == pytest.approx([1 / math.sqrt(2), 1.0, 1 / math.sqrt(2)], rel=1e-6)


def test_ideal_bandpass_falls_40_db_a_decade_outside():
    values = plots.ideal_bandpass([plots.F_LOW / 10, plots.F_HIGH * 10])
    assert 20 * np.log10(values) == pytest.approx([-40.1, -40.1], abs=0.2)


def test_ideal_bandpass_fails_on_a_zero_frequency():
    with pytest.raises(plots.PlotError, match="positive"):
        plots.ideal_bandpass([0.0, 50.0])


def test_normalised_to_the_peak():
    assert plots.normalised([1.0, 4.0, 2.0]) == pytest.approx([0.25, 1.0, 0.5])
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.normalised([1.0, 0.0, 2.0])


# run folders

def test_run_folder_by_corner_and_settings(tmp_path):
    for name in ["typical", "typical_level_db_0.0", "typical_level_db_-20.0", "typical_code_step_1_level_db_-20.0",
                 "slow_cold_level_db_-20.0"]:
        make_folder(tmp_path, "system", name, {})
    assert plots.run_folder(tmp_path, "system", "typical", level_db=-20).name == "typical_level_db_-20.0"
    assert plots.run_folder(tmp_path, "system", "slow_cold", level_db=-20).name == "slow_cold_level_db_-20.0"
    assert plots.run_folder(tmp_path, "system", "typical").name == "typical"
    with pytest.raises(plots.PlotError, match="no run folder of system at fast_hot"):
        plots.run_folder(tmp_path, "system", "fast_hot", level_db=-20)
    with pytest.raises(plots.PlotError, match="passband is missing"):
        plots.run_folder(tmp_path, "passband", "typical")


def test_samples_numbered_without_a_gap(tmp_path):
    for name in ["typical", "typical_sample_1", "typical_sample_2", "typical_sample_3"]:
        make_folder(tmp_path, "calibration", name, {})
    assert [path.name for path in plots.sample_folders(tmp_path, "calibration", "typical")] == \
        ["typical_sample_1", "typical_sample_2", "typical_sample_3"]
    (tmp_path / "spec" / "calibration" / "typical_sample_2").rmdir()
    with pytest.raises(plots.PlotError, match="not 1 to 2"):
        plots.sample_folders(tmp_path, "calibration", "typical")


def test_offsets_of_each_sample(tmp_path):
    make_folder(tmp_path, "calibration", "typical_sample_1", {"command.log": CALIBRATION_LOG,
                                                              "cells.spice": EXTRACTED})
    second = CALIBRATION_LOG.replace("0.9403", "6.81").replace("0.7246", "0.004")
    make_folder(tmp_path, "calibration", "typical_sample_2", {"command.log": second, "cells.spice": EXTRACTED})
    before, after, views = plots.offsets(tmp_path)
    assert list(before) == [0.9403, 6.81]
    assert list(after) == [0.7246, 0.004]
    assert set(views) == {"extracted integrators"}


def test_offsets_fail_where_a_sample_lost_its_figure(tmp_path):
    make_folder(tmp_path, "calibration", "typical_sample_1", {"command.log": CALIBRATION_LOG,
                                                              "cells.spice": EXTRACTED})
    make_folder(tmp_path, "calibration", "typical_sample_2",
                {"command.log": CALIBRATION_LOG.replace("offset_before_na = 0.9403\n", ""), "cells.spice": EXTRACTED})
    with pytest.raises(plots.PlotError, match="typical_sample_2/command.log has no figure offset_before_na"):
        plots.offsets(tmp_path)


def test_view_of_a_run(tmp_path):
    assert plots.view(make_folder(tmp_path, "passband", "typical", {"cells.spice": EXTRACTED})) == \
        "extracted integrators"
    assert plots.view(make_folder(tmp_path, "passband", "fast_hot", {"cells.spice": SCHEMATIC})) == "schematic"
    mixed = EXTRACTED.replace("* ldi3, extracted by Magic", "* ldi3")
    with pytest.raises(plots.PlotError, match="extracts only ldi1, ldi2, ldi4"):
        plots.view(make_folder(tmp_path, "passband", "slow_cold", {"cells.spice": mixed}))
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.view(make_folder(tmp_path, "passband", "other", {}))


# whole plots

def test_passband_plot_is_a_small_png(tmp_path):
    passband_folder(tmp_path)
    png = plots.passband_plot(tmp_path, ["typical"], "0123abc")
    assert png.startswith(b"\x89PNG")
    assert len(png) < plots.MAX_BYTES


def test_garbled_passband_fails(tmp_path):
    frequency = np.logspace(np.log10(5), np.log10(2e5), 185)
    text = wrdata_file(frequency, plots.ideal_bandpass(frequency)).replace("e-01", "e-O1", 1)
    passband_folder(tmp_path, text=text)
    with pytest.raises(plots.PlotError, match="non-numeric"):
        plots.passband_plot(tmp_path, ["typical"], "0123abc")


def test_missing_corner_fails(tmp_path):
    passband_folder(tmp_path)
    with pytest.raises(plots.PlotError, match="no run folder of passband at slow_cold"):
        plots.main([str(tmp_path), "--label", "0123abc", "--out", str(tmp_path)])


def test_missing_system_run_writes_no_plot(tmp_path):
    passband_folder(tmp_path)
    frequency = np.logspace(np.log10(20), np.log10(2e4), 121)
    make_folder(tmp_path, "linearity", "typical", {"command.log": LINEARITY_LOG, "cells.spice": EXTRACTED,
                                                    "noise.txt": wrdata_file(frequency, np.full(121, 2e-6))})
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(plots.PlotError, match="system is missing"):
        plots.main([str(tmp_path), "--label", "0123abc", "--out", str(out), "--corners", "typical"])
    assert list(out.iterdir()) == []


def test_run_without_spec_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no spec folder"):
        plots.main([str(tmp_path / "absent"), "--label", "0123abc", "--out", str(tmp_path)])


def test_system_run_without_envelope_and_ihys_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    columns = [time, np.zeros_like(time)] * 7
    probes = np.column_stack([time] + [np.full_like(time, 5e-9)] * 4)
    folder = make_folder(tmp_path, "system", "typical_level_db_-20.0", {})
    np.savetxt(folder / "system.txt", np.column_stack(columns))
    np.savetxt(folder / "probes.txt", probes)
    with pytest.raises(plots.PlotError, match="holds 7 vectors, not the 9"):
        plots.system_waves(folder)
