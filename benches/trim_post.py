#!/usr/bin/env python3
# ==============================================================================
# trim_post.py    decided trim steps at trip points 1, 8, 15
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.tables import read_params, read_table, run_folder  # noqa: E402
from waktrim.threshold import trim_figures, trim_thresholds  # noqa: E402

TRIPS = (1, 8, 15)


def measure():
    folder = run_folder()
    params = read_params(folder / "trim.par",
                         ["tclk", "dvdd"] + [f"trip_v_{trip}" for trip in TRIPS])
    table = read_table(folder / "trim.dat", ("trip", "code", "vin", "l1"))
    thresholds, bracket = trim_thresholds(table, TRIPS, params["dvdd"])
    levels = [("threshold_mv", float(1e3 * (level - params[f"trip_v_{trip}"])))
              for trip in TRIPS for level in thresholds[trip]]
    return trim_figures(thresholds) + levels + [("bracket_mv", 1e3 * bracket)]


if __name__ == "__main__":
    sys.exit(run_post(measure))
