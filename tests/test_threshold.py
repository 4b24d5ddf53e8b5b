# ==============================================================================
# test_threshold.py    bisection thresholds and trim steps
# ==============================================================================

import numpy as np
import pytest

from waktrim.tables import MeasurementError
from waktrim.threshold import (bisection_threshold, latch_decisions, repeat_change,
                               trim_figures, trim_thresholds)


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def bisect(threshold, low=-0.05, high=0.05, steps=12):
    """The run order of a plain bisection against an ideal comparator."""
    vin, decision = [low, high], [0, 1]
    for _ in range(steps):
        middle = 0.5 * (low + high)
        vin.append(middle)
        decision.append(int(middle > threshold))
        low, high = (low, middle) if middle > threshold else (middle, high)
    return np.array(vin), np.array(decision)


def test_bisection_known_threshold():
    vin, decision = bisect(0.003217)
    threshold, bracket = bisection_threshold(vin, decision)
    assert bracket == pytest.approx(0.1 / 2**12, rel=1e-9)
    assert abs(threshold - 0.003217) <= bracket / 2
    assert threshold == pytest.approx(0.5 * (vin[decision == 0].max() + vin[decision == 1].min()))


def test_bisection_order_does_not_matter():
    vin, decision = bisect(-0.0071)
    forward = bisection_threshold(vin, decision)
    assert bisection_threshold(vin[::-1], decision[::-1]) == pytest.approx(forward)


def test_bisection_picks_tightest_bracket():
    # Unequal values in both orders around a threshold between 2 and 3 mV
    vin = np.array([-0.02, 0.0025 - 0.0005, 0.03, 0.0030, 0.0010, 0.0045])
    decision = np.array([0, 0, 1, 1, 0, 1])
    threshold, bracket = bisection_threshold(vin, decision)
    assert threshold == pytest.approx(0.0025)
    assert bracket == pytest.approx(0.001)
    threshold, bracket = bisection_threshold(vin[::-1], decision[::-1])
    assert threshold == pytest.approx(0.0025)


@pytest.mark.parametrize("vin, decision, message", [
    ([], [], "empty"),
    ([0.01, 0.02], [1, 1], "no bracket"),
    ([0.01, 0.02], [0, 0], "no bracket"),
    ([0.0, 0.01, 0.005, 0.002], [0, 1, 0, 1], "inconsistent"),
    ([0.0, 0.01, 0.01], [0, 1, 0], "inconsistent"),
    ([0.0, 0.01], [0, 0.6], "0 or 1"),
    ([0.0, 0.01], [0], "length"),
])
def test_bisection_bad_records(vin, decision, message):
    with pytest.raises(MeasurementError, match=message):
        bisection_threshold(vin, decision)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

TRIP_LEVELS = {1: -0.3502, 8: 0.0, 15: 0.3502}
STEPS = {1: 0.001 * np.linspace(3.2, 4.6, 15),
         8: 0.001 * np.array([4.0, 5.1, 3.9] * 5),
         15: 0.001 * np.linspace(5.8, 3.4, 15)}
OFFSETS = {1: 0.0031, 8: -0.0042, 15: 0.0017}


def trim_levels(steps=STEPS, polarity=1):
    """Thresholds in V by trip and code, code 0 highest for polarity 1."""
    levels = {}
    for trip, trip_steps in steps.items():
        middle = TRIP_LEVELS[trip] + OFFSETS[trip]
        falls = np.concatenate([[0.0], np.cumsum(trip_steps)])
        levels[trip] = middle + polarity * (0.5 * falls[-1] - falls)
    return levels


def trim_record(levels, codes=range(16), points=8, span=0.0192, polarity=1, l1=1.2):
    """`trip code vin l1` rows of the deck's bisection against ideal slices.

    Each bracket is centred as in the deck, on a 4.5 mV step from the trip's
    ideal level, with the sign of polarity.
    """
    ideal = {1: -0.35, 8: 0.0, 15: 0.35}
    rows = []
    for point in range(points):
        for trip, thresholds in levels.items():
            for code in codes:
                centre = ideal[trip] + polarity * (7.5 - code) * 0.0045
                low, high, middle = centre - span, centre + span, centre
                for _ in range(point):
                    decided = middle > thresholds[code]
                    low, high = (low, middle) if decided else (middle, high)
                    middle = 0.5 * (low + high)
                decided = middle > thresholds[code]
                rows.append((trip, code, middle, l1 if decided else -l1))
    data = np.array(rows)
    return {"trip": data[:, 0], "code": data[:, 1], "vin": data[:, 2], "l1": data[:, 3]}


BRACKET = 2 * 0.0192 / 2**8


def test_trim_steps_known():
    levels = trim_levels()
    found, bracket = trim_thresholds(trim_record(levels), (1, 8, 15), 1.2)
    assert bracket == pytest.approx(BRACKET)
    for trip in (1, 8, 15):
        assert np.all(np.abs(found[trip] - levels[trip]) <= BRACKET / 2)
    figures = trim_figures(found)
    steps = [value for name, value in figures if name == "step_mv"]
    ranges = [value for name, value in figures if name == "range_mv"]
    assert len(steps) == 45
    assert steps == pytest.approx(np.concatenate([1e3 * STEPS[t] for t in (1, 8, 15)]),
                                  abs=1e3 * BRACKET)
    assert ranges == pytest.approx([1e3 * STEPS[t].sum() for t in (1, 8, 15)],
                                   abs=1e3 * BRACKET)


def test_trim_reversed_polarity_gives_negative_steps():
    levels = trim_levels(polarity=-1)
    found, _ = trim_thresholds(trim_record(levels, polarity=-1), (1, 8, 15), 1.2)
    steps = np.array([value for name, value in trim_figures(found) if name == "step_mv"])
    assert np.all(steps < -3)
    assert steps[:15] == pytest.approx(-1e3 * STEPS[1], abs=1e3 * BRACKET)


def test_trim_rows_in_any_order():
    levels = trim_levels()
    table = trim_record(levels)
    order = np.random.default_rng(3).permutation(table["vin"].size)
    shuffled = {name: column[order] for name, column in table.items()}
    found, _ = trim_thresholds(shuffled, (1, 8, 15), 1.2)
    assert np.all(np.abs(found[15] - levels[15]) <= BRACKET / 2)


def test_trim_bracket_never_closes():
    levels = trim_levels()
    levels[8] = levels[8].copy()
    levels[8][3] += 0.025
    with pytest.raises(MeasurementError, match="trip 8 code 3: no bracket"):
        trim_thresholds(trim_record(levels), (1, 8, 15), 1.2)


def test_trim_undecided_latch():
    table = trim_record(trim_levels())
    table["l1"][50] = 0.3
    with pytest.raises(MeasurementError, match="undecided"):
        trim_thresholds(table, (1, 8, 15), 1.2)


def test_trim_missing_code():
    table = trim_record(trim_levels(), codes=[c for c in range(16) if c != 11])
    with pytest.raises(MeasurementError, match="trip 1 code 11: no rows"):
        trim_thresholds(table, (1, 8, 15), 1.2)


def test_trim_missing_trip():
    levels = trim_levels()
    del levels[8]
    with pytest.raises(MeasurementError, match="trip 8 code 0: no rows"):
        trim_thresholds(trim_record(levels), (1, 8, 15), 1.2)


def test_trim_bad_trip_or_code():
    table = trim_record(trim_levels())
    table["trip"][5] = 2
    with pytest.raises(MeasurementError, match="unexpected trip"):
        trim_thresholds(table, (1, 8, 15), 1.2)
    table = trim_record(trim_levels())
    table["code"] = table["code"] + 0.5
    with pytest.raises(MeasurementError, match="not an integer"):
        trim_thresholds(table, (1, 8, 15), 1.2)


# ------------------------------------------------------------------------------
# First-latch decisions and repeat check
# ------------------------------------------------------------------------------

def test_latch_decisions():
    decisions = latch_decisions([1.2, -1.19, 0.61, -0.61], 1.2)
    assert decisions.tolist() == [1, 0, 1, 0]


@pytest.mark.parametrize("values", [[1.2, 0.59], [-0.59, 1.2], [0.0]])
def test_latch_undecided(values):
    with pytest.raises(MeasurementError, match="undecided"):
        latch_decisions(values, 1.2)


def test_latch_bad_dvdd():
    with pytest.raises(MeasurementError, match="DVDD"):
        latch_decisions([1.2], 0.0)


def test_repeat_change_picks_largest():
    assert repeat_change([1e-3, 2e-3, 3e-3], [1e-3, 2e-3 + 4e-7, 3e-3 - 1e-7]) == \
        pytest.approx(4e-7)
    assert repeat_change([1e-3, 2e-3, 3e-3], [1e-3 + 1e-7, 2e-3, 3e-3 - 4e-7]) == \
        pytest.approx(4e-7)
    assert repeat_change([5e-3], [5e-3]) == 0


@pytest.mark.parametrize("first, again", [([], []), ([1.0, 2.0], [1.0])])
def test_repeat_change_needs_pairs(first, again):
    with pytest.raises(MeasurementError):
        repeat_change(first, again)
