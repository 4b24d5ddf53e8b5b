# ==============================================================================
# cal.py    CAL-mode trim search and threshold at the found code
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from waktrim.tables import MeasurementError, read_par_lines
from waktrim.threshold import CODES, bisection_threshold

TWINS = ("a", "b")

# search outcomes outside the code range
NEVER_FLIPS = CODES
HIGH_AT_ZERO = -1


def _integers(values, name):
    rounded = np.rint(values)
    if np.any(np.abs(values - rounded) > 1e-6):
        raise MeasurementError(f"{name} column holds a value that is not an integer")
    return rounded.astype(int)


def _decisions(values):
    values = np.asarray(values, dtype=float)
    if not np.all((values == 0) | (values == 1)):
        raise MeasurementError("decision must be 0 or 1")
    return values.astype(int)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def found_code(decisions):
    """First code whose decision is high, HIGH_AT_ZERO when code 0 already is,
    NEVER_FLIPS when none is."""
    decisions = list(decisions)
    if len(decisions) != CODES:
        raise MeasurementError(f"search holds {len(decisions)} codes, not {CODES}")
    if 1 not in decisions:
        return NEVER_FLIPS
    first = decisions.index(1)
    return HIGH_AT_ZERO if first == 0 else first


def search_codes(table):
    """Return {(trip, twin): found code} from the search record."""
    trips = _integers(table["trip"], "trip")
    twins = _integers(table["twin"], "twin")
    codes = _integers(table["code"], "code")
    decisions = _decisions(table["decision"])
    if np.any((twins < 0) | (twins > 1)):
        raise MeasurementError("twin must be 0 (A) or 1 (B)")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasurementError("code outside 0 to 15")

    found = {}
    for trip in sorted(set(trips)):
        for index, twin in enumerate(TWINS):
            rows = (trips == trip) & (twins == index)
            order = np.argsort(codes[rows])
            if not np.array_equal(codes[rows][order], np.arange(CODES)):
                raise MeasurementError(f"trip {trip} twin {twin.upper()}: the search "
                                       "does not hold every code exactly once")
            found[(trip, twin)] = found_code(decisions[rows][order])
    return found


def kept_twin(code_a, code_b):
    """Twin and code kept after the search: A when it trimmed, else B when it
    trimmed, else A at the end code of the side on which it failed."""
    if 1 <= code_a < CODES:
        return "a", code_a
    if 1 <= code_b < CODES:
        return "b", code_b
    return "a", 0 if code_a == HIGH_AT_ZERO else CODES - 1


# ------------------------------------------------------------------------------
# Threshold after trim
# ------------------------------------------------------------------------------

@dataclass
class Trimmed:
    trip: int
    twin: str
    code: int
    threshold_v: float
    bracket_v: float


def trimmed_thresholds(table, found):
    """Threshold of every trip point's kept twin, relative to its trip level.

    The bisection must have run at the kept twin and code that the search
    record gives.
    """
    trips = _integers(table["trip"], "trip")
    twins = _integers(table["twin"], "twin")
    codes = _integers(table["code"], "code")
    decisions = _decisions(table["decision"])
    expected = sorted({trip for trip, _ in found})
    if sorted(set(trips)) != expected:
        raise MeasurementError(f"bisection covers trips {sorted(set(trips))}, "
                               f"the search {expected}")

    results = []
    for trip in expected:
        twin, code = kept_twin(found[(trip, "a")], found[(trip, "b")])
        rows = trips == trip
        ran = set(zip(twins[rows], codes[rows]))
        if ran != {(TWINS.index(twin), code)}:
            raise MeasurementError(f"trip {trip}: bisection ran at twin and code "
                                   f"{sorted(ran)}, the search keeps twin "
                                   f"{twin.upper()} at code {code}")
        try:
            threshold, bracket = bisection_threshold(table["x"][rows], decisions[rows])
        except MeasurementError as error:
            raise MeasurementError(f"trip {trip}: {error}") from None
        results.append(Trimmed(trip, twin, code, threshold, bracket))
    return results


# ------------------------------------------------------------------------------
# Parameters and figures
# ------------------------------------------------------------------------------

def read_kept(path):
    """Return {trip: (twin, code)} from the `kept <trip> <sel> <code>` lines."""
    kept = {}
    for where, fields in read_par_lines(path):
        if fields[0] != "kept":
            continue
        if len(fields) != 4:
            raise MeasurementError(f"{where}: expected 'kept <trip> <sel> <code>'")
        try:
            trip, sel, code = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasurementError(f"{where}: 'kept' values must be numbers") from None
        if sel not in (0, 1) or trip != int(trip) or code != int(code):
            raise MeasurementError(f"{where}: 'kept' values must be whole numbers, "
                                   "sel 0 or 1")
        kept[int(trip)] = (TWINS[int(sel)], int(code))
    if not kept:
        raise MeasurementError(f"{path}: no 'kept' line")
    return kept


def check_kept(kept, found):
    """The deck's own choice of twin and code must agree with the record."""
    trips = sorted({trip for trip, _ in found})
    if sorted(kept) != trips:
        raise MeasurementError(f"deck kept trips {sorted(kept)}, the search has {trips}")
    for trip in trips:
        expected = kept_twin(found[(trip, "a")], found[(trip, "b")])
        if kept[trip] != expected:
            raise MeasurementError(f"trip {trip}: deck kept {kept[trip]}, "
                                   f"the search record gives {expected}")


def cal_figures(found, trimmed):
    figures = [(f"code_t{trip}{twin}", code) for (trip, twin), code in sorted(found.items())]
    for result in trimmed:
        figures.append(("residual_mv", 1e3 * abs(result.threshold_v)))
    for result in trimmed:
        figures.append(("threshold_mv", 1e3 * result.threshold_v))
    for result in trimmed:
        figures.append(("bracket_mv", 1e3 * result.bracket_v))
    return figures
