#!/usr/bin/env python3
# ==============================================================================
# memory_post.py    threshold shift after opposite full-scale decisions
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.tables import MeasurementError, read_params, read_table, run_folder  # noqa: E402
from waktrim.threshold import memory_thresholds  # noqa: E402

TRIPS = (1, 8, 15)
COLUMNS = ("vpos", "lpos", "vneg", "lneg", "lfirst", "lsecond")


def measure():
    folder = run_folder()
    params = read_params(folder / "memory.par",
                         ["tclk", "dvdd"] + [f"trip_v_{trip}" for trip in TRIPS])

    memory, after_positive, after_negative, brackets = [], [], [], []
    for trip in TRIPS:
        table = read_table(folder / f"memory_{trip}.dat", COLUMNS)
        try:
            positive, negative, bracket = memory_thresholds(table, params["dvdd"])
        except MeasurementError as error:
            raise MeasurementError(f"trip {trip}: {error}") from None
        level = params[f"trip_v_{trip}"]
        memory.append(("memory_mv", 1e3 * abs(positive - negative)))
        after_positive.append(("after_positive_mv", 1e3 * (positive - level)))
        after_negative.append(("after_negative_mv", 1e3 * (negative - level)))
        brackets.append(bracket)
    return memory + after_positive + after_negative + [("bracket_mv", 1e3 * max(brackets))]


if __name__ == "__main__":
    sys.exit(run_post(measure))
