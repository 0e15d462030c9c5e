import math
import sys

import numpy as np


class MeasError(Exception):
    """Bad or missing data, for which the post script prints the message and exits non-zero."""


def report(tag, compute):
    """Runs compute for its (name, value) figures and prints them, or the error; returns the exit status.

    Every figure is computed and checked before the first is printed.
    """
    try:
        with np.errstate(all="ignore"):
            figures = [(name, float(value)) for name, value in compute()]
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasError(f"{name} is {value}")
    except MeasError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
