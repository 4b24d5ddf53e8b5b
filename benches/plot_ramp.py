#!/usr/bin/env python3
# ==============================================================================
# plot_ramp.py    ramp code against differential input
# ==============================================================================

import argparse
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LSB_MV = 50.0
TRIPS = 15


def read_codes(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise SystemExit(f"plot_ramp.py: error: {path}: file not found") from None
    try:
        inputs = np.array([float(row["input_v"]) for row in rows])
        codes = np.array([int(row["code"]) for row in rows])
    except (KeyError, TypeError, ValueError):
        raise SystemExit(f"plot_ramp.py: error: {path}: needs columns input_v and code") from None
    if inputs.size == 0:
        raise SystemExit(f"plot_ramp.py: error: {path}: no samples")
    return inputs, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the ramp bench's codes.")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("output", type=Path, help="PNG file to write")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--title", help="whole title, in place of the default")
    args = parser.parse_args(argv)
    if not args.title and not args.corner:
        parser.error("give --corner (or set SIGNOFF_CORNER) or --title")

    inputs, codes = read_codes(args.run_folder / "ramp_codes.csv")
    order = np.argsort(inputs, kind="stable")
    inputs_mv, codes = 1e3 * inputs[order], codes[order]

    # Ideal staircase and measured codes
    figure, axes = plt.subplots(figsize=(8, 5))
    ideal_mv = (np.arange(1, TRIPS + 1) - 8) * LSB_MV
    for level in ideal_mv:
        axes.axvline(level, color="0.8", linestyle="--", linewidth=0.8)
    ideal_codes = np.searchsorted(ideal_mv, inputs_mv, side="right")
    axes.step(inputs_mv, ideal_codes, where="post", color="0.6", label="ideal")
    axes.step(inputs_mv, codes, where="post", color="tab:blue", label="simulated")
    axes.plot(inputs_mv, codes, ".", color="tab:blue", markersize=3)

    axes.set_xlabel("Differential input VINP - VINM (mV)")
    axes.set_ylabel("Output code")
    axes.set_yticks(range(0, TRIPS + 1))
    axes.grid(axis="y", color="0.9")
    axes.legend(loc="upper left")
    axes.set_title(args.title or f"waktrim ramp, corner {args.corner}, schematic simulation")
    figure.tight_layout()
    figure.savefig(args.output, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
