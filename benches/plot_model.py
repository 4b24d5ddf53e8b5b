#!/usr/bin/env python3
# ==============================================================================
# plot_model.py    datasheet curves from a model bench run
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waktrim.linearity import dnl, enob, sine_transitions  # noqa: E402
from waktrim.model import LSB, ladder_trips, read_records, read_segments  # noqa: E402
from waktrim.tables import MeasurementError  # noqa: E402

AMPLITUDE = 0.4
RATE = 500e6
SAMPLES = 4096
SIMULATOR = ROOT / "build" / "model" / "Vmodel_tb"

# Odd cycle counts are coherent with 4096 samples; 821 is the 100.2 MHz tone.
SWEEP = (13, 83, 211, 421, 621, 821, 1231, 1641, 2047)


def unit_files(folder):
    lines = (folder / "units.txt").read_text().split("\n")
    return [line.split() for line in lines if line.strip()]


def trips_of(folder):
    first = unit_files(folder)[0][0]
    return ladder_trips(read_segments(first))


# ------------------------------------------------------------------ DNL and offsets
def linearity_figures(folder, out, label):
    units = read_records(folder / "records.txt")
    trips = trips_of(folder)
    codes = np.arange(1, 15)
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 2.8), sharey=True)
    for axis, state in zip(axes, ("before", "after")):
        values = np.array([dnl(unit[(state, 83)], AMPLITUDE) for unit in units])
        axis.boxplot(values, positions=codes, widths=0.6, whis=(0, 100),
                     medianprops={"color": "black"}, flierprops={"markersize": 2})
        for limit in (-0.25, 0.25):
            axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_title(f"{state} trim, {len(units)} instances", fontsize=9)
        axis.set_xlabel("code")
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("DNL (LSB)")
    figure.suptitle(f"DNL at 10.1 MHz, model, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_dnl.png", dpi=110)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(4.6, 2.8))
    for state, color in (("before", "tab:gray"), ("after", "tab:blue")):
        offsets = np.concatenate([sine_transitions(unit[(state, 83)], AMPLITUDE) - trips
                                  for unit in units])
        axis.hist(1e3 * offsets, bins=60, range=(-12, 12), color=color, alpha=0.7,
                  label=f"{state} trim, sigma {1e3 * np.std(offsets):.2f} mV")
    axis.set_xlabel("transition less its tap level (mV)")
    axis.set_ylabel("transitions")
    axis.legend(fontsize=7)
    axis.set_title(f"Offsets, model, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_offset.png", dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------ ENOB against frequency
def sweep_figure(folder, out, label, count):
    work = ROOT / "build" / "model" / "sweep"
    work.mkdir(parents=True, exist_ok=True)
    units = unit_files(folder)[:count]
    (work / "units.txt").write_text("\n".join(" ".join(unit) for unit in units) + "\n")
    (work / "tones.txt").write_text("\n".join(str(cycles) for cycles in SWEEP) + "\n")
    records = work / "records.txt"
    subprocess.run([str(SIMULATOR), f"+list={work / 'units.txt'}", f"+out={records}",
                    f"+sweep={work / 'tones.txt'}"], check=True, stdout=subprocess.DEVNULL)
    results = read_records(records, required=[("sweep", cycles) for cycles in SWEEP])
    bits = np.array([[enob(unit[("sweep", cycles)], cycles, LSB) for cycles in SWEEP]
                     for unit in results])
    frequency = np.array(SWEEP) * RATE / SAMPLES / 1e6

    figure, axis = plt.subplots(figsize=(4.6, 2.8))
    axis.plot(frequency, np.median(bits, axis=0), "o-", label="median")
    axis.plot(frequency, np.percentile(bits, 5, axis=0), "s--", label="5th percentile")
    axis.axhline(3.7, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("ENOB (bits)")
    axis.set_ylim(3.4, 4.1)
    axis.legend(fontsize=7)
    axis.set_title(f"ENOB after trim, model, {len(results)} instances, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_enob_frequency.png", dpi=110)
    plt.close(figure)
    for f, median, low in zip(frequency, np.median(bits, axis=0), np.percentile(bits, 5, axis=0)):
        print(f"{f:8.2f} MHz  median {median:.3f}  5th percentile {low:.3f} bits")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of a model bench sample")
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", default="tt")
    parser.add_argument("--sweep", type=int, default=0, help="instances for ENOB against frequency")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    linearity_figures(args.folder, args.out, args.label)
    if args.sweep:
        sweep_figure(args.folder, args.out, args.label, args.sweep)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        sys.exit(1)
