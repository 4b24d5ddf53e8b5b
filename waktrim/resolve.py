# ==============================================================================
# resolve.py    latch decisions and resolve time of one slice
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from waktrim.tables import MeasurementError
from waktrim.waveform import check_time, rising_edges, sample

KINDS = ("small", "step")

# A difference below half of DVDD one period after the edge is counted as
# no decision, so a metastable latch is never read as right.
DECIDED_FRACTION = 0.5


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
    is taken.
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
        raise MeasurementError(f"output does not reach 90% within {window:.3g} s of the edge")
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
    """Return one Outcome a sample, in the order listed."""
    if tclk <= 0:
        raise MeasurementError(f"bad tclk {tclk}")
    time = check_time(table["time"])
    edges, dvdd = rising_edges(time, table["ck"])
    positive, negative = table["l1p"], table["l1m"]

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

        resolve_s = None
        if item.kind == "small" and decision == item.expected:
            try:
                resolve_s = resolve_time(time, positive, negative, edge, item.expected,
                                         dvdd, 2 * tclk)
            except MeasurementError as error:
                raise MeasurementError(f"sample {item.index}: {error}") from None
        outcomes.append(Outcome(item, decision, resolve_s))
    return outcomes
