# ------------------------------------------------------------------------------
# __init__.py  ---  Kitrel measurement and stimulus package
# ------------------------------------------------------------------------------

import math
import sys


class MeasurementError(ValueError):
    """Raised when a figure cannot be measured from the data given."""


def print_figures(label, measure):
    """Print the figures that measure() returns as 'name = value' lines.

    Returns the exit status: 1, with the reason on stderr, when a figure cannot
    be measured or is not finite, so that no line is printed for a failed run.
    """
    try:
        figures = {name: float(value) for name, value in measure().items()}
    except (MeasurementError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{label}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
