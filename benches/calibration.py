"""Comparator offset before and after the trim search, and the calibration time, on the whole chain."""

import os
import re
import sys

import numpy as np

from tb import BIAS_PINS, BPF_BIAS, CLOCK_HZ, BenchError, circuit_includes, environment, iref_amps, run

EN_RISE_S = 50e-6
EDGE_S = 20e-9
COMMON_MODE_V = 0.5
STEP_S = 2e-6
MID_CODE = 16
DAC_STEP_NA = 0.5

# trim search ends near 1.52 ms, the boost ends with it
RAMP_START_S = 2.2e-3
# test current at iyp: down to -span, up to +span, back to -span
LEAD_S = 20e-6
RAMP_S = 1e-3
SPAN_NA = 4.0
# run 2 starts at rest and reads the filter before its ramp
REST_S = 100e-6

TRIM = ["trim4", "trim3", "trim2", "trim1", "trim0"]


def ramp(start, centre_na):
    """Times and currents (nA) of the test current, zero until start."""
    low, high = centre_na - SPAN_NA, centre_na + SPAN_NA
    times = [0.0, start, start + LEAD_S, start + LEAD_S + RAMP_S, start + LEAD_S + 2 * RAMP_S]
    currents = [0.0, 0.0, low, high, low]
    return np.array(times), np.array(currents)


def testbench(env, reset_volts, times, currents):
    vdd = env["vdd"]
    period = 1 / CLOCK_HZ
    points = " ".join(f"{time:.9g} {current * 1e-9:.6g}" for time, current in zip(times, currents))
    return f"""
{circuit_includes(env, top=False)}

vdd vdd 0 {vdd}
iref vdd iref {iref_amps(env['temp']):.4e}

* clock, enable and reset through 1 kOhm
vclk clks 0 pulse(0 {vdd} 0 {EDGE_S} {EDGE_S} {period / 2 - EDGE_S:.6e} {period:.6e})
rclk clks clk 1k
ven ens 0 pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + EDGE_S} {vdd})
ren ens en 1k
vrst rsts 0 {reset_volts}
rrst rsts rst_n 1k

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
xc iyp iyn ihys eq cmpo icmp vdd 0 cmp
xt iyp iyn {' '.join(TRIM)} cal itdac 0 tdac
xl vdd 0 clk rst_n en cmpo cal eq {' '.join(TRIM)} cal_done data cal_ctrl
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


def trips(values, times, currents):
    """Test currents (nA) at the rising and the falling decision."""
    up = float(np.interp(values["up_at"], times, currents))
    down = float(np.interp(values["down_at"], times, currents))
    return up, down


def trip_measures(times, threshold):
    low, peak, end = times[2], times[3], times[4]
    return f"""meas tran up_at when v(cmpo)={threshold} rise=1 from={low:.9g} to={peak:.9g}
meas tran down_at when v(cmpo)={threshold} fall=1 from={peak:.9g} to={end:.9g}"""


def calibrate(env, nodes):
    folder = env["folder"]
    threshold = env["vdd"] / 2
    times, currents = ramp(RAMP_START_S, 0.0)
    stop = times[-1]
    bits = "\n".join(f"meas tran level_{bit} find v({bit}) at={RAMP_START_S:.9g}" for bit in TRIM)
    deck = f"""* calibration run 1: trim search, then the trimmed threshold
{testbench(env, env['vdd'], times, currents)}
.control
set num_threads=1
save v(en) v(cal_done) v(cmpo) {' '.join(f'v({bit})' for bit in TRIM)}
stop when time > {RAMP_START_S:.9g}
tran {STEP_S} {stop:.9g} uic
wrnodev {nodes}
delete all
resume
meas tran en_at when v(en)={threshold} rise=1
meas tran done_at when v(cal_done)={threshold} rise=1 from={EN_RISE_S:.9g}
{bits}
{trip_measures(times, threshold)}
.endc
.end
"""
    log = run(deck, "calibrate", folder)
    values = figures(log, ["en_at", "done_at", *(f"level_{bit}" for bit in TRIM)])
    if values["done_at"] >= RAMP_START_S:
        raise BenchError("cal_done rose after the ramp had started")

    code = 0
    for bit in TRIM:
        level = values[f"level_{bit}"] / env["vdd"]
        if 0.1 < level < 0.9:
            raise BenchError(f"{bit} sits at {level * env['vdd']:.3g} V")
        code = 2 * code + int(level > 0.5)
    return values["done_at"] - values["en_at"], code, log, (times, currents)


def untrimmed(env, nodes, centre_na):
    folder = env["folder"]
    threshold = env["vdd"] / 2
    times, currents = ramp(REST_S, centre_na)
    stop = times[-1]
    deck = f"""* calibration run 2: logic held in reset at the mid code, from rest
{testbench(env, 0, times, currents)}
.include {nodes}
.control
set num_threads=1
save v(cmpo) i(vfyp) i(vfyn)
tran {STEP_S} {stop:.9g} uic
meas tran filter_p avg i(vfyp) from={REST_S / 2:.9g} to={REST_S:.9g}
meas tran filter_n avg i(vfyn) from={REST_S / 2:.9g} to={REST_S:.9g}
{trip_measures(times, threshold)}
.endc
.end
"""
    log = run(deck, "untrimmed", folder)
    values = figures(log, ["filter_p", "filter_n", "up_at", "down_at"])
    return values, trips(values, times, currents)


def main():
    env = environment()
    nodes = env["folder"] / "settled.ic"

    cal_time, code, log, (times, currents) = calibrate(env, nodes)
    print(f"cal_time_ms = {cal_time * 1e3:.4g}")
    print(f"trim_code = {code}")

    # The mean of the two trips cancels the hysteresis and the equal delay that
    # the ramp adds in each direction.
    up, down = trips(figures(log, ["up_at", "down_at"]), times, currents)
    if not nodes.exists():
        raise BenchError("no settled node voltages from run 1")
    print(f"offset_after_na = {abs(up + down) / 2:.4g}")
    print(f"hysteresis_after_na = {(up - down) / 2:.4g}")

    # the search predicts the untrimmed trip point, so the ramp is centred there
    centre = -DAC_STEP_NA * (code - MID_CODE)
    rest, (up, down) = untrimmed(env, nodes, centre)
    print(f"offset_before_na = {abs(up + down) / 2:.4g}")
    print(f"hysteresis_before_na = {(up - down) / 2:.4g}")
    print(f"filter_offset_na = {abs(rest['filter_p'] - rest['filter_n']) * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"calibration: {error}")
