#!/usr/bin/env python3
# ==============================================================================
# trim_post.py    trim step and range at trip points 1, 8, 15
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.report import run_post  # noqa: E402
from waktrim.tables import read_table, run_folder  # noqa: E402
from waktrim.threshold import probe_figures, trim_figures, trim_thresholds  # noqa: E402

TRIPS = (1, 8, 15)
LEVELS = {1: -0.35, 8: 0.0, 15: 0.35}


def measure():
    folder = run_folder()
    table = read_table(folder / "trim.dat", ("trip", "code", "vin", "vout"))
    thresholds = trim_thresholds(table, TRIPS)
    return trim_figures(thresholds) + probe_figures(thresholds, LEVELS)


if __name__ == "__main__":
    sys.exit(run_post(measure))
