"""DC rejection of gm, filter and output expanders into their loads, with a purely differential input."""

import sys

from loads import loaded_testbench
from tb import BenchError, environment, measure, run, settle

COMMON_MODE = 0.5


def differential_testbench(env, cal="0"):
    # inm is driven in opposite phase to inp, so the common mode carries no signal
    body = loaded_testbench(env, COMMON_MODE, input_line="vin inp inm dc 0 ac 1m", cal=cal)
    fixed = f"vcm inm 0 {COMMON_MODE}"
    if body.count(fixed) != 1:
        raise BenchError(f"the testbench has no single line '{fixed}' to drive in opposite phase")
    return body.replace(fixed, f"vcm inm 0 dc {COMMON_MODE} ac 0.5m 180")


def main():
    env = environment()
    folder = env["folder"]
    nodeset = settle(env, lambda cal: differential_testbench(env, cal=cal), "settle_dcrej")
    response = folder / "ac_dcrej.txt"
    deck = f"""* dc rejection, differential input
{differential_testbench(env)}
.include {nodeset}
.control
set num_threads=1
ac dec 20 0.1 100k
let y = mag(i(vyp) - i(vyn)) / 1m
wrdata {response} y
.endc
.end
"""
    run(deck, "ac_dcrej", folder)
    figures = measure("rejection", response)
    print(f"* gain at {figures['f_dc_hz']} Hz against the peak at {figures['f_peak_hz']} Hz")
    print(f"dc_rejection_db = {figures['dc_rejection_db']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"dcrej: {error}")
