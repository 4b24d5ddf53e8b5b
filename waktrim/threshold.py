# ==============================================================================
# threshold.py    slice thresholds from bisection and trim records
# ==============================================================================

import numpy as np

from waktrim.tables import MeasurementError

CODES = 16
DECIDED_FRACTION = 0.5


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def bisection_threshold(vin, decision):
    """Return (threshold, bracket) from the tightest consistent bracket."""
    vin = np.asarray(vin, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if vin.size == 0:
        raise MeasurementError("bisection record is empty")
    if vin.shape != decision.shape:
        raise MeasurementError("vin and decision differ in length")
    if not np.all((decision == 0) | (decision == 1)):
        raise MeasurementError("decision must be 0 or 1")

    lows, highs = vin[decision == 0], vin[decision == 1]
    if lows.size == 0 or highs.size == 0:
        seen = "1" if lows.size == 0 else "0"
        raise MeasurementError(f"no bracket (every decision is {seen})")
    low, high = float(lows.max()), float(highs.min())
    if high <= low:
        raise MeasurementError(f"inconsistent record: {1e3 * high:.3f} mV decided 1 "
                               f"but {1e3 * low:.3f} mV decided 0")
    return 0.5 * (low + high), high - low


def latch_decisions(difference, dvdd):
    """Turn first-latch differences (l1p - l1m) into 0/1 decisions.

    A difference under half of DVDD is a latch that has not decided, which
    must never count as either answer.
    """
    difference = np.asarray(difference, dtype=float)
    if not dvdd > 0:
        raise MeasurementError(f"bad DVDD {dvdd}")
    undecided = np.abs(difference) < DECIDED_FRACTION * dvdd
    if np.any(undecided):
        worst = difference[undecided][0]
        raise MeasurementError(f"first latch undecided ({1e3 * worst:.1f} mV "
                               f"against {1e3 * dvdd:.0f} mV of DVDD)")
    return (difference > 0).astype(int)


def decided_threshold(table, dvdd):
    """Return (threshold, bracket) of a `vin l1` bisection record."""
    return bisection_threshold(table["vin"], latch_decisions(table["l1"], dvdd))


def memory_thresholds(table, dvdd):
    """Return (after_positive, after_negative, bracket) of a memory record.

    Every run samples +FS, vpos, -FS and vneg in turn, so the full-scale
    samples must have decided 1 and 0 for the thresholds to mean anything.
    """
    if np.any(latch_decisions(table["lfirst"], dvdd) != 1):
        raise MeasurementError("a positive full-scale sample decided 0")
    if np.any(latch_decisions(table["lsecond"], dvdd) != 0):
        raise MeasurementError("a negative full-scale sample decided 1")
    positive, positive_bracket = bisection_threshold(
        table["vpos"], latch_decisions(table["lpos"], dvdd))
    negative, negative_bracket = bisection_threshold(
        table["vneg"], latch_decisions(table["lneg"], dvdd))
    return positive, negative, max(positive_bracket, negative_bracket)


def repeat_change(first, again):
    """Largest change of a value between a first run and its repeat."""
    first = np.asarray(first, dtype=float)
    again = np.asarray(again, dtype=float)
    if first.size == 0 or first.shape != again.shape:
        raise MeasurementError("repeat check needs one repeat for every first value")
    return float(np.max(np.abs(again - first)))


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def _integers(values, name):
    rounded = np.rint(values)
    if np.any(np.abs(values - rounded) > 1e-6):
        raise MeasurementError(f"{name} column holds a value that is not an integer")
    return rounded.astype(int)


def trim_thresholds(table, trips, dvdd):
    """Return ({trip: 16 thresholds in V, indexed by code}, widest bracket)
    of a `trip code vin l1` bisection record."""
    trip_column = _integers(table["trip"], "trip")
    code_column = _integers(table["code"], "code")
    unknown = sorted(int(trip) for trip in set(trip_column) - set(trips))
    if unknown:
        raise MeasurementError(f"unexpected trip points {unknown}")
    if np.any((code_column < 0) | (code_column >= CODES)):
        raise MeasurementError("code outside 0 to 15")

    thresholds, brackets = {}, []
    for trip in trips:
        levels = np.empty(CODES)
        for code in range(CODES):
            rows = (trip_column == trip) & (code_column == code)
            if not np.any(rows):
                raise MeasurementError(f"trip {trip} code {code}: no rows")
            try:
                decisions = latch_decisions(table["l1"][rows], dvdd)
                levels[code], bracket = bisection_threshold(table["vin"][rows], decisions)
            except MeasurementError as error:
                raise MeasurementError(f"trip {trip} code {code}: {error}") from None
            brackets.append(bracket)
        thresholds[trip] = levels
    return thresholds, max(brackets)


def trim_figures(thresholds):
    """step_mv for each code step (positive when a higher code lowers the
    threshold), then range_mv of each trip point."""
    figures = []
    for levels in thresholds.values():
        figures += [("step_mv", float(step)) for step in 1e3 * (levels[:-1] - levels[1:])]
    figures += [("range_mv", float(1e3 * (levels[0] - levels[-1])))
                for levels in thresholds.values()]
    return figures
