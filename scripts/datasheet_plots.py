#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of a sign-off run."""

import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.filter_design import F_HIGH, F_LOW, response  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.dynrange import noise_rms  # noqa: E402
from measure.wrdata import read, read_vector  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE_IN = (6.0, 3.5)
DPI = 100
MAX_BYTES = 100_000
FONT_PT = 8

# units of one expander current in each output of oex
C3_UNITS = 10
C1_UNITS = 5
BALANCE_UNITS = 5

# passband at 0.5 V input common mode
PASSBAND_FILE = "ac_cm500.txt"

# wrdata vectors of the system bench, in order
SYSTEM_VECTORS = ["data", "cal_done", "trim4", "trim3", "trim2", "trim1", "trim0", "env", "ihys"]
PROBE_COLUMNS = 1 + 4
LEVEL_DB = -20
# the state probes' rest is averaged over this time before the packet
REST_S = 200e-6
HYSTERESIS_FROM_S = 100e-6

OFFSET_LIMITS_NA = {"before": 6.0, "after": 0.5}
THD_LIMIT_DB = -46

THD_LINE = re.compile(r"^\* ([-+0-9.eE]+) mV peak: THD ([-+0-9.eE]+)%$", re.MULTILINE)
FULL_SCALE_LINE = re.compile(r"^\* full scale ([-+0-9.eE]+) mV peak", re.MULTILINE)
SETTING = re.compile(r"_([a-z][a-z_]*?)_(-?[0-9]+(?:\.[0-9]+)?)")
SETTINGS = re.compile(rf"(?:{SETTING.pattern})*")


PLAIN = FuncFormatter(lambda value, _: f"{value:g}")


class PlotError(RuntimeError):
    pass


def folder_settings(name, corner):
    """Settings of a run folder of corner, such as level_db=-20 in typical_level_db_-20.0, or None."""
    if not name.startswith(corner):
        return None
    rest = name[len(corner):]
    if not SETTINGS.fullmatch(rest):
        return None
    return {key: float(value) for key, value in SETTING.findall(rest)}


def run_folder(run, bench, corner, **settings):
    """The one run folder of bench at corner with exactly these settings."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder} is missing")
    wanted = {key: float(value) for key, value in settings.items()}
    found = []
    for path in sorted(bench_folder.iterdir()):
        if path.is_dir() and folder_settings(path.name, corner) == wanted:
            found.append(path)
    described = "".join(f", {key}={value:g}" for key, value in wanted.items())
    if not found:
        raise PlotError(f"no run folder of {bench} at {corner}{described} under {bench_folder}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} run folders of {bench} at {corner}{described}: "
                        f"{', '.join(path.name for path in found)}")
    return found[0]


def sample_folders(run, bench, corner):
    """The mismatch samples of bench at corner, numbered from 1 without a gap."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder} is missing")
    samples = {}
    for path in bench_folder.iterdir():
        settings = folder_settings(path.name, corner)
        if path.is_dir() and settings is not None and set(settings) == {"sample"}:
            samples[int(settings["sample"])] = path
    if not samples:
        raise PlotError(f"no mismatch sample of {bench} at {corner} under {bench_folder}")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise PlotError(f"the samples of {bench} at {corner} are {sorted(samples)}, not 1 to {len(samples)}")
    return [samples[number] for number in sorted(samples)]


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def figure_from_log(text, name, where="the log"):
    """The number printed as 'name = number', once, in a bench's output."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not lines:
        raise PlotError(f"{where} has no figure {name}")
    if len(lines) > 1:
        raise PlotError(f"{where} prints {name} {len(lines)} times")
    try:
        value = float(lines[0])
    except ValueError:
        raise PlotError(f"{where} prints {name} as '{lines[0].strip()}', not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where} prints {name} as {value}")
    return value


def thd_points(text, where="the log"):
    """Amplitudes (mV peak) and THD (%) of every tone that the linearity bench printed, by amplitude."""
    points = sorted({(float(amplitude), float(pct)) for amplitude, pct in THD_LINE.findall(text)})
    if len(points) < 2:
        raise PlotError(f"{where} has {len(points)} THD line(s), at least 2 are needed")
    for amplitude, pct in points:
        if not (amplitude > 0 and pct > 0 and math.isfinite(amplitude) and math.isfinite(pct)):
            raise PlotError(f"{where} has a THD line of {pct}% at {amplitude} mV")
    amplitudes = [amplitude for amplitude, _ in points]
    if len(set(amplitudes)) != len(amplitudes):
        raise PlotError(f"{where} gives two THD figures for one amplitude")
    return np.array(points).T


def full_scale_mv(text, where="the log"):
    found = FULL_SCALE_LINE.findall(text)
    if len(found) != 1:
        raise PlotError(f"{where} gives the full scale {len(found)} times, not once")
    return float(found[0])


def view(folder):
    """Whether a run simulated the integrators from their extraction or their schematics."""
    text = read_text(Path(folder) / "cells.spice")
    extracted = set(re.findall(r"^\* (ldi[1-4]), extracted by Magic$", text, re.MULTILINE))
    defined = set(re.findall(r"^\.subckt (ldi[1-4])\s", text, re.MULTILINE | re.IGNORECASE))
    if defined != {"ldi1", "ldi2", "ldi3", "ldi4"}:
        raise PlotError(f"{folder}/cells.spice does not define ldi1 to ldi4")
    if extracted == defined:
        return "extracted integrators"
    if not extracted:
        return "schematic"
    raise PlotError(f"{folder}/cells.spice extracts only {', '.join(sorted(extracted))} of the integrators")


def ideal_bandpass(frequency):
    """Magnitude of the model's Butterworth bandpass, normalised to its peak."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(frequency <= 0):
        raise PlotError("the frequencies of the ideal response must be positive, at least 2")
    dense = np.logspace(math.log10(F_LOW) - 1, math.log10(F_HIGH) + 1, 4001)
    peak = np.max(np.abs(response(dense)))
    return np.abs(response(frequency)) / peak


def normalised(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if magnitude.ndim != 1 or len(magnitude) < 3 or not np.all(np.isfinite(magnitude)):
        raise PlotError("a response needs at least 3 finite points")
    if np.any(magnitude <= 0):
        raise PlotError("a response magnitude is not positive")
    return magnitude / np.max(magnitude)


def rest_window(time, envelope, rest_s=REST_S):
    """The rest window before the packet: rest_s up to the first time the envelope passes half its peak."""
    time = np.asarray(time, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    if time.shape != envelope.shape or time.ndim != 1 or len(time) < 2:
        raise PlotError("time and envelope must be vectors of equal length")
    peak = np.max(envelope)
    if not peak > 0:
        raise PlotError("the envelope never rises")
    start = float(time[np.argmax(envelope > peak / 2)])
    if start - rest_s < time[0]:
        raise PlotError(f"the packet starts {start * 1e3:.4g} ms into the run, before a rest of "
                        f"{rest_s * 1e6:.3g} us")
    return start - rest_s, start


def filter_output(time, state1, state3, rest):
    """iyp - iyn of the expanders, rebuilt from one unit's current on state 1 and on state 3.

    The balance units sit at vq, where state 1 rests, so each carries
    state 1's unit current averaged over rest, a (start, end) window in s.
    """
    time = np.asarray(time, dtype=float)
    state1 = np.asarray(state1, dtype=float)
    state3 = np.asarray(state3, dtype=float)
    if not (time.shape == state1.shape == state3.shape) or time.ndim != 1 or len(time) < 2:
        raise PlotError("time and the state currents must be vectors of equal length")
    if not (np.all(np.isfinite(state1)) and np.all(np.isfinite(state3))):
        raise PlotError("a state current is not finite")
    inside = (time >= rest[0]) & (time <= rest[1])
    if inside.sum() < 2:
        raise PlotError(f"no points in the rest window {rest[0]:.6g} to {rest[1]:.6g} s")
    balance = float(np.mean(state1[inside]))
    if not (balance > 0 and np.mean(state3[inside]) > 0):
        raise PlotError("a unit current at rest is not positive")
    return C3_UNITS * state3 - C1_UNITS * state1 - BALANCE_UNITS * balance


def trim_code(bits, vdd):
    """Trim code from the five trim outputs (trim4 first), each point by half the supply."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != 5:
        raise PlotError("the trim code needs five outputs")
    return sum((bits[index] > vdd / 2).astype(int) << (4 - index) for index in range(5))


def deck_value(folder, pattern, what):
    found = re.findall(pattern, read_text(Path(folder) / "system.sp"), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{folder}/system.sp has no single {what}")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{folder}/system.sp gives the {what} as '{found[0]}'") from None


def supply_volts(folder):
    return deck_value(folder, r"^vdd vdd 0 (\S+)$", "supply line 'vdd vdd 0 VOLTS'")


def enable_seconds(folder):
    return deck_value(folder, r"^ven ens 0 pwl\(0 0 (\S+) 0 ", "enable source 'ven ens 0 pwl(0 0 START 0 ...'")


def system_waves(folder):
    try:
        time, values = read(Path(folder) / "system.txt")
        probe = np.loadtxt(Path(folder) / "probes.txt", ndmin=2)
    except (MeasureError, OSError, ValueError) as error:
        raise PlotError(f"cannot read the waves of {folder}: {error}") from None
    if values.shape[1] != len(SYSTEM_VECTORS):
        raise PlotError(f"{folder}/system.txt holds {values.shape[1]} vectors, not the "
                        f"{len(SYSTEM_VECTORS)} of {' '.join(SYSTEM_VECTORS)}")
    if probe.shape[1] != PROBE_COLUMNS or not np.all(np.isfinite(probe)):
        raise PlotError(f"{folder}/probes.txt does not hold the time and four state currents")
    waves = dict(zip(SYSTEM_VECTORS, values.T))
    waves["time"] = time
    waves["probe_time"] = probe[:, 0]
    for number in range(1, 5):
        waves[f"state{number}"] = probe[:, number]
    return waves


def new_figure(rows=1, sharex=True, heights=None):
    plt.rcParams.update({"font.size": FONT_PT})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=sharex,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, axes


def finish(figure, label, views):
    """The PNG of a figure, with the run and its view printed in the lower right corner."""
    shown = " and ".join(sorted(set(views)))
    figure.text(0.995, 0.005, f"run {label}, {shown}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    png = io.BytesIO()
    figure.savefig(png, format="png", dpi=DPI)
    plt.close(figure)
    if png.tell() > MAX_BYTES:
        raise PlotError(f"a plot of {png.tell()} bytes, over {MAX_BYTES}")
    return png.getvalue()


def passband_plot(run, corners, label):
    figure, axis = new_figure()
    views = []
    frequency = None
    for corner in corners:
        folder = run_folder(run, "passband", corner)
        try:
            frequency, magnitude = read_vector(folder / PASSBAND_FILE)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        axis.semilogx(frequency, 20 * np.log10(normalised(magnitude)), color=COLOURS.get(corner),
                      label=corner.replace("_", " "))
        views.append(view(folder))
    axis.semilogx(frequency, 20 * np.log10(ideal_bandpass(frequency)), "k--", linewidth=1,
                  label=f"Butterworth {F_LOW:g} Hz to {F_HIGH / 1e3:g} kHz")
    axis.axhline(-3, color="0.6", linewidth=0.6)
    axis.set_ylim(-40, 3)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("iyp - iyn over input, to peak (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower center", fontsize=7)
    return finish(figure, label, views)


def thd_plot(run, corners, label):
    figure, axis = new_figure()
    views = []
    for corner in corners:
        folder = run_folder(run, "linearity", corner)
        where = f"{folder}/command.log"
        text = read_text(folder / "command.log")
        amplitudes, pcts = thd_points(text, where)
        full_scale = full_scale_mv(text, where)
        colour = COLOURS.get(corner)
        axis.semilogx(amplitudes, 20 * np.log10(pcts / 100), "o-", color=colour, markersize=4,
                      label=f"{corner.replace('_', ' ')}, full scale {full_scale:.3g} mV")
        axis.axvline(full_scale, color=colour, linewidth=0.6, linestyle=":")
        views.append(view(folder))
    axis.axhline(-40, color="0.5", linewidth=0.6)
    axis.text(0.01, -40, "1%", va="bottom", fontsize=7, color="0.4", transform=axis.get_yaxis_transform())
    axis.axhline(THD_LIMIT_DB, color="0.5", linewidth=0.6, linestyle="--")
    axis.text(0.01, THD_LIMIT_DB, f"limit at half scale, {THD_LIMIT_DB} dB", va="bottom", fontsize=7,
              color="0.4", transform=axis.get_yaxis_transform())
    axis.xaxis.set_major_formatter(PLAIN)
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xticks([10, 20, 30, 50, 70])
    axis.set_xlim(10, 80)
    axis.set_xlabel("1 kHz input, differential (mV peak)")
    axis.set_ylabel("THD of iyp - iyn (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower right", fontsize=7)
    return finish(figure, label, views)


def noise_plot(run, corners, label):
    figure, axis = new_figure()
    views = []
    for corner in corners:
        folder = run_folder(run, "linearity", corner)
        try:
            frequency, density = read_vector(folder / "noise.txt")
            total = noise_rms(frequency, density, F_LOW, F_HIGH)
        except MeasureError as error:
            raise PlotError(f"{folder}/noise.txt: {error}") from None
        if np.any(density <= 0):
            raise PlotError(f"{folder}/noise.txt has a density that is not positive")
        axis.loglog(frequency, density * 1e6, color=COLOURS.get(corner),
                    label=f"{corner.replace('_', ' ')}, {total * 1e6:.3g} uV rms in band")
        views.append(view(folder))
    axis.axvspan(F_LOW, F_HIGH, color="0.92", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (uV/rtHz)")
    axis.yaxis.set_major_formatter(PLAIN)
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_yticks([1, 2, 5, 10, 20, 50])
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7)
    return finish(figure, label, views)


def detection_plot(run, label):
    folder = run_folder(run, "system", "typical", level_db=LEVEL_DB)
    waves = system_waves(folder)
    vdd = supply_volts(folder)
    rest = rest_window(waves["time"], waves["env"])
    state1 = np.interp(waves["time"], waves["probe_time"], waves["state1"])
    state3 = np.interp(waves["time"], waves["probe_time"], waves["state3"])
    output = filter_output(waves["time"], state1, state3, rest)
    done = waves["cal_done"] > vdd / 2
    if not done.any():
        raise PlotError(f"{folder}: cal_done never rose")
    # ihys is off until cal_done. As it switches on, the probe's drain also
    # carries the displacement current of its gate, tens of nA for under a
    # microsecond, so ihys is drawn from HYSTERESIS_FROM_S after cal_done.
    shown = waves["time"] > waves["time"][np.argmax(done)] + HYSTERESIS_FROM_S
    hysteresis = np.where(shown, waves["ihys"], np.nan)
    if not np.nanmean(hysteresis) > 0:
        raise PlotError(f"{folder}: ihys after cal_done averages below zero, so its probe is read reversed")
    time_ms = waves["time"] * 1e3

    figure, (top, middle, bottom) = new_figure(3, heights=[1, 2.2, 1])
    top.plot(time_ms, waves["env"] * 1e3, color="tab:purple", linewidth=0.8)
    top.set_ylabel("env (mV)")
    middle.plot(time_ms, output * 1e9, color="tab:blue", linewidth=0.6, label="iyp - iyn")
    middle.plot(time_ms, hysteresis * 1e9, color="tab:red", linewidth=0.8, label="+ihys, -ihys")
    middle.plot(time_ms, -hysteresis * 1e9, color="tab:red", linewidth=0.8)
    after = waves["time"] > rest[0]
    span = max(np.max(np.abs(output[after])), np.nanmax(hysteresis[after])) * 1e9
    middle.set_ylim(-1.3 * span, 1.3 * span)
    middle.set_ylabel("filter (nA)")
    middle.legend(loc="upper right", fontsize=6, ncol=2)
    bottom.plot(time_ms, (waves["data"] > vdd / 2) + 1.5, color="k", linewidth=0.8, drawstyle="steps-post")
    bottom.plot(time_ms, done, color="tab:green", linewidth=0.8, drawstyle="steps-post")
    bottom.set_yticks([0.5, 2.0], ["cal_done", "data"])
    bottom.set_ylim(-0.3, 2.8)
    bottom.set_xlabel("time (ms)")
    bottom.set_xlim(time_ms[0], time_ms[-1])
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    top.set_title(f"typical, {LEVEL_DB} dB from full scale", fontsize=FONT_PT)
    return finish(figure, label, [view(folder)])


def calibration_plot(run, label):
    folder = run_folder(run, "system", "typical", level_db=LEVEL_DB)
    waves = system_waves(folder)
    vdd = supply_volts(folder)
    time = waves["time"] - enable_seconds(folder)
    done = waves["cal_done"] > vdd / 2
    if not done.any():
        raise PlotError(f"{folder}: cal_done never rose")
    done_at = float(time[np.argmax(done)])
    code = trim_code([waves[f"trim{bit}"] for bit in range(4, -1, -1)], vdd)
    shown = time < done_at + 0.3e-3

    figure, (top, bottom) = new_figure(2, heights=[2.5, 1])
    top.plot(time[shown] * 1e3, code[shown], color="tab:blue", drawstyle="steps-post")
    top.set_ylabel("trim code")
    top.set_ylim(-1, 32)
    top.set_yticks([0, 8, 16, 24, 31])
    top.annotate(f"code {code[-1]}", (done_at * 1e3, code[-1]), textcoords="offset points", xytext=(6, 6),
                 fontsize=7)
    bottom.plot(time[shown] * 1e3, done[shown], color="tab:green", drawstyle="steps-post")
    bottom.set_yticks([0, 1], ["0", "1"])
    bottom.set_ylabel("cal_done")
    bottom.set_xlabel("time after en (ms)")
    bottom.annotate(f"{done_at * 1e3:.4g} ms", (done_at * 1e3, 1), textcoords="offset points",
                    xytext=(-50, -12), fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.set_title(f"calibration at typical, {LEVEL_DB} dB run of the system bench", fontsize=FONT_PT)
    return finish(figure, label, [view(folder)])


def offsets(run, corner="typical"):
    """Offsets before and after trim (nA) of every mismatch sample, from each sample's output."""
    before, after, views = [], [], []
    for folder in sample_folders(run, "calibration", corner):
        where = f"{folder}/command.log"
        text = read_text(folder / "command.log")
        before.append(figure_from_log(text, "offset_before_na", where))
        after.append(figure_from_log(text, "offset_after_na", where))
        views.append(view(folder))
    return np.array(before), np.array(after), views


def offset_plot(run, label):
    before, after, views = offsets(run)
    samples = np.arange(1, len(before) + 1)
    figure, axis = new_figure()
    axis.semilogy(samples, before, "o", color="tab:red", markersize=4, label="before trim, mid code")
    axis.semilogy(samples, after, "s", color="tab:blue", markersize=4, label="after trim")
    for name, limit in OFFSET_LIMITS_NA.items():
        colour = "tab:red" if name == "before" else "tab:blue"
        axis.axhline(limit, color=colour, linewidth=0.6, linestyle="--")
        axis.text(0.01, limit, f"limit {name} trim, {limit:g} nA", va="bottom", fontsize=7, color=colour,
                  transform=axis.get_yaxis_transform())
    axis.yaxis.set_major_formatter(PLAIN)
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xticks(samples)
    axis.set_xlabel("mismatch sample at typical")
    axis.set_ylabel("comparator offset (nA)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower right", fontsize=7)
    return finish(figure, label, views)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet from a sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "avelog"),
                        help="folder of the run, which holds spec/BENCH/CORNER (default build/signoff/avelog)")
    parser.add_argument("--label", required=True, help="the run's name on every plot, such as its commit")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files (default doc)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the passband, THD and noise")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    if not (run / "spec").is_dir():
        raise PlotError(f"{run} holds no spec folder of a sign-off run")
    out = Path(arguments.out)
    if not out.is_dir():
        raise PlotError(f"{out} is not a folder")
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        raise PlotError("no corner given")

    # every plot is drawn before any is written, so that a failure leaves doc/ as it was
    label = arguments.label
    plots = {
        "passband": passband_plot(run, corners, label),
        "thd": thd_plot(run, corners, label),
        "noise": noise_plot(run, corners, label),
        "detection": detection_plot(run, label),
        "calibration": calibration_plot(run, label),
        "offsets": offset_plot(run, label),
    }
    for name, png in plots.items():
        path = out / f"{name}.png"
        path.write_bytes(png)
        print(f"{path} {len(png)} bytes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")
