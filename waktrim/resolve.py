# ==============================================================================
# resolve.py    latch decisions and resolve time of one slice
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from waktrim.tables import MeasurementError
from waktrim.threshold import latch_decisions
from waktrim.waveform import check_time, crossings, rising_edges, sample

KINDS = ("small", "step")

# A difference below half of DVDD one period after the edge is counted as
# no decision, so a metastable latch is never read as right.
DECIDED_FRACTION = 0.5

# A small sample that decides wrong, stays undecided or never reaches 90%
# is given the whole window as its resolve time, so the row fails on it.
WINDOW_PERIODS = 2


@dataclass
class JudgedSample:
    index: int
    expected: int
    kind: str


@dataclass
class Outcome:
    sample: JudgedSample
    decision: int | None
    resolve_s: float | None
    core_swing: float | None = None

    @property
    def wrong(self):
        return self.decision != self.sample.expected


def parse_samples(entries):
    """Turn `sample <index> <expected> <kind>` lines of a .par file into samples."""
    samples = []
    for where, fields in entries:
        if fields[0] != "sample":
            continue
        if len(fields) != 4:
            raise MeasurementError(f"{where}: expected 'sample <index> <expected> <kind>'")
        _, index, expected, kind = fields
        if not index.isdigit():
            raise MeasurementError(f"{where}: index '{index}' is not a whole number")
        if expected not in ("0", "1"):
            raise MeasurementError(f"{where}: expected value '{expected}' is not 0 or 1")
        if kind not in KINDS:
            raise MeasurementError(f"{where}: kind '{kind}' is not small or step")
        samples.append(JudgedSample(int(index), int(expected), kind))
    if not samples:
        raise MeasurementError("no judged sample is listed")
    return samples


def resolve_time(time, positive, negative, edge, expected, dvdd, window):
    """Time from edge until the moving output passes 90% of its swing.

    For expected 1 that is l1p above 0.9 x DVDD with l1m below 0.1 x DVDD,
    and the mirror for 0. Both must hold, so the later of the two crossings
    is taken. None when that does not happen within the window.
    """
    rising, falling = (positive, negative) if expected == 1 else (negative, positive)
    high, low = 0.9 * dvdd, 0.1 * dvdd

    first = int(np.searchsorted(time, edge, side="right"))
    last = int(np.searchsorted(time, edge + window, side="right"))
    done = (rising >= high) & (falling < low)
    if np.interp(edge, time, rising) >= high and np.interp(edge, time, falling) < low:
        raise MeasurementError("latch already holds the expected decision at the edge, "
                               "so there is no transition to time")
    hits = np.flatnonzero(done[first:last])
    if hits.size == 0:
        return None
    i = first + int(hits[0])

    def cross(signal, level):
        if i == 0:
            return time[i]
        a, b = signal[i - 1], signal[i]
        if a == b:
            return time[i]
        fraction = np.clip((level - a) / (b - a), 0.0, 1.0)
        return time[i - 1] + fraction * (time[i] - time[i - 1])

    times = [edge]
    if rising[i - 1] < high:
        times.append(cross(rising, high))
    if falling[i - 1] >= low:
        times.append(cross(falling, low))
    return float(max(times) - edge)


def judge(table, tclk, samples):
    """Return one Outcome a sample, in the order listed.

    Small samples get a resolve time and the core's differential swing at
    the next CK falling, signed so that a swing toward the expected
    decision is positive.
    """
    if tclk <= 0:
        raise MeasurementError(f"bad tclk {tclk}")
    time = check_time(table["time"])
    edges, dvdd = rising_edges(time, table["ck"])
    falls = crossings(time, table["ck"], 0.5 * dvdd, rising=False)
    positive, negative = table["l1p"], table["l1m"]
    core = table["outp"] - table["outm"]
    window = WINDOW_PERIODS * tclk

    outcomes = []
    for item in samples:
        if item.index >= edges.size:
            raise MeasurementError(f"sample {item.index}: record has only {edges.size} "
                                   "clock edges")
        edge = edges[item.index]
        if edge + tclk > time[-1]:
            raise MeasurementError(f"sample {item.index}: record ends before its decision")
        difference = float(sample(time, positive - negative, [edge + tclk])[0])
        decision = None
        if abs(difference) >= DECIDED_FRACTION * dvdd:
            decision = int(difference > 0)

        resolve_s = swing = None
        if item.kind == "small":
            resolve_s = window
            if decision == item.expected:
                try:
                    measured = resolve_time(time, positive, negative, edge, item.expected,
                                            dvdd, window)
                except MeasurementError as error:
                    raise MeasurementError(f"sample {item.index}: {error}") from None
                if measured is not None:
                    resolve_s = measured
            fall = falls[(falls > edge) & (falls < edge + tclk)]
            if fall.size == 0:
                raise MeasurementError(f"sample {item.index}: no CK falling edge within "
                                       "a period of its sampling edge")
            sign = 1 if item.expected == 1 else -1
            swing = sign * float(sample(time, core, fall[:1])[0])
        outcomes.append(Outcome(item, decision, resolve_s, swing))
    return outcomes


def check_small_levels(record, dvdd, up, down, small):
    """Check that the small inputs sit `small` inside the decided bracket.

    up must be the highest input that decided 0 plus small, and down the
    lowest that decided 1 minus small, so the overdrive never exceeds small.
    """
    decisions = latch_decisions(record["l1"], dvdd)
    vin = np.asarray(record["vin"], dtype=float)
    if not (np.any(decisions == 0) and np.any(decisions == 1)):
        raise MeasurementError("bisection record holds no bracket")
    expected_up = vin[decisions == 0].max() + small
    expected_down = vin[decisions == 1].min() - small
    for name, value, expected in (("up", up, expected_up), ("down", down, expected_down)):
        if abs(value - expected) > 1e-6:
            raise MeasurementError(f"small input {name} is {1e3 * value:.4f} mV, the "
                                   f"bracket asks for {1e3 * expected:.4f} mV")


def worst_small(outcomes):
    """Return (longest resolve time, least core swing) over the small samples."""
    small = [outcome for outcome in outcomes if outcome.sample.kind == "small"]
    if not small:
        raise MeasurementError("no small sample was judged")
    if any(outcome.resolve_s is None or outcome.core_swing is None for outcome in small):
        raise MeasurementError("a small sample has no resolve time or core swing")
    return (max(outcome.resolve_s for outcome in small),
            min(outcome.core_swing for outcome in small))
