import argparse
import sys

import numpy as np

from measure import MeasureError, run_command
from measure.wrdata import read_vector

HALF_POWER_DB = 10 * np.log10(0.5)


def _sorted_response(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.ndim != 1:
        raise MeasureError("frequency and magnitude must be vectors of equal length")
    if len(frequency) < 3:
        raise MeasureError("too few points for a bandpass response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("response contains a non-finite value")
    if np.any(frequency <= 0):
        raise MeasureError("frequency must be positive")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive (write mag() of the AC vector)")

    order = np.argsort(frequency, kind="stable")
    frequency = frequency[order]
    if np.any(np.diff(frequency) == 0):
        raise MeasureError("repeated frequency point")
    return frequency, magnitude[order]


def _crossing(frequency, level_db, below, above):
    # interpolate gain in dB against log frequency between the two points
    log_below = np.log10(frequency[below])
    log_above = np.log10(frequency[above])
    fraction = (0.0 - level_db[below]) / (level_db[above] - level_db[below])
    return float(10 ** (log_below + fraction * (log_above - log_below)))


def corners(frequency, magnitude):
    frequency, magnitude = _sorted_response(frequency, magnitude)

    peak = int(np.argmax(magnitude))
    peak_gain = float(magnitude[peak])
    level_db = 20 * np.log10(magnitude / peak_gain) - HALF_POWER_DB

    # lower corner, nearest crossing below the peak
    below_low = np.nonzero(level_db[:peak] < 0)[0]
    if len(below_low) == 0:
        raise MeasureError("no lower -3 dB crossing within the data")
    index = int(below_low[-1])
    f_low = _crossing(frequency, level_db, index, index + 1)

    # upper corner, nearest crossing above the peak
    below_high = np.nonzero(level_db[peak + 1:] < 0)[0]
    if len(below_high) == 0:
        raise MeasureError("no upper -3 dB crossing within the data")
    index = peak + 1 + int(below_high[0])
    f_high = _crossing(frequency, level_db, index - 1, index)

    return {
        "f_low_hz": f_low,
        "f_high_hz": f_high,
        "peak_gain": peak_gain,
        "f_peak_hz": float(frequency[peak]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.corners",
        description="Lower and upper -3 dB corners of a bandpass magnitude response.")
    parser.add_argument("file", help="wrdata file of frequency and magnitude")
    parser.add_argument("--column", type=int, default=0, help="vector index (default 0)")
    parser.add_argument("--header", action="store_true", help="skip leading text lines")
    arguments = parser.parse_args(argv)

    frequency, magnitude = read_vector(arguments.file, arguments.column, arguments.header)
    return corners(frequency, magnitude)


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.corners"))
