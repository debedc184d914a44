"""Start-up of the whole detector from a supply ramp, until every bias branch and state settles."""

import math
import os
import re
import sys

import numpy as np

from tb import (CALIBRATION_WINDOW_S, BenchError, check_search_end, circuit_includes, clock_source,
                environment, iref_amps, run)

RAMP_S = 10e-6
EN_RISE_S = 20e-6
# Long enough that every branch has settled well before the final values are
# taken, so that a slow drift cannot read as settled.
STOP_S = 8e-3
STEP_S = 2e-6
BAND = 0.05
ROOTS = ("pa", "pb", "pg")
BOOSTED_ROOT = "pb"
STATES = ("b1", "b2", "b3", "b4")
FINAL_S = 50e-6
KAPPA = 0.85


def thermal_volts(temp):
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


def bias_branches(netlist):
    """Devices of the bias cell whose drain is a root diode or an output pin, keyed by branch."""
    text = re.sub(r"\n\+", " ", open(netlist).read())
    match = re.search(r"^\.subckt\s+bias\s+(.*?)$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise BenchError("no bias cell in the netlist")
    header, body = match.groups()
    pins = header.split()
    outputs = pins[pins.index("boost") + 1:]
    branches = {name: [] for name in (*ROOTS, *outputs)}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        name, drain, gate, model = fields[0], fields[1], fields[2], fields[5]
        if drain in outputs or (drain in ROOTS and gate == drain):
            branches[drain].append(f"@m.xdut.xb.{name}.m{model}[id]")
    empty = [name for name, devices in branches.items() if not devices]
    if empty:
        raise BenchError(f"no devices found for {' '.join(empty)}")
    roots = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[1] in outputs and fields[2] in ROOTS:
            roots[fields[1]] = fields[2]
    return branches, roots


def testbench(env):
    vdd = env["vdd"]
    return f"""
{circuit_includes(env, logic="cosim")}

* supply and reference ramp together
vdd vdd 0 pwl(0 0 {RAMP_S} {vdd})
iref vdd iref pwl(0 0 {RAMP_S} {iref_amps(env['temp']):.4e})

* clock from the end of the ramp until the search has ended, enable and reset
* through 1 kOhm with 20 ns edges
{clock_source(vdd, STOP_S, 0, delay=RAMP_S, until=EN_RISE_S + CALIBRATION_WINDOW_S)}
rclk clks clk 1k
ven ens 0 pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + 20e-9} {vdd})
ren ens en 1k
vrst rsts 0 pwl(0 0 {RAMP_S} {vdd})
rrst rsts rst_n 1k

* inputs at the common mode through 100 kOhm, no packet
vcm cm 0 0.5
rp cm inp 100k
rn cm inn 100k

xdut vdd 0 inp inn iref clk en rst_n data cal_done trim4 trim3 trim2 trim1 trim0 avelog
cdata data 0 5f
"""


def settled_after(time, values, target, band):
    """Last time at which values lie outside target +- band, or the first sample when never."""
    outside = np.abs(values - target) > band
    if not outside.any():
        return time[0]
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        return math.inf
    return time[last + 1]


def main():
    env = environment()
    folder = env["folder"]
    vdd = env["vdd"]
    branches, roots = bias_branches(env["netlist"])
    devices = [device for group in branches.values() for device in group]
    nodes = ["v(xdut.cal)", "v(xdut.boost)", "v(xdut.xf.vq)"] + [f"v(xdut.xf.{state})" for state in STATES]

    waves = folder / "startup.txt"
    deck = f"""* start-up from a supply ramp
{testbench(env)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(nodes + devices)}
tran {STEP_S} {STOP_S} uic
wrdata {waves} {' '.join(nodes + devices)}
.endc
.end
"""
    run(deck, "startup", folder, timeout_s=3000)

    try:
        data = np.loadtxt(waves, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {waves.name}: {error}") from None
    columns = 1 + len(nodes) + len(devices)
    if data.ndim != 2 or data.shape[1] != columns or data[-1, 0] < 0.99 * STOP_S:
        raise BenchError(f"{waves.name} is incomplete")
    time = data[:, 0]
    column = dict(zip(nodes + devices, data[:, 1:].T))

    # calibration window from the logic itself
    cal = column["v(xdut.cal)"] > vdd / 2
    after_en = time >= EN_RISE_S
    rising = np.nonzero(after_en[1:] & cal[1:] & ~cal[:-1])[0]
    if not len(rising):
        raise BenchError("cal never rose after en")
    falling = np.nonzero(~cal[1:] & cal[:-1] & (time[1:] > time[rising[0] + 1]))[0]
    if not len(falling):
        raise BenchError("cal never fell")
    cal_rise, cal_fall = time[rising[0] + 1], time[falling[0] + 1]
    check_search_end(cal_fall - EN_RISE_S)
    boost = column["v(xdut.boost)"] > vdd / 2
    boost_falling = np.nonzero(~boost[1:] & boost[:-1] & (time[1:] > cal_rise))[0]
    if not len(boost_falling):
        raise BenchError("boost never fell")
    boost_fall = time[boost_falling[0] + 1]
    if STOP_S - cal_fall < 4 * FINAL_S:
        raise BenchError(f"cal fell at {cal_fall * 1e3:.3g} ms, too late for the final values")

    # branch currents, judged from en rising
    end = time >= STOP_S - FINAL_S
    boosted = (time >= boost_fall - FINAL_S / 2) & (time < boost_fall)
    times = {}
    for name, group in branches.items():
        current = np.abs(sum(column[device] for device in group))
        if BOOSTED_ROOT in (name, roots.get(name)):
            window = after_en & (time < boost_fall)
            target = current[boosted].mean()
        else:
            window = after_en
            target = current[end].mean()
        if target <= 0:
            raise BenchError(f"branch {name} carries no current")
        times[name] = settled_after(time[window], current[window], target, BAND * target)

    # state currents through b - vq
    band = thermal_volts(env["temp"]) * math.log(1 + BAND) / KAPPA
    for state in STATES:
        level = column[f"v(xdut.xf.{state})"] - column["v(xdut.xf.vq)"]
        final = level[end].mean()
        times[f"state {state}"] = settled_after(time[after_en], level[after_en], final, band)

    unsettled = [name for name, moment in times.items() if not math.isfinite(moment)]
    if unsettled:
        raise BenchError(f"{' '.join(unsettled)} not settled by the end of the run")
    bias = max((name for name in times if not name.startswith("state")), key=times.get)
    last_state = max((name for name in times if name.startswith("state")), key=times.get)
    after = {name: (moment - EN_RISE_S) * 1e6 for name, moment in times.items()}
    cal_span = [(moment - EN_RISE_S) * 1e6 for moment in (cal_rise, cal_fall)]
    print(f"* cal high from {cal_span[0]:.0f} to {cal_span[1]:.0f} us after en, boost until "
          f"{(boost_fall - EN_RISE_S) * 1e6:.0f} us, "
          f"state band {band * 1e3:.2f} mV")
    late = sorted((name for name in after if not name.startswith("state")), key=after.get, reverse=True)[:4]
    print(f"* slowest bias branches: {', '.join(f'{name} {after[name]:.0f} us' for name in late)}")
    print(f"settle_us = {after[bias]:.4g}")

    # the states recover through the search and the filter's own settling, judged by detection
    print(f"* slowest state {last_state}")
    print(f"states_settle_us = {after[last_state]:.4g}")

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"startup: {error}")
