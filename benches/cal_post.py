#!/usr/bin/env python3
# ==============================================================================
# cal_post.py    codes found and threshold left after the CAL search
# ==============================================================================

import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.cal import (cal_figures, check_kept, read_kept, search_codes,  # noqa: E402
                         trimmed_thresholds)
from waktrim.report import run_post  # noqa: E402
from waktrim.tables import read_table, run_folder  # noqa: E402


def measure():
    folder = run_folder()
    found = search_codes(read_table(folder / "cal_search.dat",
                                    ("trip", "twin", "code", "decision")))
    check_kept(read_kept(folder / "cal.par"), found)
    trimmed = trimmed_thresholds(read_table(folder / "cal_bisect.dat",
                                            ("trip", "twin", "code", "x", "decision")), found)
    return cal_figures(found, trimmed)


if __name__ == "__main__":
    sys.exit(run_post(measure))
