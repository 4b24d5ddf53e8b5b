#!/usr/bin/env python3
# ==============================================================================
# ramp_post.py    codes, transitions and power of the ramp bench
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.ramp import COLUMNS, measure_ramp, ramp_figures, write_codes  # noqa: E402
from waktrim.report import run_post  # noqa: E402
from waktrim.tables import read_params, read_table, run_folder  # noqa: E402


def measure():
    folder = run_folder()
    params = read_params(folder / "ramp.par", ("tclk", "settle"))
    table = read_table(folder / "ramp.dat", COLUMNS)
    result = measure_ramp(table, params["tclk"], params["settle"])
    write_codes(folder / "ramp_codes.csv", result)
    return ramp_figures(result)


if __name__ == "__main__":
    sys.exit(run_post(measure))
