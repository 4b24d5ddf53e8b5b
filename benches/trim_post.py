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
from waktrim.tables import MeasurementError, read_params, read_table, run_folder  # noqa: E402
from waktrim.threshold import trim_figures, trim_thresholds  # noqa: E402

TRIPS = (1, 8, 15)


def chosen_trips(words):
    try:
        trips = tuple(int(word) for word in words)
    except ValueError:
        raise MeasurementError(f"trip points are whole numbers, not {' '.join(words)}") from None
    if any(trip < 1 or trip > 15 for trip in trips):
        raise MeasurementError(f"trip points run from 1 to 15, not {' '.join(words)}")
    return trips or TRIPS


# Trip points may be named on the command line, for a deck that holds fewer.
def measure(words=()):
    trips = chosen_trips(words)
    folder = run_folder()
    params = read_params(folder / "trim.par",
                         ["tclk", "dvdd"] + [f"trip_v_{trip}" for trip in trips])
    table = read_table(folder / "trim.dat", ("trip", "code", "vin", "l1"))
    thresholds, bracket = trim_thresholds(table, trips, params["dvdd"])
    levels = [("threshold_mv", float(1e3 * (level - params[f"trip_v_{trip}"])))
              for trip in trips for level in thresholds[trip]]
    return trim_figures(thresholds) + levels + [("bracket_mv", 1e3 * bracket)]


if __name__ == "__main__":
    sys.exit(run_post(lambda: measure(sys.argv[1:])))
