"""Passband of gm, filter and output expanders into their loads, at the three input common modes of the pin table."""

import sys

from loads import loaded_testbench
from tb import BenchError, environment, measure, run, settle

COMMON_MODES = (0.3, 0.5, 0.7)


def corners(env, common_mode):
    folder = env["folder"]
    tag = f"cm{int(common_mode * 1000)}"
    nodeset = settle(env, lambda cal: loaded_testbench(env, common_mode, cal=cal), f"settle_{tag}")
    body = loaded_testbench(env, common_mode)
    response = folder / f"ac_{tag}.txt"
    deck = f"""* passband at {common_mode} V common mode
{body}
.include {nodeset}
.control
set num_threads=1
ac dec 40 5 200k
let y = mag(i(vyp) - i(vyn)) / 1m
wrdata {response} y
.endc
.end
"""
    run(deck, f"ac_{tag}", folder)
    return measure("corners", response)


def main():
    env = environment()
    for common_mode in COMMON_MODES:
        figures = corners(env, common_mode)
        print(f"* common mode {common_mode} V, peak gain {figures['peak_gain']} A/V")
        print(f"f_low_hz = {figures['f_low_hz']}")
        print(f"f_high_hz = {figures['f_high_hz']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"passband: {error}")
