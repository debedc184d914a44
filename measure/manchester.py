import argparse
import sys

import numpy as np

from measure import MeasureError, run_command, transient
from measure.wrdata import read_vector

PREAMBLE = "10101010"
DATA_BITS = 16


def sent_bits(seed):
    data = np.random.default_rng(seed).integers(0, 2, DATA_BITS)
    return PREAMBLE + "".join(str(int(bit)) for bit in data)


def _check_bits(bits):
    if not bits or set(bits) - {"0", "1"}:
        raise MeasureError(f"bit sequence must be a string of 0 and 1, got '{bits}'")


def halves(bits):
    """Line levels per half bit, True for on. A 1 is on then off."""
    _check_bits(bits)
    levels = []
    for bit in bits:
        levels += [True, False] if bit == "1" else [False, True]
    return levels


def pwl(bits, on, off, start, period=1e-3, edge=20e-6):
    """PWL source value for ngspice, idle at the off level outside the packet."""
    if not 0 < edge < period / 2:
        raise MeasureError("edge must be positive and shorter than half a bit")
    if start < 0:
        raise MeasureError("start time must not be negative")

    # each change of level ramps over one edge time from the half-bit boundary
    points = [(0.0, off)]
    level = off
    half = period / 2
    for index, high in enumerate(halves(bits) + [False]):
        target = on if high else off
        if target != level:
            boundary = start + index * half
            if boundary > points[-1][0]:
                points.append((boundary, level))
            points.append((boundary + edge, target))
            level = target

    lines = []
    for first in range(0, len(points), 4):
        group = points[first:first + 4]
        lines.append("+ " + " ".join(f"{time:.9g} {value:.9g}" for time, value in group))
    return "PWL(\n" + "\n".join(lines) + "\n+ )"


def bit_errors(time, value, threshold, bits, start, period=1e-3, delay=0.0):
    time, value = transient(time, value)
    if period <= 0:
        raise MeasureError("bit period must be positive")
    expected = np.array(halves(bits))

    # decision instants at 1/4 and 3/4 of every bit
    count = len(bits)
    instants = start + delay + period * (np.arange(2 * count) / 2 + 0.25)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"decision instants {instants[0]:.6g} to {instants[-1]:.6g} s "
                           f"lie outside the record {time[0]:.6g} to {time[-1]:.6g} s")

    window = (time >= instants[0]) & (time <= instants[-1])
    sliced = np.interp(np.concatenate(([instants[0]], time[window], [instants[-1]])),
                       time, value) > threshold
    if np.all(sliced) or not np.any(sliced):
        raise MeasureError("no edges in the sliced data during the packet")

    received = np.interp(instants, time, value) > threshold
    wrong = (received != expected).reshape(count, 2).any(axis=1)
    return {"bit_errors": int(np.count_nonzero(wrong)), "bits": count}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.manchester",
        description="Bit errors of sliced Manchester data.")
    parser.add_argument("file", help="wrdata file of time and sliced data")
    sequence = parser.add_mutually_exclusive_group(required=True)
    sequence.add_argument("--bits", help="sent bits as a string of 0 and 1")
    sequence.add_argument("--seed", type=int, help="seed of the sent data bits")
    parser.add_argument("--threshold", type=float, required=True, help="slicing level in V")
    parser.add_argument("--start", type=float, required=True, help="start of the first bit in s")
    parser.add_argument("--period", type=float, default=1e-3, help="bit period in s")
    parser.add_argument("--delay", type=float, default=0.0, help="decision delay in s")
    parser.add_argument("--column", type=int, default=0, help="vector index (default 0)")
    parser.add_argument("--header", action="store_true", help="skip leading text lines")
    arguments = parser.parse_args(argv)

    bits = arguments.bits if arguments.bits is not None else sent_bits(arguments.seed)
    time, value = read_vector(arguments.file, arguments.column, arguments.header)
    return bit_errors(time, value, arguments.threshold, bits, arguments.start,
                      arguments.period, arguments.delay)


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.manchester"))
