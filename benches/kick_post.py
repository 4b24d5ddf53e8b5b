#!/usr/bin/env python3
# ==============================================================================
# kick_post.py    decision-dependent kick of the kick bench
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.kick import COLUMNS, kick_figures, measure_kick, read_schedule  # noqa: E402
from waktrim.report import run_post  # noqa: E402
from waktrim.tables import read_table, run_folder  # noqa: E402


def measure():
    folder = run_folder()
    tclk, first, levels = read_schedule(folder / "kick.par")
    table = read_table(folder / "kick.dat", COLUMNS)
    kicks, wrong = measure_kick(table, tclk, first, levels)
    return kick_figures(kicks, wrong)


if __name__ == "__main__":
    sys.exit(run_post(measure))
