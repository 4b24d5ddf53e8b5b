# ==============================================================================
# report.py    figure printing and post-script error handling
# ==============================================================================

import math
import sys
from pathlib import Path

from waktrim.tables import MeasurementError


def format_figure(name, value):
    if isinstance(value, int) and not isinstance(value, bool):
        return f"{name} = {value}"
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not finite ({value})")
    return f"{name} = {value:.6g}"


def run_post(measure, argv0=None):
    """Run measure(), print its figures, and exit 1 on a measurement error.

    measure() returns a list of (name, value) pairs. Every line is formatted
    before the first is printed, so a failing run prints no figure at all.
    """
    script = Path(argv0 or sys.argv[0]).name
    try:
        lines = [format_figure(name, value) for name, value in measure()]
    except MeasurementError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    if not lines:
        print(f"{script}: error: no figure was measured", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
