#!/usr/bin/env python3
# ==============================================================================
# model.py    block runs, model instances and their linearity
# ==============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

# Scripts are started from the project root as benches/NAME.py, which puts
# benches/ rather than the root on the import path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from waktrim.decks import from_deck, includes, run_decks, setting, spiceinit  # noqa: E402
from waktrim.linearity import dnl, enob, sine_transitions  # noqa: E402
from waktrim.model import (LSB, SLICES, TRIPS, balance_levels, dac_parameters,  # noqa: E402
                           instance_parameters, quadratic_root, read_records,
                           regeneration, trip_of, write_parameters)
from waktrim.report import format_figure  # noqa: E402
from waktrim.tables import MeasurementError, read_params, read_table  # noqa: E402
from waktrim.threshold import decided_threshold, memory_thresholds  # noqa: E402
from waktrim.transitions import zero_crossing_level  # noqa: E402

INSTANCES = 500
AMPLITUDE = 0.4
DNL_LIMIT = 0.25
ENOB_LIMIT = 3.7
ENOB10_LIMIT = 3.85
RAMP_CYCLES = 32
LATENCY_PERIODS = 1.75
PERIOD_NS = 2.0
SIMULATOR = ROOT / "build" / "model" / "Vmodel_tb"

# Balance sweeps: code 0 and each bit alone, around the nominal threshold
# shift of a 4.17 mV step, wide enough for 4 sigma of offset and the corners.
CONFIGS = (0, 1, 2, 4, 8)
STEP_GUESS = 4.17e-3
WINDOW = 0.025
POINT = 2.5e-3
STATIC_POINTS = (-8e-3, 0.0, 8e-3)
TIMING_OVERDRIVES = (0.02, 0.06)
CODE0_POINTS = (0.020, 0.028, 0.036)
CODE0_SCALE = 1.18
CODE0_WINDOW = 0.008
CODE0_STEPS = 7
SOURCE_OHM = 50.0
LINE_F = 6e-15


# ------------------------------------------------------------------ DC balance of 30 slices
def balance_deck(header, netlist, dvdd):
    lines = ["waktrim model, DC balance of 30 front ends"] + includes(header, netlist)
    lines += [f".include {ROOT}/benches/bias_fixture.sp",
              "VAVDD avdd 0 {vdd}",
              "VDVDD dvdd 0 {dvdd}",
              "XREF  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15",
              "+     vbn vbc vbd vbdc avdd 0 bias_fixture",
              "VDELTA delta 0 0",
              "VMODE  mode 0 0",
              "VCAL   cal 0 0",
              "VC0    c0 0 0", "VC1    c1 0 0", "VC2    c2 0 0", "VC3    c3 0 0",
              "VCK    ck 0 0",
              "VEN    en 0 {dvdd}"]
    for j in range(SLICES):
        k = trip_of(j)
        level = (k - 8) * LSB
        lines += [f"BP{j} sp{j} 0 V = 0.7 + 0.5*(1-V(mode))*({level} + V(delta))",
                  f"BM{j} sm{j} 0 V = 0.7 - 0.5*(1-V(mode))*({level} + V(delta))",
                  f"RP{j} sp{j} vip{j} 50",
                  f"RM{j} sm{j} vim{j} 50",
                  f"XFE{j} vip{j} vim{j} t{k} t{16 - k} ck ck c0 c1 c2 c3 cal en out{j}p out{j}m",
                  "+ vbn vbc vbd vbdc avdd 0 front_end"]
    core = " ".join(f"d{j}" for j in range(SLICES))
    define = [f"let d{j} = v(out{j}p) - v(out{j}m)" for j in range(SLICES)]
    lines += [".options method=gear reltol=1e-4", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "op",
              "let segment_current = i(v.xref.vrefp)",
              "wrdata taps.dat " + " ".join(f"v(t{k})" for k in range(1, 16))
              + " v(xref.vrefp) v(xref.vrefn) segment_current"]
    for code in CONFIGS:
        for bit in range(4):
            lines.append(f"alter vc{bit} = {dvdd if code >> bit & 1 else 0}")
        centre = 8 * STEP_GUESS - code * STEP_GUESS
        lines += [f"dc vdelta {centre - WINDOW:.4f} {centre + WINDOW:.4f} {POINT}"] + define
        lines.append(f"wrdata balance_{code}.dat {core}")
    lines += ["alter vmode = 1", f"alter vcal = {dvdd}"]
    for code in CONFIGS:
        for bit in range(4):
            lines.append(f"alter vc{bit} = {dvdd if code >> bit & 1 else 0}")
        lines += ["op"] + define + [f"wrdata cal_{code}.dat {core}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


BALANCE_OUTPUTS = (["taps.dat"] + [f"balance_{c}.dat" for c in CONFIGS]
                   + [f"cal_{c}.dat" for c in CONFIGS])


def balance(folder):
    names = [f"v(t{k})" for k in range(1, 16)] + ["v(xref.vrefp)", "v(xref.vrefn)", "segment_current"]
    taps = read_table(folder / "taps.dat", names)
    tap = np.array([taps[f"v(t{k})"][0] for k in range(1, 16)])
    ends = np.concatenate([[taps["v(xref.vrefn)"][0]], tap, [taps["v(xref.vrefp)"][0]]])
    current = abs(taps["segment_current"][0])
    if not current > 0:
        raise MeasurementError("no ladder current")
    segments = np.diff(ends) / current
    levels = np.array([tap[trip_of(j) - 1] - tap[15 - trip_of(j)] for j in range(SLICES)])
    ideal = np.array([(trip_of(j) - 8) * LSB for j in range(SLICES)])

    cores = [f"d{j}" for j in range(SLICES)]
    found = {}
    for code in CONFIGS:
        table = read_table(folder / f"balance_{code}.dat", ["v-sweep"] + cores)
        outputs = np.column_stack([table[name] for name in cores])
        found[code] = ideal + balance_levels(table["v-sweep"], outputs) - levels
    cal = np.column_stack([np.array([read_table(folder / f"cal_{code}.dat", cores)[name][0]
                                     for name in cores]) for code in CONFIGS])
    offset, weights, cal_error = dac_parameters(
        found[0], np.column_stack([found[c] for c in CONFIGS[1:]]), cal)
    return {"segments": segments, "offset": offset, "weights": weights,
            "cal_error": cal_error, "levels": levels}


# ------------------------------------------------------------------ three clocked slices
def slices_deck(header, netlist):
    """The memory deck's circuit with static balance, noise, timing and code-0
    runs in place of its own control block."""
    lines = from_deck(ROOT / "benches" / "memory.sp", header, netlist)
    levels = {1: -0.35, 8: 0.0, 15: 0.35}
    prologue = ["set wr_singlescale", "set wr_vecnames"]

    # static balance, cores tracking at the operating point
    for index, step in enumerate(STATIC_POINTS):
        prologue += [f"alterparam pre{k} = {level + step:.4f}" for k, level in levels.items()]
        prologue += ["reset", "op"]
        prologue += [f"let core{k} = v(xs{k}.xs.outp) - v(xs{k}.xs.outm)" for k in levels]
        prologue.append(f"wrdata static_{index}.dat core1 core8 core15 v(t1) v(t15)")

    # noise at trip 8, an estimate: the core tracking at its balance
    # The deck's .save list holds no noise vectors, so every vector is saved
    # from here on.
    prologue += ["alterparam pre8 = 0", "reset", "alter @vin8p[acmag] = 1", "save all",
                 "noise v(xs8.xs.outp, xs8.xs.outm) vin8p dec 10 1k 100g",
                 "echo \"onoise_total $&onoise_total\" > noise.par"]

    # input capacitance of one slice and the core's delay while it tracks,
    # from the input current and the core output at 100 MHz
    prologue += ["ac lin 1 100meg 100meg",
                 "let input_c = abs(imag(i(vin8p))) / (2 * pi * 100e6)",
                 "let core_ac = v(xs8.xs.outp) - v(xs8.xs.outm)",
                 "let core_lag = -cph(core_ac) / (2 * pi * 100e6)",
                 "echo \"input_c $&input_c\" >> noise.par",
                 "echo \"core_lag $&core_lag\" >> noise.par"]

    # regeneration at trip 8 from two overdrives
    for overdrive in TIMING_OVERDRIVES:
        name = f"{round(1e3 * overdrive)}"
        prologue += [f"alterparam pre8 = {overdrive}", "reset", "tran 20p 2.6n",
                     "let core = v(xs8.xs.outp) - v(xs8.xs.outm)",
                     "let clock = v(ck)", "let core_clock = v(xs8.xs.ck)",
                     f"wrdata timing_{name}.dat clock core_clock core"]

    # clocked threshold at code 0, first decision, by bisection: with the one
    # at code 8 it gives the DAC's effect on a decision against its static one.
    # A reset restores the code source, so code 0 is set again after each.
    for index, step in enumerate(CODE0_POINTS):
        prologue += [f"alterparam pre{k} = {level + step:.4f}" for k, level in levels.items()]
        prologue += ["reset", "alter vc3 = 0", "op"]
        prologue += [f"let core{k} = v(xs{k}.xs.outp) - v(xs{k}.xs.outm)" for k in levels]
        prologue += [f"set y{index}_{k} = $&core{k}" for k in levels]
        prologue.append(f"wrdata code0_{index}.dat core1 core8 core15")
    low, high = CODE0_POINTS[0], CODE0_POINTS[-1]
    for k, level in levels.items():
        prologue += [f"let root = {level + low} - ($y0_{k}) * {high - low} / (($y2_{k}) - ($y0_{k}))",
                     f"let centre = {level} + {CODE0_SCALE} * (root - {level})",
                     f"let edge = centre - {CODE0_WINDOW}", f"set low{k} = $&edge",
                     f"let edge = centre + {CODE0_WINDOW}", f"set high{k} = $&edge",
                     f"set mid{k} = $&centre", f"echo \"vin l1\" > code0_bisect_{k}.dat"]
    prologue += [f"repeat {CODE0_STEPS}"]
    prologue += [f"  alterparam pre{k} = $mid{k}" for k in levels]
    prologue += ["  reset", "  alter vc3 = 0", f"  tran 20p {1.8 * PERIOD_NS:.2f}n"]
    for k in levels:
        prologue += [f"  let l1 = v(xs{k}.xs.l1p) - v(xs{k}.xs.l1m)",
                     f"  meas tran decision{k} find l1 at={1.75 * PERIOD_NS:.2f}n",
                     f"  echo \"$mid{k} $&decision{k}\" >> code0_bisect_{k}.dat",
                     f"  if decision{k} > 0", f"    set high{k} = $mid{k}", "  else",
                     f"    set low{k} = $mid{k}", "  end",
                     f"  let mid = ($low{k} + $high{k}) / 2", f"  set mid{k} = $&mid"]
    prologue += ["end"]

    at = lines.index("set num_threads=1") + 1
    lines[at:lines.index(".endc")] = prologue
    return "\n".join(lines) + "\n"


def memory_deck(header, netlist):
    return "\n".join(from_deck(ROOT / "benches" / "memory.sp", header, netlist)) + "\n"


SLICES_OUTPUTS = ([f"static_{i}.dat" for i in range(3)] + ["noise.par"]
                  + [f"timing_{round(1e3 * o)}.dat" for o in TIMING_OVERDRIVES]
                  + [f"code0_{i}.dat" for i in range(3)]
                  + [f"code0_bisect_{k}.dat" for k in (1, 8, 15)])
MEMORY_OUTPUTS = ["memory.par"] + [f"memory_{k}.dat" for k in (1, 8, 15)]


def slices(folder, dvdd):
    tables = [read_table(folder / f"static_{i}.dat", ["core1", "core8", "core15", "v(t1)", "v(t15)"])
              for i in range(3)]
    tap_level = {1: tables[0]["v(t1)"][0] - tables[0]["v(t15)"][0], 8: 0.0,
                 15: tables[0]["v(t15)"][0] - tables[0]["v(t1)"][0]}
    ideal = {1: -0.35, 8: 0.0, 15: 0.35}
    static, gain = {}, {}
    for k in (1, 8, 15):
        points = [ideal[k] + step for step in STATIC_POINTS]
        values = [table[f"core{k}"][0] for table in tables]
        static[k] = quadratic_root(points, values) - tap_level[k]
        gain[k] = (values[2] - values[0]) / (points[2] - points[0])

    params = read_params(folder / "memory.par", ["tclk", "dvdd", "trip_v_1", "trip_v_8", "trip_v_15"])
    columns = ("vpos", "lpos", "vneg", "lneg", "lfirst", "lsecond")
    clocked, memory = {}, []
    for k in (1, 8, 15):
        positive, negative, _ = memory_thresholds(read_table(folder / f"memory_{k}.dat", columns),
                                                  params["dvdd"])
        level = params[f"trip_v_{k}"]
        clocked[k] = 0.5 * (positive + negative) - level
        memory.append(positive - negative)

    # DAC effect on the clocked decision against the static balance
    code0 = [read_table(folder / f"code0_{i}.dat", ["core1", "core8", "core15"]) for i in range(3)]
    scale = []
    for k in (1, 8, 15):
        points = [ideal[k] + step for step in CODE0_POINTS]
        static0 = quadratic_root(points, [table[f"core{k}"][0] for table in code0]) - tap_level[k]
        table = read_table(folder / f"code0_bisect_{k}.dat", ["vin", "l1"])
        clocked0 = decided_threshold(table, dvdd)[0] - tap_level[k]
        scale.append((clocked0 - clocked[k]) / (static0 - static[k]))

    noise_par = read_params(folder / "noise.par", ["onoise_total", "input_c", "core_lag"])
    noise = noise_par["onoise_total"] / abs(gain[8])

    # Each input pin drives 30 slices and its line (6 fF a trip pitch)
    # through the 50 ohm source, and the core answers one tracking delay
    # later. A decision acts on the input that much before its clock edge.
    line_tau = SOURCE_OHM * (SLICES * noise_par["input_c"] + TRIPS * LINE_F)
    if not 0 < noise_par["core_lag"] < 2e-9:
        raise MeasurementError(f"core delay {1e9 * noise_par['core_lag']:.3f} ns is not credible")
    input_tau = line_tau + noise_par["core_lag"]

    runs = []
    for overdrive in TIMING_OVERDRIVES:
        table = read_table(folder / f"timing_{round(1e3 * overdrive)}.dat",
                           ["time", "clock", "core_clock", "core"])
        runs.append((overdrive - static[8], table))
    timing = regeneration(runs, dvdd)

    trips = np.array([1, 8, 15])
    return {"dynamic_trips": trips,
            "dynamic": np.array([clocked[k] - static[k] for k in trips]),
            "static3": np.array([static[k] for k in trips]),
            "clocked3": np.array([clocked[k] for k in trips]),
            "memory": float(np.mean(memory)), "noise": float(noise),
            "gain8": float(gain[8]), "kappa": float(np.mean(scale)),
            "kappa3": np.array(scale), "input_tau": 1e9 * input_tau,
            "input_c": noise_par["input_c"], "core_lag": noise_par["core_lag"], **timing}


# ------------------------------------------------------------------ short whole-ADC ramp
def ramp_deck(header, netlist):
    lines = from_deck(ROOT / "benches" / "ramp.sp", header, netlist,
                      replace={".param ncycles=": f".param ncycles={RAMP_CYCLES}"}, stop=".save")
    nodes = ["v(vinp)", "v(vinm)"]
    for k in range(1, 16):
        nodes += [f"v(xadc.xtp{k}.xa.ck)", f"v(xadc.xtp{k}.xa.outp)", f"v(xadc.xtp{k}.xa.outm)"]
    lines.append(".save " + " ".join(nodes))
    lines += [".control", "set num_threads=1", "run", "let vin = v(vinp) - v(vinm)"]
    for k in range(1, 16):
        lines += [f"let ck{k} = v(xadc.xtp{k}.xa.ck)",
                  f"let core{k} = v(xadc.xtp{k}.xa.outp) - v(xadc.xtp{k}.xa.outm)"]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata model_ramp.dat vin " + " ".join(f"ck{k} core{k}" for k in range(1, 16)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_transitions(folder, dvdd, lag):
    """Transitions of the 15 running cores, from each core's output just
    before its clock rises, interpolated to zero against the input at the
    macro's pins `lag` seconds earlier, to which the tracking core answers."""
    names = ["time", "vin"] + [f"ck{k}" for k in range(1, 16)] + [f"core{k}" for k in range(1, 16)]
    table = read_table(folder / "model_ramp.dat", names)
    time = table["time"]
    levels = []
    for k in range(1, 16):
        clock = table[f"ck{k}"] > dvdd / 2
        edges = np.flatnonzero(~clock[:-1] & clock[1:])
        if edges.size < RAMP_CYCLES:
            raise MeasurementError(f"trip {k}: {edges.size} core clock edges in the ramp")
        before = time[edges] - 10e-12
        inputs = np.interp(before - lag, time, table["vin"])
        outputs = np.interp(before, time, table[f"core{k}"])
        try:
            levels.append(zero_crossing_level(inputs, outputs, rising=True))
        except MeasurementError as error:
            raise MeasurementError(f"trip {k}: {error}") from None
    return np.array(levels)


# ------------------------------------------------------------------ model instances
def run_model(folder, measured, sets):
    if not SIMULATOR.exists():
        raise MeasurementError(f"{SIMULATOR}: missing (make model)")
    (folder / "units").mkdir(exist_ok=True)
    lines = []
    for index, instance in enumerate(sets):
        path = folder / "units" / f"{index:03d}.txt"
        write_parameters(path, measured, instance)
        lines.append(f"{path} {instance['phase']:.9f}")
    (folder / "units.txt").write_text("\n".join(lines) + "\n")
    records = folder / "records.txt"
    log = folder / "model_tb.log"
    result = subprocess.run([str(SIMULATOR), f"+list={folder / 'units.txt'}", f"+out={records}"],
                            cwd=folder, stdout=log.open("w"), stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"model simulation failed ({result.returncode}), see {log}")
    units = read_records(records)
    if len(units) != len(sets):
        raise MeasurementError(f"{len(units)} model instances recorded, {len(sets)} run")
    return units


def linearity(units, taps):
    figures = {}
    for state in ("after", "before"):
        worst, bits, bits10, offsets = [], [], [], []
        for unit in units:
            slow = unit[(state, 83)]
            values = dnl(slow, AMPLITUDE)
            worst.append(float(np.max(np.abs(values))))
            bits.append(enob(unit[(state, 821)], 821, LSB))
            bits10.append(enob(slow, 83, LSB))
            offsets.append(sine_transitions(slow, AMPLITUDE) - taps)
        worst, bits, bits10 = np.array(worst), np.array(bits), np.array(bits10)
        offsets = np.concatenate(offsets)
        suffix = "" if state == "after" else "_before"
        figures[f"dnl_yield{suffix}_pct"] = 100.0 * np.mean(worst <= DNL_LIMIT)
        figures[f"enob_yield{suffix}_pct"] = 100.0 * np.mean(bits >= ENOB_LIMIT)
        figures[f"enob10_yield{suffix}_pct"] = 100.0 * np.mean(bits10 >= ENOB10_LIMIT)
        figures[f"dnl_worst{suffix}_lsb"] = float(np.max(worst))
        figures[f"dnl_median{suffix}_lsb"] = float(np.median(worst))
        figures[f"enob_least{suffix}_bits"] = float(np.min(bits))
        figures[f"enob_median{suffix}_bits"] = float(np.median(bits))
        figures[f"offset_{state}_mv"] = 1e3 * float(np.std(offsets))
    figures["twins_b_pct"] = 100.0 * np.mean([bin(unit["sel"]).count("1") for unit in units]) / TRIPS
    figures["double_failures"] = int(sum(bin(unit["fail"]).count("1") for unit in units))
    return figures


# ------------------------------------------------------------------ bench
def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    dvdd = float(setting("SIGNOFF_DVDD"))
    seed = os.environ.get("SIGNOFF_SEED", "")
    nominal = seed == ""
    spiceinit(folder)

    # The decks share no state, so they run side by side, one thread each.
    decks = [("model_balance", balance_deck(header, netlist, dvdd), BALANCE_OUTPUTS),
             ("model_slices", slices_deck(header, netlist), SLICES_OUTPUTS),
             ("model_memory", memory_deck(header, netlist), MEMORY_OUTPUTS)]
    if nominal:
        decks.append(("model_ramp", ramp_deck(header, netlist), ["model_ramp.dat"]))
    run_decks(folder, decks)

    measured = balance(folder)
    measured.update(slices(folder, dvdd))
    measured["latency"] = LATENCY_PERIODS * PERIOD_NS

    count = 1 if nominal else INSTANCES
    sets, spread = instance_parameters(measured, count, seed=int(seed or 0) + 7001, random=not nominal)
    units = run_model(folder, measured, sets)
    taps = np.array([measured["levels"][2 * (k - 1)] for k in range(1, 16)])
    figures = linearity(units, taps)

    steps = -measured["kappa"] * measured["weights"].sum(axis=1) / 15.0
    figures.update({
        "step_mv": 1e3 * float(np.mean(steps)),
        "static_sigma_mv": 1e3 * float(np.std(measured["offset"] + measured["weights"][:, 3], ddof=1)),
        "cal_error_max_mv": 1e3 * float(np.max(np.abs(measured["cal_error"]))),
        "dynamic_mv": 1e3 * float(np.mean(measured["dynamic"])),
        "memory_mv": 1e3 * measured["memory"],
        "noise_uv": 1e6 * measured["noise"],
        "tau_ps": 1e3 * measured["tau"],
        "resolve5_ns": measured["resolve5"],
        "offset_sigma_model_mv": 1e3 * spread["offset_sigma"],
        "dynamic_sigma_mv": 1e3 * spread["dynamic_sigma"],
        "kappa": measured["kappa"],
        "input_c_ff": 1e15 * measured["input_c"],
        "input_tau_ps": 1e3 * measured["input_tau"],
        "core_lag_ps": 1e12 * measured["core_lag"],
    })

    if nominal:
        model = sine_transitions(units[0][("before", 83)], AMPLITUDE)
        transistors = ramp_transitions(folder, dvdd, measured["core_lag"])
        figures["agreement_lsb"] = float(np.max(np.abs(model - transistors)) / LSB)
        for k in range(TRIPS):
            print(f"# trip {k + 1}: model {1e3 * model[k]:.2f} mV, transistors {1e3 * transistors[k]:.2f} mV")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60.0
    for name, value in figures.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
