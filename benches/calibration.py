"""Comparator offset before and after the trim search, and the calibration time, on the whole chain."""

import re
import sys

import numpy as np

from tb import (BIAS_PINS, BPF_BIAS, CALIBRATION_WINDOW_S, CLOCK_EDGE_S, CLOCK_HZ, BenchError,
                circuit_includes, clock_source, environment, iref_amps, run)

EN_RISE_S = 50e-6
COMMON_MODE_V = 0.5
STEP_S = 2e-6
MID_CODE = 16
DAC_STEP_NA = 0.5

# the search ends 1.445 ms after en (48 clock cycles), the boost with it
RAMP_START_S = 2.2e-3
# test current at iyp: down to -span, up to +span, back to -span
LEAD_S = 20e-6
RAMP_S = 0.5e-3
SPAN_NA = 4.0
# the filter's own output is averaged over this time before the ramp
REST_S = 100e-6
# In run 2 the logic's comparator input is held high until half a cycle after
# the first decision (cal rises at cycle 0 of the boost, the search starts 8
# cycles later and decides after 6), then low, so that the search ends at the
# mid code with the timing of run 1.
FIRST_DECISION_CYCLES = 14.5

TRIM = ["trim4", "trim3", "trim2", "trim1", "trim0"]


def ramp(start, centre_na):
    """Times and currents (nA) of the test current, zero until start."""
    low, high = centre_na - SPAN_NA, centre_na + SPAN_NA
    times = [0.0, start, start + LEAD_S, start + LEAD_S + RAMP_S, start + LEAD_S + 2 * RAMP_S]
    currents = [0.0, 0.0, low, high, low]
    return np.array(times), np.array(currents)


def testbench(env, times, currents, held_from=None):
    """The detector's blocks with the logic; with held_from, the logic's comparator input is forced."""
    vdd = env["vdd"]
    points = " ".join(f"{time:.9g} {current * 1e-9:.6g}" for time, current in zip(times, currents))
    if held_from is None:
        decision = "cmpo"
        force = ""
    else:
        decision = "cmpo_forced"
        force = (f"* the logic decides high once, then low: the search ends at the mid code\n"
                 f"vforce cmpo_forced 0 pwl(0 {vdd} {held_from:.9g} {vdd} {held_from + CLOCK_EDGE_S:.9g} 0)")
    return f"""
{circuit_includes(env, top=False)}

vdd vdd 0 {vdd}
iref vdd iref {iref_amps(env['temp']):.4e}

* clock, enable and reset through 1 kOhm
{clock_source(vdd, times[-1], EN_RISE_S + CALIBRATION_WINDOW_S)}
rclk clks clk 1k
ven ens 0 pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + CLOCK_EDGE_S} {vdd})
ren ens en 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k
{force}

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
xc iyp iyn ihys eq cmpo icmp en vdd 0 cmp
xt iyp iyn {' '.join(TRIM)} cal itdac 0 tdac
xl vdd 0 clk rst_n en {decision} cal eq {' '.join(TRIM)} cal_done data cal_ctrl
cdata data 0 5f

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


def deck(env, title, times, currents, held_from=None):
    threshold = env["vdd"] / 2
    low, peak, end = times[2], times[3], times[4]
    bits = "\n".join(f"meas tran level_{bit} find v({bit}) at={RAMP_START_S:.9g}" for bit in TRIM)
    return f"""* {title}
{testbench(env, times, currents, held_from)}
.control
set num_threads=1
save v(en) v(cal) v(cal_done) v(cmpo) i(vfyp) i(vfyn) {' '.join(f'v({bit})' for bit in TRIM)}
tran {STEP_S} {times[-1]:.9g} uic
meas tran en_at when v(en)={threshold} rise=1
meas tran cal_at when v(cal)={threshold} rise=1 from={EN_RISE_S:.9g}
meas tran done_at when v(cal_done)={threshold} rise=1 from={EN_RISE_S:.9g}
meas tran filter_p avg i(vfyp) from={RAMP_START_S - REST_S:.9g} to={RAMP_START_S:.9g}
meas tran filter_n avg i(vfyn) from={RAMP_START_S - REST_S:.9g} to={RAMP_START_S:.9g}
{bits}
meas tran up_at when v(cmpo)={threshold} rise=1 from={low:.9g} to={peak:.9g}
meas tran down_at when v(cmpo)={threshold} fall=1 from={peak:.9g} to={end:.9g}
.endc
.end
"""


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


def offset(name, found):
    """Print the offset and hysteresis of a pair of trips, or say plainly that the ramp found none."""
    if found is None:
        print(f"* {name}: the ramp of +-{SPAN_NA:g} nA found no trip, so no offset is printed")
        return
    up, down = found
    # The mean of the two trips cancels the hysteresis and the equal delay that
    # the ramp adds in each direction.
    print(f"offset_{name}_na = {abs(up + down) / 2:.4g}")
    print(f"hysteresis_{name}_na = {(up - down) / 2:.4g}")


def main():
    env = environment()
    folder = env["folder"]

    # run 1: the search, then the trimmed threshold
    times, currents = ramp(RAMP_START_S, 0.0)
    log = run(deck(env, "calibration run 1: trim search, then the trimmed threshold", times, currents),
              "calibrate", folder)
    values, code = search(env, log)
    print(f"cal_time_ms = {(values['done_at'] - values['en_at']) * 1e3:.4g}")
    print(f"trim_code = {code}")
    after = trips(log, times, currents)

    # run 2: the same sequence ending at the mid code; the search predicts the
    # untrimmed trip point, so the ramp is centred there
    held_from = values["cal_at"] + FIRST_DECISION_CYCLES / CLOCK_HZ
    times2, currents2 = ramp(RAMP_START_S, -DAC_STEP_NA * (code - MID_CODE))
    log2 = run(deck(env, "calibration run 2: the same sequence, ending at the mid code", times2, currents2,
                    held_from), "untrimmed", folder)
    values2, code2 = search(env, log2)
    offset("after", after)
    if code2 == MID_CODE:
        offset("before", trips(log2, times2, currents2))
    else:
        print(f"* before: run 2 ended at code {code2}, not at the mid code, so no offset is printed")
    print(f"filter_offset_na = {abs(values2['filter_p'] - values2['filter_n']) * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"calibration: {error}")
