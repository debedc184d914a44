import argparse
import math
import re
import sys

from measure import MeasureError

TOTAL = re.compile(r"^inoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")


def contributors(text):
    """Input-referred rms noise of each device and the total, from ngspice's printed noise summary.

    ngspice prints each device's total and then its parts as the device name
    with a suffix (.id, .1overf, or _thermal and _1overf, depending on its
    settings), so a name that extends another listed name by a dot or an
    underscore is a part and is left out.
    """
    values = {}
    total = None
    for line in text.splitlines():
        match = TOTAL.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable noise total '{line.strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise total '{line.strip()}' is not a finite magnitude")
        if match.group(1) is None:
            total = value
        else:
            values[match.group(1)] = value
    if total is None:
        raise MeasureError("no inoise_total in the noise summary")
    if not values:
        raise MeasureError("no device totals in the noise summary")

    names = sorted(values)
    devices = {name: value for name, value in values.items()
               if not any(name.startswith((other + "_", other + ".")) for other in names if other != name)}
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    return total, ranked


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.contributors",
        description="Largest input-referred noise contributors from an ngspice noise summary.")
    parser.add_argument("file", help="ngspice log holding 'print all' of the noise2 plot")
    parser.add_argument("--count", type=int, default=10)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.file) as handle:
            total, ranked = contributors(handle.read())
    except (MeasureError, OSError) as error:
        print(f"measure.contributors: {error}", file=sys.stderr)
        return 1
    print(f"total = {total:.7g}")
    for name, value in ranked[:arguments.count]:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
