"""Whole detector with the calibration logic: enable, calibrate, then slice a Manchester packet."""

import math
import os
import sys

import numpy as np

from tb import (CALIBRATION_WINDOW_S, SEARCH_END_S, BenchError, check_search_end, circuit_includes, clock_source,
                environment, iref_amps, measure, run, setting)
from loads import state_probes
from measure import MeasureError, manchester
from measure.excursion import window_excursions

# full scale: on level equal to the peak of the 1 kHz sine at 1% THD, 46.1 mV in the
# linearity bench at typical with the capacitors of rows 3 and 4 at 7.1 kHz
# (signoff sim, schematic)
FULL_SCALE_V = 0.0461
SEED = 1
EN_RISE_S = 50e-6
# one bit after cal_done, which rises 1.811 ms after en; SIGNOFF_IDLE_MS sets a
# longer idle time from cal_done to the packet
PACKET_START_S = 2.9e-3
BIT_S = 1e-3
EDGE_S = 20e-6
DECISION_DELAY_S = 0.1e-3
SAVED = "v(data) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)"
PROBES = [f"i(vstate{number})" for number in range(1, 5)]
# state probe currents at rest, averaged before the packet
QUIESCENT_S = 200e-6
# Every run co-simulates the logic, which cuts the run at typical from about
# 25 CPU minutes with the logic as transistors to 2.5; the supply bench keeps
# the logic as transistors, whose current it counts.
LOGIC = "cosim"


def envelope_pwl(bits, on_volts, start=PACKET_START_S):
    """Manchester OOK envelope: a 1 is on then off, a 0 is off then on."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        halves = (on_volts, 0.0) if bit == "1" else (0.0, on_volts)
        for half, value in enumerate(halves):
            edge = start + (2 * index + half) * BIT_S / 2
            if value != level:
                points.append((edge, level))
                points.append((edge + EDGE_S, value))
                level = value
    end = start + len(bits) * BIT_S
    if level != 0.0:
        points.append((end, level))
        points.append((end + EDGE_S, 0.0))
    return " ".join(f"{time:.7g} {value:.6g}" for time, value in points)


def testbench(env, on_volts, bits, stop, common_mode=0.5, clock_until=math.inf, logic="transistors",
              envelope=None, code_step=0):
    """The detector with its clock, enable and input; envelope, a PWL point list, replaces the one packet."""
    vdd = env["vdd"]
    if envelope is None:
        envelope = envelope_pwl(bits, on_volts)
    fine_until = EN_RISE_S + CALIBRATION_WINDOW_S if logic == "transistors" else 0
    return f"""
{circuit_includes(env, logic=logic, code_step=code_step)}
vdd vdd 0 {vdd}
iref vdd iref {iref_amps(env['temp']):.4e}

* clock and enable through 1 kOhm with 20 ns edges
{clock_source(vdd, stop, fine_until, until=clock_until)}
rclk clks clk 1k
ven ens 0 pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + 20e-9} {vdd})
ren ens en 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k

* envelope, differential about the common mode, 100 kOhm each leg
venv env 0 pwl({envelope})
bp sp 0 v = {common_mode} + v(env) / 2
bn sn 0 v = {common_mode} - v(env) / 2
rp sp inp 100k
rn sn inn 100k

xdut vdd 0 inp inn iref clk en rst_n data cal_done trim4 trim3 trim2 trim1 trim0 avelog
cdata data 0 5f
"""


def packet_start():
    if os.environ.get("SIGNOFF_IDLE_MS") is None:
        return PACKET_START_S
    idle_ms = setting("SIGNOFF_IDLE_MS")
    if not idle_ms > 0:
        raise BenchError(f"SIGNOFF_IDLE_MS must be positive: {idle_ms}")
    return EN_RISE_S + SEARCH_END_S + idle_ms * 1e-3


def code_step():
    """SIGNOFF_CODE_STEP moves the trim one step from the found code at cal_done."""
    step = setting("SIGNOFF_CODE_STEP", 0.0)
    if step not in (-1, 0, 1):
        raise BenchError(f"SIGNOFF_CODE_STEP must be -1, 0 or 1: {step}")
    return int(step)


def main():
    env = environment()
    level_db = setting("SIGNOFF_LEVEL_DB")
    step = code_step()
    bits = manchester.sent_bits(SEED)
    on_volts = FULL_SCALE_V * 10 ** (level_db / 20)
    folder = env["folder"]
    start = packet_start()
    stop = start + (len(bits) + 1) * BIT_S
    waves = folder / "system.txt"
    probes = folder / "probes.txt"
    # The clock stops once the search has ended. Past the closed clock gate it
    # only switches the gate's own latch, which costs about 30 time points an
    # edge at trtol=1, most of the run. The supply bench keeps it running.
    deck = f"""* system at {level_db} dB
{testbench(env, on_volts, bits, stop, clock_until=EN_RISE_S + CALIBRATION_WINDOW_S, logic=LOGIC,
           envelope=envelope_pwl(bits, on_volts, start), code_step=step)}

* expander copies on the states
{state_probes("xdut.")}

* hysteresis current, read on a copy of the comparator's ihys diode (xnh)
vihys vdd hysteresis 0
xihys hysteresis xdut.ihys 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
save {SAVED} v(env) vihys#branch {' '.join(f"{probe[2:-1]}#branch" for probe in PROBES)}
tran 2u {stop:.6e} uic
wrdata {waves} {SAVED} v(env) i(vihys)
set wr_singlescale
wrdata {probes} {' '.join(PROBES)}
.endc
.end
"""
    run(deck, "system", folder, timeout_s=3000)
    data = np.loadtxt(waves)
    time = data[:, 0]
    done = data[:, 3] > env["vdd"] / 2
    if not done.any():
        raise BenchError("cal_done never rose")
    after_enable = time > EN_RISE_S
    rising = np.nonzero(after_enable[1:] & done[1:] & ~done[:-1])[0]
    if not len(rising):
        raise BenchError("cal_done never rose after enable")
    done_at = time[rising[0] + 1] - EN_RISE_S
    check_search_end(done_at)
    if start < EN_RISE_S + done_at + BIT_S:
        raise BenchError("the packet starts less than one bit after cal_done")
    code = sum(int(data[-1, 5 + 2 * bit] > env["vdd"] / 2) << (4 - bit) for bit in range(5))
    if step and code in (0, 31):
        raise BenchError(f"the code forced one step from the found code is {code}, an end of the range, "
                         "so the step may have been held there")
    print(f"cal_done_ms = {done_at * 1e3:.4g}")
    print(f"trim_code = {code}")
    figures = measure("manchester", waves, "--threshold", env["vdd"] / 2, "--start", start,
                      "--period", BIT_S, "--delay", DECISION_DELAY_S, "--bits", bits)
    print(f"bit_errors = {figures['bit_errors']}")

    try:
        probe = np.loadtxt(probes)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {probes.name}: {error}") from None
    if probe.ndim != 2 or probe.shape[1] != 1 + len(PROBES):
        raise BenchError(f"{probes.name} is incomplete")
    packet_end = start + len(bits) * BIT_S
    for number in range(1, len(PROBES) + 1):
        try:
            sides = window_excursions(probe[:, 0], probe[:, number], (start - QUIESCENT_S, start),
                                      (start, packet_end))
        except MeasureError as error:
            raise BenchError(f"state {number}: {error}") from None
        print(f"modulation_min_x{number} = {sides['low']:.4g}")
        print(f"modulation_max_x{number} = {sides['high']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"system: {error}")
