import sys


class MeasureError(ValueError):
    pass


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
