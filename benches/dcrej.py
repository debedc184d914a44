"""DC rejection of gm, filter and output expanders into their loads, with a purely differential input."""

import sys

from loads import loaded_response, loaded_testbench
from tb import BenchError, environment, measure

COMMON_MODE = 0.5


def main():
    env = environment()
    # inm is driven in opposite phase to inp, so the common mode carries no signal
    response = loaded_response(env, lambda cal: loaded_testbench(env, COMMON_MODE, cal=cal, inm_ac="ac 0.5m 180"),
                               "dcrej", "ac dec 20 0.1 100k")
    figures = measure("rejection", response)
    print(f"* gain at {figures['f_dc_hz']} Hz against the peak at {figures['f_peak_hz']} Hz")
    print(f"dc_rejection_db = {figures['dc_rejection_db']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"dcrej: {error}")
