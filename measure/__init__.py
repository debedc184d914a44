import sys

import numpy as np


class MeasureError(ValueError):
    pass


def transient(time, value):
    """Checked time and value vectors of a transient record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be vectors of equal length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("signal contains a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def add_periodic_record(parser, what="signal"):
    """Arguments of a command that reads the last whole periods of one vector of a wrdata file."""
    parser.add_argument("file", help=f"wrdata file of time and {what}")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True,
                        help="whole periods at the end of the record")
    parser.add_argument("--column", type=int, default=0, help="vector index (default 0)")
    parser.add_argument("--header", action="store_true", help="skip leading text lines")


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value:d}"
    return f"{name} = {value:.7g}"


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition("=")
        if not separator:
            raise MeasureError(f"not a figure line: '{line}'")
        figures[name.strip()] = float(value)
    return figures


def run_command(measure, argv=None, program=None):
    program = program or "measure"
    try:
        figures = measure(argv)
    except (MeasureError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0
