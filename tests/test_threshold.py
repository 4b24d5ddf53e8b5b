# ==============================================================================
# test_threshold.py    bisection threshold and trim fit
# ==============================================================================

import numpy as np
import pytest

from waktrim.tables import MeasurementError
from waktrim.threshold import (bisection_threshold, fit_threshold, latch_decisions,
                               repeat_change, trim_figures, trim_thresholds)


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

GAIN = 25.0


def test_fit_threshold_known_crossing():
    vin = np.repeat([0.010, 0.013, 0.016], 3)
    vout = GAIN * (vin - 0.0141) + np.tile([-2e-3, 0.0, 2e-3], 3)
    assert fit_threshold(vin, vout) == pytest.approx(0.0141, abs=1e-9)


def test_fit_threshold_margin():
    vin = np.array([0.0, 0.002])
    assert fit_threshold(vin, GAIN * (vin - 0.0119)) == pytest.approx(0.0119)
    assert fit_threshold(vin, GAIN * (vin + 0.0099)) == pytest.approx(-0.0099)
    with pytest.raises(MeasurementError, match="outside"):
        fit_threshold(vin, GAIN * (vin - 0.0121))
    with pytest.raises(MeasurementError, match="outside"):
        fit_threshold(vin, GAIN * (vin + 0.0101))


def test_fit_threshold_bad_records():
    with pytest.raises(MeasurementError, match="distinct"):
        fit_threshold([0.01, 0.01, 0.01], [-0.1, 0.0, 0.1])
    with pytest.raises(MeasurementError, match="falls"):
        fit_threshold([0.0, 0.01], [0.1, -0.1])


def trim_table(steps, bases, codes=range(16), vin_offsets=(-0.003, 0.0, 0.003), cycles=2,
               polarity=1):
    """Rows of trim.dat for thresholds base - polarity x cumulative steps."""
    rows = []
    thresholds = {}
    for trip, base in bases.items():
        levels = base - polarity * np.concatenate([[0.0], np.cumsum(steps[trip])])
        thresholds[trip] = levels
        for code in codes:
            # The bench centres its inputs on a nominal 4 mV step
            centre = base - polarity * 0.004 * code
            for offset in vin_offsets:
                for _ in range(cycles):
                    vin = centre + offset
                    rows.append((trip, code, vin, GAIN * (vin - levels[code])))
    data = np.array(rows)
    table = {"trip": data[:, 0], "code": data[:, 1], "vin": data[:, 2], "vout": data[:, 3]}
    return table, thresholds


STEPS = {1: 0.001 * np.linspace(3.2, 4.6, 15),
         8: 0.001 * np.array([4.0, 4.1, 3.9] * 5),
         15: 0.001 * np.linspace(4.8, 3.4, 15)}
BASES = {1: -0.35 + 0.031, 8: -0.004, 15: 0.35 + 0.027}


def test_trim_steps_known():
    table, thresholds = trim_table(STEPS, BASES)
    found = trim_thresholds(table, (1, 8, 15))
    for trip in (1, 8, 15):
        assert found[trip] == pytest.approx(thresholds[trip], abs=1e-9)
    figures = trim_figures(found)
    steps = [value for name, value in figures if name == "step_mv"]
    ranges = [value for name, value in figures if name == "range_mv"]
    assert len(steps) == 45
    assert steps == pytest.approx(np.concatenate([1e3 * STEPS[t] for t in (1, 8, 15)]), abs=1e-6)
    assert ranges == pytest.approx([1e3 * STEPS[t].sum() for t in (1, 8, 15)], abs=1e-6)


def test_trim_reversed_polarity_gives_negative_steps():
    table, _ = trim_table(STEPS, BASES, polarity=-1)
    figures = trim_figures(trim_thresholds(table, (1, 8, 15)))
    steps = np.array([value for name, value in figures if name == "step_mv"])
    assert np.all(steps < -3)
    assert steps[:15] == pytest.approx(-1e3 * STEPS[1], abs=1e-6)


def test_trim_rows_in_any_order():
    table, thresholds = trim_table(STEPS, BASES)
    order = np.random.default_rng(3).permutation(table["vin"].size)
    shuffled = {name: column[order] for name, column in table.items()}
    assert trim_thresholds(shuffled, (1, 8, 15))[15] == pytest.approx(thresholds[15], abs=1e-9)


def test_trim_missing_code():
    table, _ = trim_table(STEPS, BASES, codes=[c for c in range(16) if c != 11])
    with pytest.raises(MeasurementError, match="trip 1 code 11: no rows"):
        trim_thresholds(table, (1, 8, 15))


def test_trim_missing_trip():
    table, _ = trim_table(STEPS, {1: BASES[1], 15: BASES[15]})
    with pytest.raises(MeasurementError, match="trip 8 code 0: no rows"):
        trim_thresholds(table, (1, 8, 15))


def test_trim_single_input_value():
    table, _ = trim_table(STEPS, BASES, vin_offsets=(0.0,))
    with pytest.raises(MeasurementError, match="distinct"):
        trim_thresholds(table, (1, 8, 15))


def test_trim_bad_trip_or_code():
    table, _ = trim_table(STEPS, BASES)
    table["trip"] = table["trip"].copy()
    table["trip"][5] = 2
    with pytest.raises(MeasurementError, match="unexpected trip"):
        trim_thresholds(table, (1, 8, 15))
    table, _ = trim_table(STEPS, BASES)
    table["code"] = table["code"] + 0.5
    with pytest.raises(MeasurementError, match="not an integer"):
        trim_thresholds(table, (1, 8, 15))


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
