#!/usr/bin/env python3
# ==============================================================================
# resolve_post.py    latch resolve time and wrong decisions
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.resolve import judge, parse_samples  # noqa: E402
from waktrim.tables import MeasurementError, read_par_lines, read_params  # noqa: E402
from waktrim.tables import read_table, run_folder  # noqa: E402

TRIPS = (1, 8, 15)


def measure():
    folder = run_folder()
    figures = []
    wrong = 0
    for trip in TRIPS:
        par = folder / f"resolve_{trip}.par"
        tclk = read_params(par, ("tclk",), entries=("sample",))["tclk"]
        samples = parse_samples(read_par_lines(par))
        table = read_table(folder / f"resolve_{trip}.dat", ("time", "ck", "l1p", "l1m"))
        try:
            outcomes = judge(table, tclk, samples)
        except MeasurementError as error:
            raise MeasurementError(f"trip {trip}: {error}") from None
        figures += [("resolve_ns", 1e9 * outcome.resolve_s)
                    for outcome in outcomes if outcome.resolve_s is not None]
        wrong += sum(outcome.wrong for outcome in outcomes)
    figures.append(("wrong_decisions", wrong))
    return figures


if __name__ == "__main__":
    sys.exit(run_post(measure))
