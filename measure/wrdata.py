import argparse
import math
import sys

import numpy as np

from measure import MeasureError, run_command


def _parse_row(line, path, number):
    row = []
    for field in line.split():
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field '{field}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: non-finite value '{field}'")
        row.append(value)
    return row


def read(path, header=False):
    """Return the scale and an array of value columns (points by vectors)."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if text[0].isalpha():
            if header and not rows:
                continue
            raise MeasureError(f"{path}:{number}: unexpected text line '{text[:40]}'")
        rows.append(_parse_row(text, path, number))

    if not rows:
        raise MeasureError(f"{path}: no data")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise MeasureError(f"{path}: data row {number} has {len(row)} columns, "
                               f"the first has {width}")
    if width < 2 or width % 2:
        raise MeasureError(f"{path}: {width} columns, expected pairs of scale and value")

    table = np.array(rows)
    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: scale column {column + 1} differs from column 1")
    return scale, table[:, 1::2]


def read_vector(path, column=0, header=False):
    scale, values = read(path, header=header)
    if not 0 <= column < values.shape[1]:
        raise MeasureError(f"{path}: no vector {column}, the file holds {values.shape[1]}")
    return scale, values[:, column]


def write(path, scale, *values):
    """Write vectors in the wrdata layout, the scale repeated before every value."""
    scale = np.asarray(scale, dtype=float)
    columns = []
    for value in values:
        columns += [scale, np.asarray(value, dtype=float)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wrdata",
                                     description="Check an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--header", action="store_true", help="skip leading text lines")
    arguments = parser.parse_args(argv)

    scale, values = read(arguments.file, header=arguments.header)
    return {
        "points": len(scale),
        "vectors": values.shape[1],
        "scale_first": float(scale[0]),
        "scale_last": float(scale[-1]),
    }


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.wrdata"))
