#!/usr/bin/env python3
# ==============================================================================
# core_resolve_post.py    front end resolve time and threshold
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.resolve import check_small_levels, judge, parse_samples, worst_small  # noqa: E402
from waktrim.tables import read_par_lines, read_params, read_table, run_folder  # noqa: E402
from waktrim.threshold import decided_threshold  # noqa: E402


def measure():
    folder = run_folder()
    params = read_params(folder / "core_resolve.par", ("tclk", "dvdd", "small", "up", "down"))

    record = read_table(folder / "bisect.dat", ("vin", "l1"))
    threshold, bracket = decided_threshold(record, params["dvdd"])
    check_small_levels(record, params["dvdd"], params["up"], params["down"], params["small"])

    par = folder / "samples.par"
    tclk = read_params(par, ("tclk",), entries=("sample",))["tclk"]
    samples = parse_samples(read_par_lines(par))
    table = read_table(folder / "core_resolve.dat",
                       ("time", "ck", "l1p", "l1m", "outp", "outm"))
    outcomes = judge(table, tclk, samples)
    resolve, swing = worst_small(outcomes)

    # Trip 8 takes both references from one tap, so the threshold is the
    # input offset itself.
    return [("resolve_ns", 1e9 * resolve),
            ("core_swing_mv", 1e3 * swing),
            ("threshold_mv", 1e3 * threshold),
            ("bracket_mv", 1e3 * bracket),
            ("wrong_decisions", sum(outcome.wrong for outcome in outcomes))]


if __name__ == "__main__":
    sys.exit(run_post(measure))
