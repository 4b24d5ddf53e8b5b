#!/usr/bin/env python3
# ==============================================================================
# offset_post.py    slice offsets at trips 1, 8, 15 from bisection
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.tables import MeasurementError, read_params, read_table, run_folder  # noqa: E402
from waktrim.threshold import decided_threshold, repeat_change  # noqa: E402

TRIPS = (1, 8, 15)
NAMES = {1: "offset_t1_mv", 8: "offset_mv", 15: "offset_t15_mv"}


def measure():
    folder = run_folder()
    names = ["dvdd"] + [f"{kind}_{trip}" for kind in ("trip_v", "core_first", "core_again")
                        for trip in TRIPS]
    params = read_params(folder / "offset.par", names + ["tclk"])

    figures, brackets = [], []
    for trip in TRIPS:
        table = read_table(folder / f"bisect_{trip}.dat", ("vin", "l1"))
        try:
            threshold, bracket = decided_threshold(table, params["dvdd"])
        except MeasurementError as error:
            raise MeasurementError(f"trip {trip}: {error}") from None
        figures.append((NAMES[trip], 1e3 * (threshold - params[f"trip_v_{trip}"])))
        brackets.append(bracket)

    change = repeat_change([params[f"core_first_{trip}"] for trip in TRIPS],
                           [params[f"core_again_{trip}"] for trip in TRIPS])
    figures += [("bracket_mv", 1e3 * max(brackets)), ("repeat_uv", 1e6 * change)]
    return figures


if __name__ == "__main__":
    sys.exit(run_post(measure))
