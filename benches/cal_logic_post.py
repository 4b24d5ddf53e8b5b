#!/usr/bin/env python3
# ==============================================================================
# cal_logic_post.py    search result and trim register of the co-simulation
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.cal_logic import cal_logic_figures, read_ctrl_log, read_seeds  # noqa: E402
from waktrim.report import run_post  # noqa: E402
from waktrim.tables import run_folder  # noqa: E402

# two passes of the 135-bit register, as the host in tb/cal_cosim.sv shifts
SHIFTS = 270


def measure():
    folder = run_folder()
    edges = read_ctrl_log(folder / "cal_logic_ctrl.dat")
    seeds = read_seeds(folder / "cal_logic.par")
    return cal_logic_figures(edges, seeds, SHIFTS)


if __name__ == "__main__":
    sys.exit(run_post(measure))
