"""Passband of gm, filter and output expanders into their loads, at the three input common modes of the pin table."""

import os
import sys

from loads import loaded_response, loaded_testbench
from tb import BenchError, environment, measure

COMMON_MODES = (0.3, 0.5, 0.7)
SUPPLIES = (1.62, 1.98)


def corners(env, common_mode, tag=None):
    tag = tag or f"cm{int(common_mode * 1000)}"
    response = loaded_response(env, lambda cal: loaded_testbench(env, common_mode, cal=cal), tag,
                               "ac dec 40 5 200k")
    return measure("corners", response)


def main():
    env = environment()
    for common_mode in COMMON_MODES:
        figures = corners(env, common_mode)
        print(f"* common mode {common_mode} V, peak gain {figures['peak_gain']} A/V")
        print(f"f_low_hz = {figures['f_low_hz']}")
        print(f"f_high_hz = {figures['f_high_hz']}")

    # both ends of the supply range at the corner's process and temperature,
    # outside the sign-off (make characterise) for its CPU time
    if os.environ.get("SIGNOFF_SUPPLY_CHANGE") != "1":
        return
    ends = {}
    for supply in SUPPLIES:
        ends[supply] = corners(dict(env, vdd=supply), 0.5, f"vdd{int(round(supply * 1000))}")
        print(f"* supply {supply} V: f_low {ends[supply]['f_low_hz']} Hz, "
              f"f_high {ends[supply]['f_high_hz']} Hz")
    low, high = ends[SUPPLIES[0]], ends[SUPPLIES[1]]
    for name in ("f_low", "f_high"):
        change = 100 * (float(high[f"{name}_hz"]) / float(low[f"{name}_hz"]) - 1)
        print(f"{name}_supply_change_pct = {change:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"passband: {error}")
