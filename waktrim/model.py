# ==============================================================================
# model.py    model parameters from block runs, and model records
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from waktrim.tables import MeasurementError
from waktrim.transitions import zero_crossing_level

TRIPS = 15
SLICES = 30
BITS = 4
LSB = 0.05
SWING = 0.2


def trip_of(slice_index):
    return slice_index // 2 + 1


# ------------------------------------------------------------------ DC balance
def balance_levels(delta, outputs):
    """Return the input of each slice (columns) at which its core balances."""
    delta = np.asarray(delta, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != delta.size:
        raise MeasurementError("balance sweep: one row a point and one column a slice expected")
    levels = []
    for column in range(outputs.shape[1]):
        try:
            levels.append(zero_crossing_level(delta, outputs[:, column], rising=True))
        except MeasurementError as error:
            raise MeasurementError(f"slice {column}: {error}") from None
    return np.array(levels)


def quadratic_root(points, values):
    """Return the root of the parabola through three points nearest the middle one."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size != 3 or values.size != 3 or not np.all(np.isfinite(values)):
        raise MeasurementError("three finite points are needed")
    a, b, c = np.polyfit(points, values, 2)
    roots = np.roots([a, b, c]) if abs(a) > 1e-12 else np.array([-c / b])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise MeasurementError("the core output never balances near the trip")
    root = float(roots[np.argmin(np.abs(roots - points[1]))])
    if abs(root - points[1]) > 2.5 * (points[2] - points[0]):
        raise MeasurementError(f"balance {1e3 * root:.1f} mV lies far outside the points")
    return root


def dac_parameters(code0, single_bits, cal_outputs):
    """Return offset at code 0, bit weights and CAL-mode error of each slice.

    code0: balance input at code 0; single_bits: balance input with bit b
    alone (columns b = 0..3); cal_outputs: core output in CAL at code 0 and
    with each bit alone (columns 0..4). The DAC adds the same currents in
    both modes, so the ratio of their effects turns the CAL output at code 0
    into the threshold shift at which CAL flips.
    """
    code0 = np.asarray(code0, dtype=float)
    single_bits = np.asarray(single_bits, dtype=float)
    cal_outputs = np.asarray(cal_outputs, dtype=float)
    weights = single_bits - code0[:, None]
    if np.any(np.diff(weights, axis=1) >= 0) or np.any(weights >= 0):
        raise MeasurementError("DAC bit weights must be negative and grow with the bit")
    effects = cal_outputs[:, 1:] - cal_outputs[:, :1]
    ratio = effects.sum(axis=1) / weights.sum(axis=1)
    if np.any(ratio >= 0):
        raise MeasurementError("CAL output moves the wrong way with the code")
    cal_error = cal_outputs[:, 0] / ratio - code0
    return code0, weights, cal_error


# ------------------------------------------------------------------ timing
def crossing_time(time, values, level, after, rising=True):
    """Return the first time after `after` at which values cross level."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    start = np.searchsorted(time, after)
    for i in range(max(start, 1), time.size):
        if (values[i - 1] < 0 <= values[i]) if rising else (values[i - 1] > 0 >= values[i]):
            return float(time[i - 1] + (time[i] - time[i - 1]) * values[i - 1] / (values[i - 1] - values[i]))
    raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def regeneration(runs, dvdd):
    """Return delay, resolve time at 5 mV, time constant and time allowed.

    runs: (overdrive, table) for two overdrives, each table with time, the
    bench clock, the core clock and the core output difference. Times in ns.
    """
    if len(runs) != 2:
        raise MeasurementError("two timing runs are needed")
    crossings = []
    for overdrive, table in runs:
        if overdrive <= 0:
            raise MeasurementError(f"timing run at {1e3 * overdrive:.2f} mV is not above the threshold")
        time = table["time"]
        clock = crossing_time(time, table["clock"], dvdd / 2, 0.0)
        rise = crossing_time(time, table["core_clock"], dvdd / 2, clock)
        fall = crossing_time(time, table["core_clock"], dvdd / 2, rise, rising=False)
        swing = crossing_time(time, table["core"], SWING, rise)
        crossings.append((overdrive, clock, rise, fall, swing))
    (small, clock, rise, fall, slow), (large, _, _, _, fast) = sorted(crossings)
    if not slow > fast:
        raise MeasurementError("the smaller overdrive did not regenerate later")
    tau = (slow - fast) / math.log(large / small)
    resolve5 = slow + tau * math.log(small / 5e-3) - rise
    return {"delay": 1e9 * (rise - clock), "resolve5": 1e9 * resolve5,
            "tau": 1e9 * tau, "avail": 1e9 * (fall - rise)}


# ------------------------------------------------------------------ instances
def trend(trips, values, order=2):
    """Return the polynomial trend over trips and the residual sigma."""
    trips = np.asarray(trips, dtype=float)
    values = np.asarray(values, dtype=float)
    fit = np.polyfit(trips, values, order)
    residual = values - np.polyval(fit, trips)
    sigma = float(np.sqrt(np.sum(residual ** 2) / (values.size - order - 1)))
    return fit, sigma


def instance_parameters(measured, count, seed, random=True):
    """Return `count` parameter sets for the model.

    The static balance gives each slice's threshold at code 8 and its bit
    weights; a clocked decision adds the dynamic part at code 8 (from three
    slices, a parabola over trips) and moves with the code by kappa times
    the static weights. Without random draws every set is the measured one.
    With them, each slice's code-8 offset and CAL-mode error are the trend
    over trips plus a normal draw of the residual sigma, and each bit weight
    is the mean plus a normal draw of its sigma.
    """
    rng = np.random.default_rng(seed)
    trips = np.array([trip_of(j) for j in range(SLICES)])
    dynamic = np.polyval(np.polyfit(measured["dynamic_trips"], measured["dynamic"], 2), trips)
    dynamic_sigma = float(np.std(measured["dynamic"], ddof=1))
    kappa = measured["kappa"]
    code8 = measured["offset"] + measured["weights"][:, 3]
    offset_fit, offset_sigma = trend(trips, code8)
    cal_fit, cal_sigma = trend(trips, measured["cal_error"])
    weight_mean = measured["weights"].mean(axis=0)
    weight_sigma = measured["weights"].std(axis=0, ddof=1)

    sets = []
    for _ in range(count):
        if random:
            offset = (np.polyval(offset_fit, trips) + offset_sigma * rng.standard_normal(SLICES)
                      + dynamic_sigma * rng.standard_normal(SLICES))
            cal_error = np.polyval(cal_fit, trips) + cal_sigma * rng.standard_normal(SLICES)
            weights = weight_mean + weight_sigma * rng.standard_normal((SLICES, BITS))
        else:
            offset = code8.copy()
            cal_error = measured["cal_error"].copy()
            weights = measured["weights"].copy()
        sets.append({"offset": offset + dynamic - kappa * weights[:, 3],
                     "cal_error": kappa * cal_error, "weights": kappa * weights,
                     "seed": int(rng.integers(1, 2 ** 31 - 1)),
                     "phase": float(rng.uniform(0, 2 * np.pi))})
    spread = {"offset_sigma": offset_sigma, "cal_sigma": cal_sigma,
              "weight_sigma": weight_sigma, "dynamic_sigma": dynamic_sigma}
    return sets, spread


def write_parameters(path, measured, instance):
    lines = [f"segment {i + 1} {value:.9g}" for i, value in enumerate(measured["segments"])]
    lines += [f"input_tau {measured['input_tau']:.6g}",
              f"latency {measured['latency']:.6g}",
              f"seed {instance['seed']}"]
    for j in range(SLICES):
        w = instance["weights"][j]
        lines += [f"offset {j} {instance['offset'][j]:.9g}",
                  f"weight {j} {w[0]:.9g} {w[1]:.9g} {w[2]:.9g} {w[3]:.9g}",
                  f"cal_error {j} {instance['cal_error'][j]:.9g}",
                  f"noise {j} {measured['noise']:.6g}",
                  f"delay {j} {measured['delay']:.6g}",
                  f"tau {j} {measured['tau']:.6g}",
                  f"resolve5 {j} {measured['resolve5']:.6g}",
                  f"avail {j} {measured['avail']:.6g}",
                  f"memory {j} {measured['memory']:.6g}"]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ model records
RECORDS = (("after", 83), ("after", 821), ("before", 83), ("before", 821))


def read_records(path, samples=4096, required=RECORDS):
    """Return one dict a model instance: search result and code records.

    Records are keyed (kind, cycles), kind after, before or sweep; every
    instance must hold each of `required`.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: missing")
    units, current = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if fields[0] == "unit":
            if len(fields) != 20:
                raise MeasurementError(f"{where}: garbled search line")
            current = {"unit": int(fields[1])}
            for key, value in zip(fields[2::2], fields[3::2]):
                try:
                    current[key] = int(value, 10 if key == "cycles" else 16)
                except ValueError:
                    raise MeasurementError(f"{where}: bad value {value} for {key}") from None
            units.append(current)
        elif fields[0] in ("after", "before", "sweep") and len(fields) == 3 and current is not None:
            text = fields[2]
            if len(text) != samples:
                raise MeasurementError(f"{where}: {len(text)} codes, {samples} expected")
            try:
                codes = np.frombuffer(bytes.fromhex("".join("0" + c for c in text)), dtype=np.uint8)
            except ValueError:
                raise MeasurementError(f"{where}: a code is not a hex digit") from None
            try:
                cycles = int(fields[1])
            except ValueError:
                raise MeasurementError(f"{where}: bad tone {fields[1]}") from None
            current[(fields[0], cycles)] = codes.astype(int)
        else:
            raise MeasurementError(f"{where}: unexpected line")
    if not units:
        raise MeasurementError(f"{path}: no model instance")
    for unit in units:
        missing = [record for record in required if record not in unit]
        if missing:
            raise MeasurementError(f"{path}: instance {unit['unit']} lacks {missing[0]}")
    return units


def ladder_trips(segments, vrefp=0.9, vrefn=0.5):
    """Return the 15 trip levels (tap k less tap 16 - k) of a segment list."""
    segments = np.asarray(segments, dtype=float)
    if segments.size != 16 or np.any(segments <= 0):
        raise MeasurementError("a ladder has 16 positive segments")
    taps = vrefn + (vrefp - vrefn) * np.cumsum(segments)[:-1] / segments.sum()
    return np.array([taps[k - 1] - taps[15 - k] for k in range(1, 16)])


def read_segments(path):
    """Return the ladder segments of a model parameter file."""
    segments = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "segment":
            segments[int(fields[1])] = float(fields[2])
    if sorted(segments) != list(range(1, 17)):
        raise MeasurementError(f"{path}: the ladder needs segments 1 to 16")
    return np.array([segments[i] for i in range(1, 17)])
