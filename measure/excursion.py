import argparse
import sys

import numpy as np

from measure import MeasureError, add_periodic_record, run_command, transient
from measure.peak import peak_deviation
from measure.wrdata import read_vector


def excursions(time, value, frequency, periods):
    """Most negative and most positive modulation of a class-A current over the last whole periods.

    The quiescent is the mean over the same periods. A log-domain state
    saturates where its low excursion nears -1, so the two sides are kept apart.
    """
    time, value = transient(time, value)
    mean = peak_deviation(time, value, frequency, periods)["mean"]
    if not mean > 0:
        raise MeasureError(f"mean {mean:.6g} is not a positive quiescent current")
    start = time[-1] - int(periods) / frequency
    window = np.concatenate((np.interp([start], time, value), value[time >= start]))
    return {"low": float(np.min(window) / mean - 1), "high": float(np.max(window) / mean - 1)}


def window_excursions(time, value, rest, during):
    """Most negative and most positive modulation of a class-A current while a packet lasts.

    rest and during are (start, end) windows; the quiescent is the time
    average over rest, before the packet.
    """
    time, value = transient(time, value)
    windows = []
    for start, end in (rest, during):
        if not start < end:
            raise MeasureError(f"window {start:.6g} to {end:.6g} s is empty")
        if start < time[0] or end > time[-1]:
            raise MeasureError(f"window {start:.6g} to {end:.6g} s is not inside the record")
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        windows.append((grid, np.interp(grid, time, value)))
    (rest_time, rest_value), (_, during_value) = windows
    quiescent = np.trapezoid(rest_value, rest_time) / (rest_time[-1] - rest_time[0])
    if not quiescent > 0:
        raise MeasureError(f"quiescent {quiescent:.6g} is not a positive current")
    return {"low": float(np.min(during_value) / quiescent - 1),
            "high": float(np.max(during_value) / quiescent - 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.excursion",
        description="Most negative and most positive modulation of a class-A current.")
    add_periodic_record(parser, "current")
    arguments = parser.parse_args(argv)

    time, value = read_vector(arguments.file, arguments.column, arguments.header)
    return excursions(time, value, arguments.frequency, arguments.periods)


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.excursion"))
