#!/usr/bin/env python3
# ==============================================================================
# trim.py    decided trim thresholds of every code, three trips
# ==============================================================================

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
from waktrim.tables import MeasurementError  # noqa: E402

HALVES = (range(0, 8), range(8, 16))
LEVEL = {1: -0.35, 8: 0.0, 15: 0.35}
REFERENCES = {1: "t1 t15", 8: "t8 t8", 15: "t15 t1"}
VCM = 0.70
STEP = 4.5e-3
SPAN = 30e-3
POINTS = 9
READ_PERIODS = 1.75


def code_pins(code):
    return " ".join("hi" if code >> bit & 1 else "0" for bit in range(4))


def deck_name(trip, codes):
    return f"trim_{trip}_{codes[0]}"


def trim_deck(trip, codes, header, netlist):
    """Slices of one trip, one a code, each with its own bisection.

    Each bracket is centred on the threshold that a 4.5 mV step from the
    middle code gives, and spans 0.6 to 8.4 mV steps.
    """
    level = LEVEL[trip]
    name = deck_name(trip, codes)
    count = len(codes)
    listed = " ".join(str(code) for code in codes)
    slices = [f"xs{trip}c{code}" for code in codes]
    lines = [f"waktrim trim, thresholds of codes {codes[0]} to {codes[-1]} at trip {trip} by the first decision"]
    lines += includes(header, netlist)
    lines += [".param tclk=2n",
              f".param vcm={VCM}",
              "",
              "* bisection inputs, one a slice"]
    lines += [f".param vd{trip}c{code}={level + (7.5 - code) * STEP:.6f}" for code in codes]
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
    for code in codes:
        label = f"{trip}c{code}"
        lines += [f"VI{label}P i{label}p 0 {{vcm+vd{label}/2}}",
                  f"VI{label}M i{label}m 0 {{vcm-vd{label}/2}}",
                  f"RI{label}P i{label}p v{label}p 50",
                  f"RI{label}M i{label}m v{label}m 50",
                  f"XS{label} v{label}p v{label}m {REFERENCES[trip]} ck {code_pins(code)} cal d{label}",
                  "+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture"]
    lines += ["",
              "* run constants for the control block",
              "VPT   ptclk 0 {tclk}",
              "RPT   ptclk 0 1meg",
              "",
              "* Direct Newton never converges on this operating point, so it goes",
              "* straight to gmin stepping (noopiter).",
              ".options method=gear reltol=1e-4 klu noopiter",
              ".save v(ptclk) v(dvdd_pin) v(t1) v(t15)"]
    lines += ["+ " + " ".join(f"v({unit}.xs.l1p) v({unit}.xs.l1m)" for unit in slices[row:row + 4])
              for row in range(0, count, 4)]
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
              f"* new plot. Slice k holds code {codes[0]} + k. Every point starts after a",
              "* reset, from a fresh operating point, so that no decision of an earlier",
              "* point is carried into its first decision.",
              "run",
              f"let t = {READ_PERIODS} * v(ptclk)[0]",
              "set tread = $&t",
              "let tclk = v(ptclk)[0]",
              "let dvdd = v(dvdd_pin)[0]",
              f"echo \"tclk $&tclk\" > {name}.par",
              f"echo \"dvdd $&dvdd\" >> {name}.par"]
    if trip == 8:
        lines.append(f"echo \"trip_v_8 0\" >> {name}.par")
    else:
        other = 16 - trip
        lines += [f"let taps = v(t{trip})[0] - v(t{other})[0]",
                  f"echo \"trip_v_{trip} $&taps\" >> {name}.par"]
    lines += [f"echo \"trip code vin l1\" > {name}.dat",
              "",
              "* brackets",
              f"let centre = {level} + (7.5 - {codes[0]} - vector({count})) * {STEP}",
              "set first = $curplot",
              "setplot const",
              "let mid = {$first}.centre",
              f"let low = mid - {SPAN}",
              f"let high = mid + {SPAN}",
              "setplot $first",
              "",
              f"* bisection, {POINTS} points, span / {2 ** (POINTS - 1)} final bracket",
              "set point = 0",
              f"repeat {POINTS}",
              "  if $point > 0",
              "    let k = 0",
              f"    foreach code {listed}",
              "      let value = mid[$&k]",
              f"      alterparam vd{trip}c{{$code}} = $&value",
              "      let k = k + 1",
              "    end",
              "    reset",
              "    run",
              "  end",
              "",
              "  * first latch of each slice",
              "  set now = $curplot",
              f"  let decided = vector({count}) * 0",
              "  let k = 0",
              f"  foreach code {listed}",
              f"    let l1 = v(xs{trip}c{{$code}}.xs.l1p) - v(xs{trip}c{{$code}}.xs.l1m)",
              "    let latch = 0",
              "    meas tran latch find l1 at=$tread",
              "    let value = const.mid[$&k]",
              f"    echo \"{trip} $code $&value $&latch\" >> {name}.dat",
              "    let decided[$&k] = latch gt 0",
              "    let k = k + 1",
              "  end",
              "",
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


def main(words):
    trips = chosen_trips(words)
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    spiceinit(folder)

    # Two decks a trip, eight codes each, run side by side. Each holds the
    # ladder and bias fixture, so a trip's references are loaded by eight
    # slices.
    parts = [(trip, codes) for trip in trips for codes in HALVES]
    names = [deck_name(*part) for part in parts]
    run_decks(folder, [(name, trim_deck(*part, header, netlist), [f"{name}.par", f"{name}.dat"])
                       for name, part in zip(names, parts)])
    merge(folder, names)
    figures = measure(words)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_min", (usage.ru_utime + usage.ru_stime) / 60.0))
    print("\n".join(format_figure(name, value) for name, value in figures))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
