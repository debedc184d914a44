import argparse
import sys

import numpy as np

from measure import MeasureError, add_periodic_record, run_command, transient
from measure.wrdata import read_vector


def thd(time, value, frequency, periods, harmonics=9, points_per_period=256):
    time, value = transient(time, value)
    if frequency <= 0:
        raise MeasureError("fundamental frequency must be positive")
    if periods != int(periods) or periods < 1:
        raise MeasureError("periods must be a whole number of at least 1")
    if harmonics < 2:
        raise MeasureError("harmonics must be at least 2")
    if points_per_period != int(points_per_period) or points_per_period <= 2 * harmonics:
        raise MeasureError("points per period must be an integer above twice the harmonics")
    periods = int(periods)
    points_per_period = int(points_per_period)

    # last whole periods on a uniform grid
    # linear resampling errs by about (2 pi h / T)^2 / 8 for a step h, so a THD
    # near -46 dB needs a simulator step below T/300
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise MeasureError(f"record of {time[-1] - time[0]:.6g} s is shorter than "
                           f"{periods} periods of {period:.6g} s")
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, time, value)

    # one-sided amplitude spectrum, fundamental in bin `periods`
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    fundamental = float(spectrum[periods])
    if fundamental == 0:
        raise MeasureError("fundamental amplitude is zero")
    bins = periods * np.arange(2, harmonics + 1)
    ratio = float(np.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental)
    if ratio == 0:
        raise MeasureError("harmonic content is exactly zero, THD in dB is undefined")

    return {
        "thd_db": float(20 * np.log10(ratio)),
        "thd_pct": 100 * ratio,
        "fundamental_peak": fundamental,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.thd",
        description="THD over the last whole periods of a transient.")
    add_periodic_record(parser)
    parser.add_argument("--harmonics", type=int, default=9,
                        help="highest harmonic included (default 9)")
    parser.add_argument("--points-per-period", type=int, default=256)
    arguments = parser.parse_args(argv)

    time, value = read_vector(arguments.file, arguments.column, arguments.header)
    return thd(time, value, arguments.frequency, arguments.periods,
               arguments.harmonics, arguments.points_per_period)


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.thd"))
