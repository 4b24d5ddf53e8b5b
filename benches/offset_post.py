#!/usr/bin/env python3
# ==============================================================================
# offset_post.py    slice offset from the bisection record
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.tables import read_params, read_table, run_folder  # noqa: E402
from waktrim.threshold import bisection_threshold  # noqa: E402


def measure():
    folder = run_folder()
    trip_v = read_params(folder / "offset.par", ("trip_v",))["trip_v"]
    table = read_table(folder / "bisect.dat", ("vin", "decision"))
    threshold, bracket = bisection_threshold(table["vin"], table["decision"])
    return [("offset_mv", 1e3 * (threshold - trip_v)),
            ("bracket_mv", 1e3 * bracket)]


if __name__ == "__main__":
    sys.exit(run_post(measure))
