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

# the search ends 1.445 ms after en (48 clock cycles), the boost with it
RAMP_START_S = 2.2e-3
# test current at iyp: down to -span, up to +span, back to -span
LEAD_S = 20e-6
RAMP_S = 0.5e-3
SPAN_NA = 4.0
# The mid-code ramp spans +-16 nA about zero. The search decides on the boosted
# filter, whose offset differed from the running one by up to about 10 nA on
# mismatch samples, so its code does not predict the untrimmed trip, and the
# hysteresis there reached 4 nA.
UNTRIMMED_SPAN_NA = 16.0
# the filter's own output is averaged over this time before the ramp
REST_S = 100e-6
# the last bit is decided on the comparator output of two clock cycles before done
DECISION_CYCLES = 2
REPLAY_EDGE_S = 1e-9
# two and2 inputs of the logic (1.6 fF each in the kit's Liberty) and its 2 fF wire
LOGIC_LOAD_F = 5.3e-15

TRIM = ["trim4", "trim3", "trim2", "trim1", "trim0"]
REPLAYED = ["cal", "equalize", "cal_done"]
STATES = ["b1", "b2", "b3", "b4"]
WAVES = [*(f"v({name})" for name in REPLAYED), *(f"v(xf.{state})" for state in STATES), "v(xf.vq)",
         "i(vfyp)", "i(vfyn)"]


def ramp(start, centre_na, span_na):
    """Times and currents (nA) of the test current, zero until start."""
    low, high = centre_na - span_na, centre_na + span_na
    times = [0.0, start, start + LEAD_S, start + LEAD_S + RAMP_S, start + LEAD_S + 2 * RAMP_S]
    currents = [0.0, 0.0, low, high, low]
    return np.array(times), np.array(currents)


def testbench(env, times, currents, replay=None):
    """The detector's blocks with the logic, or with replay, the logic's outputs as sources."""
    vdd = env["vdd"]
    points = " ".join(f"{time:.9g} {current * 1e-9:.6g}" for time, current in zip(times, currents))
    if replay is None:
        logic = f"""* clock until the search has ended, reset through 1 kOhm
{clock_source(vdd, times[-1], EN_RISE_S + CALIBRATION_WINDOW_S, until=EN_RISE_S + CALIBRATION_WINDOW_S)}
rclk clks clk 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k

xl vdd 0 clk rst_n en cmpo cal equalize {' '.join(TRIM)} cal_done data cal_ctrl
cdata data 0 5f"""
    else:
        sources = "\n".join(f"v{name} {name} 0 pwl({replay[name]})" for name in REPLAYED)
        trim = "\n".join(f"v{bit} {bit} 0 {vdd if bit == TRIM[0] else 0}" for bit in TRIM)
        logic = f"""* The logic's cal, equalize and done edges of run 1 and the mid code, from sources.
* The logic plays no part in the untrimmed threshold, and as transistors it
* needs fine steps at every clock edge.
{sources}
{trim}
ccmpo cmpo 0 {LOGIC_LOAD_F:.3g}"""
    return f"""
{circuit_includes(env, top=False, logic=replay is None)}

vdd vdd 0 {vdd}
iref vdd iref {iref_amps(env['temp']):.4e}

* enable through 1 kOhm
ven ens 0 pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + CLOCK_EDGE_S} {vdd})
ren ens en 1k

{logic}

* detector inputs at the common mode, no signal
vcm cm 0 {COMMON_MODE_V}
rp cm inp 100k
rn cm inn 100k

* top level as in avelog
xsw vdd 0 inp inn cal cal_done preset calsw
xb vdd 0 iref en cal {BIAS_PINS} bias
xf vdd 0 inp inn fyp fyn irp irn preset {BPF_BIAS} bpf
xa vdd 0 irp irn ia1 ia2 iabs1 iabs2 absv
xr vdd 0 ia1 ia2 cal_done ihys irms1 irms2 irms3 irms4 rms
xc iyp iyn ihys equalize cmpo icmp en vdd 0 cmp
xt iyp iyn {' '.join(TRIM)} cal itdac 0 tdac

* The filter's own output currents are read through zero-volt sources at the
* comparator pins, because the pin nodes also carry the trim, hysteresis and
* test currents.
vfyp iyp fyp 0
vfyn iyn fyn 0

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


def trips(log, times, currents):
    """Test currents (nA) at the rising and the falling decision, or None where the ramp found none."""
    try:
        values = figures(log, ["up_at", "down_at"])
    except BenchError:
        return None
    up = float(np.interp(values["up_at"], times, currents))
    down = float(np.interp(values["down_at"], times, currents))
    return up, down


def deck(env, title, times, currents, replay=None, waves=None):
    threshold = env["vdd"] / 2
    low, peak, end = times[2], times[3], times[4]
    bits = "\n".join(f"meas tran level_{bit} find v({bit}) at={RAMP_START_S:.9g}" for bit in TRIM)
    saved = ["v(en)", "v(cmpo)", *(f"v({bit})" for bit in TRIM), *WAVES]
    write = "" if waves is None else f"set wr_singlescale\nset wr_vecnames\nwrdata {waves} {' '.join(WAVES)}"
    return f"""* {title}
{testbench(env, times, currents, replay)}
.control
set num_threads=1
save {' '.join(saved)}
tran {STEP_S} {times[-1]:.9g} uic
meas tran en_at when v(en)={threshold} rise=1
meas tran cal_at when v(cal)={threshold} rise=1 from={EN_RISE_S:.9g}
meas tran done_at when v(cal_done)={threshold} rise=1 from={EN_RISE_S:.9g}
meas tran filter_p avg i(vfyp) from={RAMP_START_S - REST_S:.9g} to={RAMP_START_S:.9g}
meas tran filter_n avg i(vfyn) from={RAMP_START_S - REST_S:.9g} to={RAMP_START_S:.9g}
{bits}
meas tran up_at when v(cmpo)={threshold} rise=1 from={low:.9g} to={peak:.9g}
meas tran down_at when v(cmpo)={threshold} fall=1 from={peak:.9g} to={end:.9g}
{write}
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


def replay_pwl(time, wave, threshold):
    """PWL text of a logic output: its level switches at each crossing of threshold."""
    high = wave > threshold
    level = float(high[0])
    points = [(0.0, level)]
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        (start, end), (before, after) = time[index:index + 2], wave[index:index + 2]
        crossing = float(start + (threshold - before) * (end - start) / (after - before))
        if crossing - REPLAY_EDGE_S / 2 <= points[-1][0]:
            raise BenchError("logic output edges closer than the replayed edge")
        points += [(crossing - REPLAY_EDGE_S / 2, level), (crossing + REPLAY_EDGE_S / 2, 1 - level)]
        level = 1 - level
    return " ".join(f"{moment:.10e} {value * 2 * threshold:.6g}" for moment, value in points)


def mean(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise BenchError(f"no points from {start:.6g} to {end:.6g} s")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settling(time, column, done_at):
    """Distance of each integrator state from its end value, and the filter's own output, at done.

    The filter output is averaged over the clock cycle before each moment,
    because the comparator's switching kicks it by some 10 nA at clock edges.
    """
    cycle = 1 / CLOCK_HZ
    decision_at = done_at - DECISION_CYCLES * cycle
    output = (column["i(vfyp)"] - column["i(vfyn)"]) * 1e9
    states = {state: column[f"v(xf.{state})"] for state in STATES}
    rest = float(np.interp(done_at, time, column["v(xf.vq)"]))
    above = " ".join(f"{(np.interp(done_at, time, wave) - rest) * 1e3:.3g}" for wave in states.values())
    print(f"* states b1 to b4 minus vq at done: {above} mV")
    for index, wave in enumerate(states.values(), start=1):
        print(f"state_distance_mv_{index} = {(np.interp(done_at, time, wave) - wave[-1]) * 1e3:.4g}")
    print(f"filter_at_decision_na = {mean(time, output, decision_at - cycle, decision_at):.4g}")
    print(f"filter_at_done_na = {mean(time, output, done_at - cycle, done_at):.4g}")


def search(env, log):
    """Enable, cal and done times and the trim code at the ramp start, from a run's log."""
    values = figures(log, ["en_at", "cal_at", "done_at", "filter_p", "filter_n",
                           *(f"level_{bit}" for bit in TRIM)])
    if values["done_at"] >= RAMP_START_S:
        raise BenchError("cal_done rose after the ramp had started")
    code = 0
    for bit in TRIM:
        level = values[f"level_{bit}"] / env["vdd"]
        if 0.1 < level < 0.9:
            raise BenchError(f"{bit} sits at {level * env['vdd']:.3g} V")
        code = 2 * code + int(level > 0.5)
    return values, code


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
    threshold = env["vdd"] / 2

    # run 1: the search, then the trimmed threshold
    times, currents = ramp(RAMP_START_S, 0.0, SPAN_NA)
    waves = folder / "calibrate.txt"
    log = run(deck(env, "calibration run 1: trim search, then the trimmed threshold", times, currents,
                   waves=waves), "calibrate", folder)
    values, code = search(env, log)
    check_search_end(values["done_at"] - values["en_at"])
    print(f"cal_time_ms = {(values['done_at'] - values['en_at']) * 1e3:.4g}")
    print(f"trim_code = {code}")
    after = trips(log, times, currents)
    time, column = read_waves(waves, times[-1])
    settling(time, column, values["done_at"])

    # run 2: the timing of run 1 at the mid code
    replay = {name: replay_pwl(time, column[f"v({name})"], threshold) for name in REPLAYED}
    times2, currents2 = ramp(RAMP_START_S, 0.0, UNTRIMMED_SPAN_NA)
    log2 = run(deck(env, "calibration run 2: the timing of run 1 at the mid code", times2, currents2, replay),
               "untrimmed", folder)
    values2, code2 = search(env, log2)
    if code2 != MID_CODE:
        raise BenchError(f"run 2 holds code {code2}, not the mid code")
    offset("after", after, SPAN_NA)
    offset("before", trips(log2, times2, currents2), UNTRIMMED_SPAN_NA)
    print(f"filter_offset_na = {abs(values2['filter_p'] - values2['filter_n']) * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"calibration: {error}")
