#!/usr/bin/env python3
# ==============================================================================
# trim.py    decided trim thresholds of every code, three trips
# ==============================================================================

import os
import resource
import sys
from pathlib import Path

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim_post import chosen_trips, measure  # noqa: E402
from waktrim.decks import includes, run_decks, setting, spiceinit  # noqa: E402
from waktrim.report import format_figure  # noqa: E402
from waktrim.tables import MeasurementError, read_params, read_table  # noqa: E402
from waktrim.threshold import bisection_threshold, latch_decisions  # noqa: E402

HALVES = (range(0, 8), range(8, 16))
LEVEL = {1: -0.35, 8: 0.0, 15: 0.35}
REFERENCES = {1: "t1 t15", 8: "t8 t8", 15: "t15 t1"}
VCM = 0.70
READ_PERIODS = 1.75

# ------------------------------------------------------------------ search grid
# Every code is bisected on a grid of 30 mV / 256 laid from the threshold
# that a 4.5 mV step from the middle code gives, so a final bracket is the
# one that nine points over +-30 mV about that threshold give.
STEP = 4.5e-3
CELL = 30e-3 / 256

# window half-width and points of each search
ENDS = (0, 15)
END_SPAN, END_POINTS = 64e-3, 7
FINE_SPAN, FINE_POINTS = 16 * CELL, 5
WIDE_SPAN, WIDE_POINTS = 256 * CELL, 9


def code_pins(code):
    return " ".join("hi" if code >> bit & 1 else "0" for bit in range(4))


def grid_origin(trip, code):
    return LEVEL[trip] + (7.5 - code) * STEP


def on_grid(trip, code, value):
    origin = grid_origin(trip, code)
    return origin + round((value - origin) / CELL) * CELL


def label(trip, code):
    return f"{trip}c{code}"


def half_name(trip, codes):
    return f"trim_{trip}_{codes[0]}"


# ------------------------------------------------------------------ decks
def bisection_deck(name, units, span, points, header, netlist):
    """Slices that each bisect their own input over centre +- span.

    units holds (trip, code, centre), one slice each. Every point starts
    after a reset, from a fresh operating point, so that no decision of an
    earlier point is carried into its first decision.
    """
    count = len(units)
    trips = sorted({trip for trip, _, _ in units})
    lines = [f"waktrim trim, {count} thresholds by the first decision, "
             f"{points} points over +-{1e3 * span:.3f} mV"]
    lines += includes(header, netlist)
    lines += [".param tclk=2n",
              f".param vcm={VCM}",
              "",
              "* bisection inputs, one a slice"]
    lines += [f".param vd{label(trip, code)}={centre:.10g}" for trip, code, centre in units]
    lines += ["",
              f".include {ROOT}/spice/comparator.sp",
              f".include {ROOT}/benches/slice_fixture.sp",
              f".include {ROOT}/benches/bias_fixture.sp",
              "",
              "* supplies",
              "VAVDD avdd 0 {vdd}",
              "VDVDD dvdd_pin 0 {dvdd}",
              "",
              "* references and bias",
              "XREF  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15",
              "+     vbn vbc vbd vbdc avdd 0 bias_fixture",
              "",
              "* code levels and clock",
              "VHI   hi 0 {dvdd}",
              "VCAL  cal 0 0",
              "VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})",
              "RCLK  clks ck 50",
              "",
              "* inputs through 50 ohm per side, one slice a code"]
    for trip, code, _ in units:
        unit = label(trip, code)
        lines += [f"VI{unit}P i{unit}p 0 {{vcm+vd{unit}/2}}",
                  f"VI{unit}M i{unit}m 0 {{vcm-vd{unit}/2}}",
                  f"RI{unit}P i{unit}p v{unit}p 50",
                  f"RI{unit}M i{unit}m v{unit}m 50",
                  f"XS{unit} v{unit}p v{unit}m {REFERENCES[trip]} ck {code_pins(code)} cal d{unit}",
                  "+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture"]
    probes = [f"v(xs{label(trip, code)}.xs.l1p) v(xs{label(trip, code)}.xs.l1m)"
              for trip, code, _ in units]
    lines += ["",
              "* run constants for the control block",
              "VPT   ptclk 0 {tclk}",
              "RPT   ptclk 0 1meg",
              "",
              "* Direct Newton never converges on this operating point, so it goes",
              "* straight to gmin stepping (noopiter).",
              ".options method=gear reltol=1e-4 klu noopiter",
              ".save v(ptclk) v(dvdd_pin) v(t1) v(t15)"]
    lines += ["+ " + " ".join(probes[row:row + 4]) for row in range(0, count, 4)]
    lines += ["",
              "* The first decision is read at 1.75 periods, while the first latch's output",
              "* stage holds it through the second sampling edge. With the extracted front",
              "* end a slice at ss_cold within 0.1 mV of its threshold had not decided by",
              "* 1.45 periods.",
              ".tran 20p {1.78*tclk} 0 100p",
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=10",
              "",
              "* Bisection state lives in the constants plot, because every run opens a",
              "* new plot. Slice k is the k-th of the inputs above.",
              "run",
              f"let t = {READ_PERIODS} * v(ptclk)[0]",
              "set tread = $&t",
              "let tclk = v(ptclk)[0]",
              "let dvdd = v(dvdd_pin)[0]",
              f"echo \"tclk $&tclk\" > {name}.par",
              f"echo \"dvdd $&dvdd\" >> {name}.par"]
    for trip in trips:
        if trip == 8:
            lines.append(f"echo \"trip_v_8 0\" >> {name}.par")
        else:
            lines += [f"let taps = v(t{trip})[0] - v(t{16 - trip})[0]",
                      f"echo \"trip_v_{trip} $&taps\" >> {name}.par"]
    lines += [f"echo \"trip code vin l1\" > {name}.dat",
              "",
              "* brackets",
              "set first = $curplot",
              "setplot const",
              f"let mid = vector({count}) * 0"]
    lines += [f"let mid[{index}] = {centre:.10g}" for index, (_, _, centre) in enumerate(units)]
    lines += [f"let low = mid - {span:.10g}",
              f"let high = mid + {span:.10g}",
              "setplot $first",
              "",
              f"* bisection, {points} points, a final bracket of span / {2 ** (points - 1)}",
              "set point = 0",
              f"repeat {points}",
              "  if $point > 0"]
    for index, (trip, code, _) in enumerate(units):
        lines += [f"    let value = mid[{index}]",
                  f"    alterparam vd{label(trip, code)} = $&value"]
    lines += ["    reset",
              "    run",
              "  end",
              "",
              "  * first latch of each slice",
              "  set now = $curplot",
              f"  let decided = vector({count}) * 0"]
    for index, (trip, code, _) in enumerate(units):
        unit = label(trip, code)
        lines += [f"  let l1 = v(xs{unit}.xs.l1p) - v(xs{unit}.xs.l1m)",
                  "  let latch = 0",
                  "  meas tran latch find l1 at=$tread",
                  f"  let value = const.mid[{index}]",
                  f"  echo \"{trip} {code} $&value $&latch\" >> {name}.dat",
                  f"  let decided[{index}] = latch gt 0"]
    lines += ["",
              "  * next inputs",
              "  setplot const",
              "  let up = {$now}.decided",
              "  let high = up * mid + (1 - up) * high",
              "  let low = up * low + (1 - up) * mid",
              "  let mid = (low + high) / 2",
              "  setplot $now",
              "  let next = $point + 1",
              "  set point = $&next",
              "end",
              "rusage totalcputime",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def end_deck(trips, header, netlist):
    """Codes 0 and 15 of every trip, for the line that places the fine windows.

    The window holds steps of about -3.5 to 12.5 mV with the slice's own
    offset, so a DAC with twice its unit is still bracketed.
    """
    units = [(trip, code, grid_origin(trip, code)) for trip in trips for code in ENDS]
    return bisection_deck("trim_ends", units, END_SPAN, END_POINTS, header, netlist)


def half_deck(trip, codes, predicted, span, points, header, netlist):
    """Eight codes of one trip, each window centred on the grid next to its
    predicted threshold. Each deck holds the ladder and bias fixture, so a
    trip's references are loaded by eight slices."""
    units = [(trip, code, on_grid(trip, code, predicted[code])) for code in codes]
    return bisection_deck(half_name(trip, codes), units, span, points, header, netlist)


# ------------------------------------------------------------------ records
def deck_thresholds(folder, name):
    """Return {(trip, code): threshold in V, or None where nothing bracketed}."""
    for path in (f"{name}.par", f"{name}.dat"):
        if not (folder / path).is_file():
            raise MeasurementError(f"{path} is missing")
    dvdd = read_params(folder / f"{name}.par", ["dvdd"])["dvdd"]
    table = read_table(folder / f"{name}.dat", ("trip", "code", "vin", "l1"))
    found = {}
    for trip, code in sorted({(int(trip), int(code))
                              for trip, code in zip(table["trip"], table["code"])}):
        rows = (table["trip"] == trip) & (table["code"] == code)
        try:
            decisions = latch_decisions(table["l1"][rows], dvdd)
            found[trip, code] = bisection_threshold(table["vin"][rows], decisions)[0]
        except MeasurementError as error:
            if not str(error).startswith("no bracket"):
                raise MeasurementError(f"{name}: trip {trip} code {code}: {error}") from None
            found[trip, code] = None
    return found


def predicted_levels(ends, trips):
    """Thresholds of every code on the line through codes 0 and 15."""
    lines = {}
    for trip in trips:
        first, last = ends.get((trip, ENDS[0])), ends.get((trip, ENDS[1]))
        for code, level in ((ENDS[0], first), (ENDS[1], last)):
            if level is None:
                raise MeasurementError(f"trip {trip} code {code}: no bracket within "
                                       f"+-{1e3 * END_SPAN:.0f} mV of "
                                       f"{1e3 * (grid_origin(trip, code) - LEVEL[trip]):+.2f} mV")
        lines[trip] = [first + (last - first) * code / 15 for code in range(16)]
    return lines


def merge(folder, names):
    """Join the decks' records into the trim.par and trim.dat of the post script."""
    params, rows = {}, ["trip code vin l1"]
    for name in names:
        for path in (f"{name}.par", f"{name}.dat"):
            if not (folder / path).is_file():
                raise MeasurementError(f"{path} is missing")
        for line in (folder / f"{name}.par").read_text().splitlines():
            key, _, value = line.partition(" ")
            if params.setdefault(key, value) != value:
                raise MeasurementError(f"{name}.par: {key} {value} against {params[key]}")
        records = (folder / f"{name}.dat").read_text().splitlines()
        if not records or records[0].split() != rows[0].split():
            raise MeasurementError(f"{name}.dat: no header")
        rows += records[1:]
    (folder / "trim.par").write_text("".join(f"{key} {value}\n" for key, value in params.items()))
    (folder / "trim.dat").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------ runs
def decks_at_once(count, environ=os.environ):
    """Decks run side by side: all of them, or TRIM_DECKS where it is set."""
    text = environ.get("TRIM_DECKS", "")
    if not text:
        return count
    try:
        limit = int(text)
    except ValueError:
        raise MeasurementError(f"TRIM_DECKS must be a whole number, not {text}") from None
    if limit < 1:
        raise MeasurementError(f"TRIM_DECKS must be 1 or more, not {limit}")
    return min(limit, count)


def run_side_by_side(folder, decks):
    """Run (name, text) decks, TRIM_DECKS or all of them at once."""
    run_decks(folder, [(name, text, [f"{name}.par", f"{name}.dat"]) for name, text in decks],
              at_once=decks_at_once(len(decks)))


def main(words):
    trips = chosen_trips(words)
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    spiceinit(folder)

    # ends of every trip
    run_side_by_side(folder, [("trim_ends", end_deck(trips, header, netlist))])
    predicted = predicted_levels(deck_thresholds(folder, "trim_ends"), trips)

    # fine windows on the line
    halves = [(trip, codes) for trip in trips for codes in HALVES]
    names = [half_name(*half) for half in halves]
    run_side_by_side(folder, [(half_name(trip, codes),
                               half_deck(trip, codes, predicted[trip], FINE_SPAN, FINE_POINTS,
                                         header, netlist))
                              for trip, codes in halves])

    # A code off the line by more than the fine window is bisected again
    # with its half over +-30 mV. Its earlier record is kept beside it.
    missed = []
    for trip, codes in halves:
        found = deck_thresholds(folder, half_name(trip, codes))
        if any(found[trip, code] is None for code in codes):
            missed.append((trip, codes))
    for trip, codes in missed:
        name = half_name(trip, codes)
        for suffix in (".sp", ".log", ".par", ".dat"):
            if (folder / f"{name}{suffix}").exists():
                (folder / f"{name}{suffix}").rename(folder / f"{name}_fine{suffix}")
    run_side_by_side(folder, [(half_name(trip, codes),
                               half_deck(trip, codes, predicted[trip], WIDE_SPAN, WIDE_POINTS,
                                         header, netlist))
                              for trip, codes in missed])

    merge(folder, names)
    figures = measure(words)
    figures.append(("wide_halves", len(missed)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_min", (usage.ru_utime + usage.ru_stime) / 60.0))
    print("\n".join(format_figure(name, value) for name, value in figures))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
