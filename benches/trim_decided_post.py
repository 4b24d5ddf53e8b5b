#!/usr/bin/env python3
# ==============================================================================
# trim_decided_post.py    decided thresholds at codes 0, 7, 8 and 15
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.tables import MeasurementError, read_params, read_table, run_folder  # noqa: E402
from waktrim.threshold import COMPARED_CODES, decided_threshold  # noqa: E402

TRIPS = (1, 8, 15)


def measure():
    folder = run_folder()
    params = read_params(folder / "trim_decided.par",
                         ["tclk", "dvdd"] + [f"trip_v_{trip}" for trip in TRIPS])
    thresholds, ranges, brackets = [], [], []
    for trip in TRIPS:
        levels = {}
        for code in COMPARED_CODES:
            table = read_table(folder / f"bisect_{trip}_{code}.dat", ("vin", "l1"))
            try:
                levels[code], bracket = decided_threshold(table, params["dvdd"])
            except MeasurementError as error:
                raise MeasurementError(f"trip {trip} code {code}: {error}") from None
            thresholds.append(("threshold_mv", 1e3 * (levels[code] - params[f"trip_v_{trip}"])))
            brackets.append(bracket)
        ranges.append(("range_mv", 1e3 * (levels[0] - levels[15])))
    return thresholds + ranges + [("bracket_mv", 1e3 * max(brackets))]


if __name__ == "__main__":
    sys.exit(run_post(measure))
