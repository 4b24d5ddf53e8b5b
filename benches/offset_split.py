#!/usr/bin/env python3
# ==============================================================================
# offset_split.py    offset sigma with mismatch on one device group
# ==============================================================================

import argparse
import csv
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waktrim.split import GROUPS, REST, switch_off  # noqa: E402
from waktrim.tables import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("spice", "benches", "signoff", "waktrim", "pyproject.toml")


# ------------------------------------------------------------------------------
# Project copy with one group's mismatch
# ------------------------------------------------------------------------------

def make_copy(group, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name,
                            ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)

    kept = []
    for path in sorted(list((folder / "spice").glob("*.sp")) +
                       list((folder / "benches").glob("*.sp"))):
        text, kept_here = switch_off(path.read_text(), group)
        path.write_text(text)
        kept += kept_here
    if not kept:
        raise MeasurementError(f"group {group} holds no device")
    return kept


# ------------------------------------------------------------------------------
# Offset run and its figures
# ------------------------------------------------------------------------------

def run_offset(folder, corner, samples, jobs):
    out = Path("build/signoff/offset")
    command = ["signoff", "sim", "signoff/waktrim.toml", "offset", "--corner", corner,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    with open(folder / "split.log", "w") as log:
        finished = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    # signoff sim judges the offset row too, and refuses a sample set that is
    # all equal or far below the limit, which is what a small group gives.
    # Its exit status is therefore not used: every sample must have printed
    # its own offset instead.
    print(f"{folder.name}: signoff sim ended with {finished.returncode}", flush=True)
    return read_offsets(folder / out / "spec" / "offset", corner, samples)


def read_offsets(bench_folder, corner, samples):
    """offset_mv of every sample, from each run's post log."""
    values = []
    for sample in range(1, samples + 1):
        log = bench_folder / f"{corner}_sample_{sample}" / "post.log"
        try:
            lines = log.read_text().splitlines()
        except FileNotFoundError:
            raise MeasurementError(f"{log}: file not found") from None
        found = [line.split("=")[1] for line in lines if line.startswith("offset_mv =")]
        if len(found) != 1:
            raise MeasurementError(f"{log}: {len(found)} offset_mv lines")
        values.append(float(found[0]))
    return np.array(values)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("groups", nargs="*", default=[*GROUPS, REST])
    arguments = parser.parse_args()

    table = ROOT / "build" / "split" / f"split_{arguments.corner}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    failed = 0
    for group in arguments.groups:
        folder = ROOT / "build" / "split" / f"{group}_{arguments.corner}"
        try:
            kept = make_copy(group, folder)
            offsets = run_offset(folder, arguments.corner, arguments.samples, arguments.jobs)
        except MeasurementError as error:
            print(f"offset_split.py: error: {error}", file=sys.stderr, flush=True)
            failed += 1
            continue
        sigma = float(np.std(offsets, ddof=1))
        rows.append([group, len(kept), f"{sigma:.3f}", f"{np.mean(offsets):.3f}",
                     " ".join(f"{value:.4f}" for value in offsets)])
        print(f"{group:10s} devices {len(kept):3d}  sigma {sigma:6.3f} mV", flush=True)

    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "devices", "sigma_mv", "mean_mv", "offsets_mv"])
        writer.writerows(rows)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
