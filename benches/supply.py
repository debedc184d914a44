"""Average supply current of the whole detector after calibration, with the clock gate closed."""

import sys

import numpy as np

from tb import BenchError, environment, run
from system import testbench

SETTLED_S = 3e-3
WINDOW_S = 2e-3
# hysteresis current, read in the comparator's input diode
IHYS = "@m.xdut.xc.xnh.msky130_fd_pr__nfet_01v8[id]"


def main():
    env = environment()
    folder = env["folder"]
    waves = folder / "supply.txt"
    stop = SETTLED_S + WINDOW_S
    deck = f"""* supply current, no input
{testbench(env, 0.0, "", stop)}
.control
set num_threads=1
save i(vdd) v(cal_done) {IHYS}
tran 2u {stop:.6e} uic
meas tran idd_avg avg i(vdd) from={SETTLED_S:.6e} to={stop:.6e}
meas tran ihys_avg avg {IHYS} from={SETTLED_S:.6e} to={stop:.6e}
wrdata {waves} v(cal_done)
.endc
.end
"""
    log = run(deck, "supply", folder)
    done = np.loadtxt(waves)
    if not (done[done[:, 0] >= SETTLED_S, 1] > env["vdd"] / 2).all():
        raise BenchError("cal_done is not high over the averaging window")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("idd_avg", "ihys_avg") and words[1] == "=":
            values[words[0]] = float(words[2])
    if len(values) != 2:
        raise BenchError("idd_avg or ihys_avg missing from the log")
    print(f"ihys_idle_na = {values['ihys_avg'] * 1e9:.4g}")
    print(f"idd_ua = {-values['idd_avg'] * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"supply: {error}")
