import argparse
import sys

import numpy as np

from measure import MeasureError, run_command
from measure.corners import _sorted_response
from measure.wrdata import read_vector

DC_HZ = 0.1


def dc_rejection(frequency, magnitude, dc_hz=DC_HZ):
    """Peak gain of a bandpass over its gain at the lowest frequency, which must be at most dc_hz."""
    frequency, magnitude = _sorted_response(frequency, magnitude)
    if frequency[0] > dc_hz * (1 + 1e-9):
        raise MeasureError(f"lowest frequency {frequency[0]:.6g} Hz is above {dc_hz:.6g} Hz")
    peak = int(np.argmax(magnitude))
    if peak == 0:
        raise MeasureError("the response peaks at its lowest frequency, not in a band")
    return {
        "dc_rejection_db": float(20 * np.log10(magnitude[peak] / magnitude[0])),
        "f_peak_hz": float(frequency[peak]),
        "f_dc_hz": float(frequency[0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.rejection",
        description="Peak gain over the gain at the lowest frequency of a bandpass magnitude response.")
    parser.add_argument("file", help="wrdata file of frequency and magnitude")
    parser.add_argument("--column", type=int, default=0, help="vector index (default 0)")
    parser.add_argument("--dc-hz", type=float, default=DC_HZ,
                        help=f"highest frequency that counts as DC (default {DC_HZ})")
    arguments = parser.parse_args(argv)

    frequency, magnitude = read_vector(arguments.file, arguments.column)
    return dc_rejection(frequency, magnitude, arguments.dc_hz)


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.rejection"))
