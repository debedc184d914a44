"""Average supply current of the whole detector after calibration, with the clock gate closed."""

import sys

import numpy as np

from tb import BenchError, environment, run
from system import testbench

SETTLED_S = 3e-3
WINDOW_S = 2e-3


def main():
    env = environment()
    folder = env["folder"]
    waves = folder / "supply.txt"
    stop = SETTLED_S + WINDOW_S
    deck = f"""* supply current, no input
{testbench(env, 0.0, "")}
.control
set num_threads=1
tran 2u {stop:.6e} uic
meas tran idd_avg avg i(vdd) from={SETTLED_S:.6e} to={stop:.6e}
wrdata {waves} v(cal_done)
.endc
.end
"""
    log = run(deck, "supply", folder)
    done = np.loadtxt(waves)
    if not (done[done[:, 0] >= SETTLED_S, 1] > env["vdd"] / 2).all():
        raise BenchError("cal_done is not high over the averaging window")
    for line in log.splitlines():
        if line.strip().startswith("idd_avg"):
            amps = -float(line.split("=")[1].split()[0])
            print(f"idd_ua = {amps * 1e6:.4g}")
            return
    raise BenchError("no idd_avg in the log")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"supply: {error}")
