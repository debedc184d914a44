import argparse
import re
import sys

from measure import MeasureError, run_command
from measure.contributors import contributors

# first match wins; the bias outputs are the numbered mirror outputs of roots a, b and g
GROUPS = [
    ("bias outputs", r"xb\.xp[abg]\d+"),
    ("roots and reference diodes", r"xb\..+"),
    ("vq and gate line", r"xf\.xlc\.x[qgr]\w*"),
    ("compressors", r"xf\.xlc\..+"),
    ("gm", r"xf\.xgm\..+"),
    ("row 1", r"xf\.x1\..+"),
    ("row 2", r"xf\.x2\..+"),
    ("row 3", r"xf\.x3\..+"),
    ("row 4", r"xf\.x4\..+"),
    ("oex", r"xf\.xo\..+"),
]
OTHERS = "loads and bench"
DEVICE = re.compile(r"^(?:[a-z]\.)?(\S+?)(?:\.[a-z]sky130\w*|\.r(?:body|head|end)\w*)?$")


def group_of(name):
    """Group of one noise source, from its instance path in ngspice's summary."""
    match = DEVICE.match(name)
    if not match:
        raise MeasureError(f"unreadable noise source name '{name}'")
    path = match.group(1)
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, path):
            return group
    return OTHERS


def group_shares(total, ranked):
    """Share of the input-referred noise power of each group, in percent."""
    if not total > 0:
        raise MeasureError("total noise must be positive")
    if not ranked:
        raise MeasureError("no noise sources to group")
    shares = {group: 0.0 for group, _ in GROUPS}
    shares[OTHERS] = 0.0
    for name, value in ranked:
        if not value >= 0:
            raise MeasureError(f"noise of {name} is not a magnitude")
        shares[group_of(name)] += 100 * (value / total) ** 2
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise_groups",
        description="Input-referred noise power of each group of the filter, from an ngspice noise summary.")
    parser.add_argument("file", help="ngspice log holding 'print all' of the noise2 plot")
    arguments = parser.parse_args(argv)
    with open(arguments.file) as handle:
        total, ranked = contributors(handle.read())
    return {"total": total, **group_shares(total, ranked)}


if __name__ == "__main__":
    sys.exit(run_command(main, program="measure.noise_groups"))
