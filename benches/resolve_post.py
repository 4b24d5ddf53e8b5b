#!/usr/bin/env python3
# ==============================================================================
# resolve_post.py    latch resolve time, core swing and wrong decisions
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.resolve import check_small_levels, judge, parse_samples  # noqa: E402
from waktrim.tables import MeasurementError, read_par_lines, read_params  # noqa: E402
from waktrim.tables import read_table, run_folder  # noqa: E402
from waktrim.threshold import decided_threshold  # noqa: E402

TRIPS = (1, 8, 15)


def measure():
    folder = run_folder()
    names = ["tclk", "dvdd", "small"] + [f"{kind}_{trip}" for kind in ("trip_v", "up", "down")
                                         for trip in TRIPS]
    params = read_params(folder / "resolve.par", names)

    resolve, swing, thresholds = [], [], []
    wrong = 0
    for trip in TRIPS:
        try:
            record = read_table(folder / f"bisect_{trip}.dat", ("vin", "l1"))
            threshold, bracket = decided_threshold(record, params["dvdd"])
            check_small_levels(record, params["dvdd"], params[f"up_{trip}"],
                               params[f"down_{trip}"], params["small"])

            par = folder / f"resolve_{trip}.par"
            tclk = read_params(par, ("tclk",), entries=("sample",))["tclk"]
            samples = parse_samples(read_par_lines(par))
            table = read_table(folder / f"resolve_{trip}.dat",
                               ("time", "ck", "l1p", "l1m", "outp", "outm"))
            outcomes = judge(table, tclk, samples)
        except MeasurementError as error:
            raise MeasurementError(f"trip {trip}: {error}") from None
        thresholds.append(("threshold_mv", 1e3 * (threshold - params[f"trip_v_{trip}"])))
        small = [outcome for outcome in outcomes if outcome.sample.kind == "small"]
        resolve += [("resolve_ns", 1e9 * outcome.resolve_s) for outcome in small]
        swing += [("core_swing_mv", 1e3 * outcome.core_swing) for outcome in small]
        wrong += sum(outcome.wrong for outcome in outcomes)
    return resolve + swing + thresholds + [("wrong_decisions", wrong)]


if __name__ == "__main__":
    sys.exit(run_post(measure))
