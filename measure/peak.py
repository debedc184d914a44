import argparse
import sys

import numpy as np

from measure import MeasureError, add_periodic_record, run_command, transient
from measure.wrdata import read_vector


def peak_deviation(time, value, frequency, periods):
    """Mean and largest distance from it over the last whole periods of a transient."""
    time, value = transient(time, value)
    if frequency <= 0:
        raise MeasureError("fundamental frequency must be positive")
    if periods != int(periods) or periods < 1:
        raise MeasureError("periods must be a whole number of at least 1")
    start = time[-1] - int(periods) / frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasureError(f"record of {time[-1] - time[0]:.6g} s is shorter than "
                           f"{int(periods)} periods of {1 / frequency:.6g} s")

    # mean weighted by the uneven time steps
    inside = time >= start
    window = np.concatenate(([start], time[inside]))
    samples = np.concatenate((np.interp([start], time, value), value[inside]))
    steps = np.diff(window)
    mean = float(np.sum(steps * (samples[1:] + samples[:-1]) / 2) / np.sum(steps))
    return {"mean": mean, "peak": float(np.max(np.abs(samples - mean)))}


def modulation(time, value, frequency, periods):
    """Peak over quiescent of a class-A current, the quiescent taken as its mean."""
    figures = peak_deviation(time, value, frequency, periods)
    if not figures["mean"] > 0:
        raise MeasureError(f"mean {figures['mean']:.6g} is not a positive quiescent current")
    return figures["peak"] / figures["mean"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.peak",
        description="Mean, peak deviation and modulation over the last whole periods of a transient.")
    add_periodic_record(parser)
    arguments = parser.parse_args(argv)

    time, value = read_vector(arguments.file, arguments.column, arguments.header)
    figures = peak_deviation(time, value, arguments.frequency, arguments.periods)
    if figures["mean"] > 0:
        figures["modulation"] = figures["peak"] / figures["mean"]
    return figures


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.peak"))
