"""Comparator offset before and after the trim search, and the calibration time, on the whole chain."""

import re
import sys

import numpy as np

from tb import (BIAS_PINS, BPF_BIAS, CALIBRATION_WINDOW_S, CLOCK_EDGE_S, CLOCK_HZ, BenchError,
                check_search_end, circuit_includes, clock_source, environment, iref_amps, run)

EN_RISE_S = 50e-6
COMMON_MODE_V = 0.5
STEP_S = 2e-6
MID_CODE = 16

# the search ends 1.811 ms after en (60 clock cycles), the boost 12 cycles before it starts
RAMP_START_S = 2.2e-3
# test current at iyp: down to -span, up to +span, back to -span
LEAD_S = 20e-6
RAMP_S = 0.5e-3
SPAN_NA = 4.0
# The untrimmed threshold is found first, right after the search, with the
# trim outputs held at the mid code, and the trimmed one after them on the
# same draw. The untrimmed ramp spans +-16 nA about zero, since the offset at
# the mid code reached about 10 nA on mismatch samples and its hysteresis 4 nA.
UNTRIMMED_SPAN_NA = 16.0
MID_LEAD_S = 0.2e-3
MID_AT_S = 50e-6
MID_GAP_S = 0.25e-3
# the filter's own output is averaged over this time before each ramp
REST_S = 100e-6
# The rms copy and ihys are averaged over the last IDLE_WINDOW_S of the run.
# The rms state charges from where calibration left it and reaches its floor
# only about 1.5 ms after done, so ihys at the first ramp is some twenty times
# below its idle value.
STOP_S = 7.22e-3
IDLE_WINDOW_S = 0.5e-3
# the last bit is decided on the comparator output of two clock cycles before done
DECISION_CYCLES = 2

TRIM = ["trim4", "trim3", "trim2", "trim1", "trim0"]
STATES = ["b1", "b2", "b3", "b4"]
WAVES = [*(f"v(xf.{state})" for state in STATES), "v(xf.vq)", "i(vfyp)", "i(vfyn)"]


def ramp(start, span_na):
    """Times (s) and currents (nA) of one ramp about zero: its lead, top and end."""
    return ([start + LEAD_S, start + LEAD_S + RAMP_S, start + LEAD_S + 2 * RAMP_S],
            [-span_na, span_na, -span_na])


def ramps():
    """The test current: zero until the untrimmed ramp, then the trimmed ramp, held to the end.

    Returns the times and currents, the window of the mid-code hold and, for
    each ramp, its start, lead, top and end.
    """
    untrimmed_times, untrimmed_currents = ramp(RAMP_START_S, UNTRIMMED_SPAN_NA)
    trimmed_start = untrimmed_times[-1] + MID_GAP_S
    trimmed_times, trimmed_currents = ramp(trimmed_start, SPAN_NA)
    times = [0.0, RAMP_START_S, *untrimmed_times, trimmed_start, *trimmed_times, STOP_S]
    currents = [0.0, 0.0, *untrimmed_currents, -UNTRIMMED_SPAN_NA, *trimmed_currents, -SPAN_NA]
    if not trimmed_times[-1] < STOP_S - IDLE_WINDOW_S:
        raise BenchError("the trimmed ramp runs into the idle window")
    mid_hold = (RAMP_START_S - MID_LEAD_S, untrimmed_times[-1] + MID_AT_S)
    windows = {"untrimmed": (RAMP_START_S, *untrimmed_times), "trimmed": (trimmed_start, *trimmed_times)}
    return np.array(times), np.array(currents), mid_hold, windows


def testbench(env, times, currents, mid_hold):
    """The detector's blocks with the logic co-simulated, its trim outputs held at the mid code over mid_hold."""
    vdd = env["vdd"]
    points = " ".join(f"{time:.9g} {current * 1e-9:.6g}" for time, current in zip(times, currents))
    return f"""
{circuit_includes(env, top=False, logic="cosim", mid_hold=mid_hold)}

vdd vdd 0 {vdd}
iref vdd iref {iref_amps(env['temp']):.4e}

* enable through 1 kOhm
ven ens 0 pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + CLOCK_EDGE_S} {vdd})
ren ens en 1k

* clock until the search has ended, reset through 1 kOhm
{clock_source(vdd, times[-1], 0, until=EN_RISE_S + CALIBRATION_WINDOW_S)}
rclk clks clk 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k

xl vdd 0 clk rst_n en cmpo cal boost equalize {' '.join(TRIM)} cal_done data cal_ctrl
cdata data 0 5f

* detector inputs at the common mode, no signal
vcm cm 0 {COMMON_MODE_V}
rp cm inp 100k
rn cm inn 100k

* top level as in avelog
xsw vdd 0 inp inn cal cal_done preset calsw
xb vdd 0 iref en boost {BIAS_PINS} bias
xf vdd 0 inp inn fyp fyn rp rn preset {BPF_BIAS} bpf
xa vdd 0 irp irn ia1 ia2 iabs1 iabs2 absv
xr vdd 0 ia1 ia2 cal_done rhys irms1 irms2 irms3 irms4 rms
xc iyp iyn ihys equalize cmpo icmp en vdd 0 cmp
xt iyp iyn {' '.join(TRIM)} cal itdac 0 tdac

* The filter's own output currents are read through zero-volt sources at the
* comparator pins, because the pin nodes also carry the trim, hysteresis and
* test currents.
vfyp iyp fyp 0
vfyn iyn fyn 0

* rms copy into absv and hysteresis into the comparator
vrp irp rp 0
vrn irn rn 0
vhys rhys ihys 0

* test current drawn from iyp
itest iyp 0 pwl({points})
"""


def figures(log, names):
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not found:
            raise BenchError(f"measure {name} failed")
        values[name] = float(found.group(1))
    return values


def trips(log, name, times, currents):
    """Test currents (nA) at the rising and the falling decision of one ramp, or None where it found none."""
    try:
        values = figures(log, [f"up_{name}", f"down_{name}"])
    except BenchError:
        return None
    up = float(np.interp(values[f"up_{name}"], times, currents))
    down = float(np.interp(values[f"down_{name}"], times, currents))
    return up, down


def deck(env, times, currents, mid_hold, windows, waves):
    threshold = env["vdd"] / 2
    measures = []
    for name, (start, low, peak, end) in windows.items():
        measures += [*(f"meas tran {bit}_{name} find v({bit}) at={start:.9g}" for bit in TRIM),
                     f"meas tran up_{name} when v(cmpo)={threshold} rise=1 from={low:.9g} to={peak:.9g}",
                     f"meas tran down_{name} when v(cmpo)={threshold} fall=1 from={peak:.9g} to={end:.9g}"]
    found_at = mid_hold[0] - MID_AT_S
    measures += [f"meas tran {bit}_found find v({bit}) at={found_at:.9g}" for bit in TRIM]
    idle = f"from={STOP_S - IDLE_WINDOW_S:.9g} to={STOP_S:.9g}"
    measures += [f"meas tran copy_p avg i(vrp) {idle}", f"meas tran copy_n avg i(vrn) {idle}",
                 f"meas tran hysteresis_idle avg i(vhys) {idle}"]
    saved = ["v(en)", "v(cal)", "v(boost)", "v(cal_done)", "v(cmpo)", *(f"v({bit})" for bit in TRIM),
             "i(vfyp)", "i(vfyn)", "i(vrp)", "i(vrn)", "i(vhys)", *WAVES]
    newline = "\n"
    return f"""* calibration: trim search, the threshold at the mid code, then the trimmed threshold
{testbench(env, times, currents, mid_hold)}
.control
set num_threads=1
save {' '.join(dict.fromkeys(saved))}
tran {STEP_S} {STOP_S:.9g} uic
meas tran en_at when v(en)={threshold} rise=1
meas tran cal_at when v(cal)={threshold} rise=1 from={EN_RISE_S:.9g}
meas tran boost_end_at when v(boost)={threshold} fall=1 from={EN_RISE_S:.9g}
meas tran done_at when v(cal_done)={threshold} rise=1 from={EN_RISE_S:.9g}
{newline.join(measures)}
set wr_singlescale
set wr_vecnames
wrdata {waves} {' '.join(WAVES)}
.endc
.end
"""


def read_waves(path, stop):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + len(WAVES) or data[-1, 0] < 0.999 * stop:
        raise BenchError(f"{path.name} is incomplete")
    return data[:, 0], dict(zip(WAVES, data[:, 1:].T))


def mean(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise BenchError(f"no points from {start:.6g} to {end:.6g} s")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settling(time, column, output, boost_end_at, done_at):
    """Distance of each integrator state from its end value, and the filter's own output, at done.

    The filter output is averaged over the clock cycle before each moment,
    because the comparator's switching kicks it by some 10 nA at clock edges.
    Returns the filter output at the end of the boost and over the last
    decisions, in nA.
    """
    cycle = 1 / CLOCK_HZ
    decision_at = done_at - DECISION_CYCLES * cycle
    states = {state: column[f"v(xf.{state})"] for state in STATES}
    rest = float(np.interp(done_at, time, column["v(xf.vq)"]))
    above = " ".join(f"{(np.interp(done_at, time, wave) - rest) * 1e3:.3g}" for wave in states.values())
    print(f"* states b1 to b4 minus vq at done: {above} mV")
    for index, wave in enumerate(states.values(), start=1):
        print(f"state_distance_mv_{index} = {(np.interp(done_at, time, wave) - wave[-1]) * 1e3:.4g}")
    at_decision = mean(time, output, decision_at - cycle, decision_at)
    print(f"filter_at_decision_na = {at_decision:.4g}")
    print(f"filter_at_done_na = {mean(time, output, done_at - cycle, done_at):.4g}")
    return mean(time, output, boost_end_at - cycle, boost_end_at), at_decision


def code_at(env, values, name):
    """The trim code that the outputs hold at the start of one ramp, or once found."""
    code = 0
    for bit in TRIM:
        level = values[f"{bit}_{name}"] / env["vdd"]
        if 0.1 < level < 0.9:
            raise BenchError(f"{bit} sits at {level * env['vdd']:.3g} V, {name}")
        code = 2 * code + int(level > 0.5)
    return code


def offset(name, found, span_na):
    """Print the offset and hysteresis of a pair of trips, or say plainly that the ramp found none."""
    if found is None:
        print(f"* {name}: the ramp of +-{span_na:g} nA found no trip, so no offset is printed")
        return
    up, down = found
    # The mean of the two trips cancels the hysteresis and the equal delay that
    # the ramp adds in each direction.
    print(f"offset_{name}_na = {abs(up + down) / 2:.4g}")
    print(f"hysteresis_{name}_na = {(up - down) / 2:.4g}")


def main():
    env = environment()
    folder = env["folder"]
    times, currents, mid_hold, windows = ramps()
    waves = folder / "calibrate.txt"
    log = run(deck(env, times, currents, mid_hold, windows, waves), "calibrate", folder)
    names = ["en_at", "cal_at", "boost_end_at", "done_at", "copy_p", "copy_n", "hysteresis_idle"]
    for name in windows:
        names += [f"{bit}_{name}" for bit in TRIM]
    names += [f"{bit}_found" for bit in TRIM]
    values = figures(log, names)
    if values["done_at"] >= mid_hold[0] - MID_AT_S:
        raise BenchError("cal_done rose after the mid-code hold had started")
    check_search_end(values["done_at"] - values["en_at"])
    code = code_at(env, values, "found")
    if code_at(env, values, "untrimmed") != MID_CODE:
        raise BenchError("the trim outputs do not hold the mid code at the untrimmed ramp")
    if code_at(env, values, "trimmed") != code:
        raise BenchError("the trim outputs did not return to the found code")
    print(f"cal_time_ms = {(values['done_at'] - values['en_at']) * 1e3:.4g}")
    print(f"trim_code = {code}")

    time, column = read_waves(waves, STOP_S)
    output = (column["i(vfyp)"] - column["i(vfyn)"]) * 1e9
    rest = {name: mean(time, output, start - REST_S, start) for name, (start, *_) in windows.items()}
    at_boost, at_decision = settling(time, column, output, values["boost_end_at"], values["done_at"])
    # The boost ends before the search, so its shift is seen by every decision.
    # What the trim code misses is the drift from the last decision to rest.
    print(f"boost_shift_na = {rest['untrimmed'] - at_boost:.4g}")
    print(f"decision_drift_na = {rest['untrimmed'] - at_decision:.4g}")

    print(f"* filter's own output over {REST_S * 1e6:.3g} us before each ramp: {rest['untrimmed']:.4g} nA "
          f"at the mid code, then {rest['trimmed']:.4g} nA at the found code")
    print(f"filter_rest_trimmed_na = {rest['trimmed']:.4g}")
    print(f"filter_rest_untrimmed_na = {rest['untrimmed']:.4g}")
    # The 50 Hz section still relaxes from the boost, by up to about 1 nA
    # over this time on some mismatch samples.
    print(f"filter_drift_na = {rest['trimmed'] - rest['untrimmed']:.4g}")
    idle = f"{(STOP_S - IDLE_WINDOW_S) * 1e3:.3g} to {STOP_S * 1e3:.3g} ms"
    print(f"* rms copy irp - irn into absv and ihys from {idle}")
    print(f"rms_copy_offset_na = {(values['copy_p'] - values['copy_n']) * 1e9:.4g}")
    print(f"ihys_idle_na = {values['hysteresis_idle'] * 1e9:.4g}")
    offset("after", trips(log, "trimmed", times, currents), SPAN_NA)
    offset("before", trips(log, "untrimmed", times, currents), UNTRIMMED_SPAN_NA)
    print(f"filter_offset_na = {abs(rest['untrimmed']):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"calibration: {error}")
