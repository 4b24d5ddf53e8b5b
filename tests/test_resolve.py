# ==============================================================================
# test_resolve.py    latch decisions and resolve time
# ==============================================================================

import numpy as np
import pytest

from waktrim.resolve import (JudgedSample, Outcome, check_small_levels, judge, parse_samples,
                             resolve_time, worst_small)
from waktrim.tables import MeasurementError

TCLK = 2e-9
DECISIONS = [1, 0, 1, 0, 1, 1, 0, 0]
STARTS = [1.1e-9] * 8
# Unequal lags of both signs, so either output can be the later one
LAGS = [0.0, 30e-12, -30e-12, 0.0, 55e-12, 0.0, -70e-12, 0.0]
SAMPLES = [JudgedSample(1, 0, "small"), JudgedSample(2, 1, "small"),
           JudgedSample(3, 0, "small"), JudgedSample(4, 1, "small"),
           JudgedSample(5, 1, "step"), JudgedSample(6, 0, "small"),
           JudgedSample(7, 0, "step")]


def expected_resolve(n, starts=STARTS, lags=LAGS):
    return starts[n] + 90e-12 + max(lags[n], 0.0)


def test_resolve_times(resolve):
    record = resolve(DECISIONS, STARTS, LAGS)
    outcomes = judge(record, TCLK, SAMPLES)
    assert [outcome.decision for outcome in outcomes] == [0, 1, 0, 1, 1, 0, 0]
    assert not any(outcome.wrong for outcome in outcomes)
    for outcome in outcomes:
        n = outcome.sample.index
        if outcome.sample.kind == "small":
            assert outcome.resolve_s == pytest.approx(expected_resolve(n), abs=1e-12)
        else:
            assert outcome.resolve_s is None


def test_resolve_each_sample_own_time(resolve):
    starts = [0.0, 1.05e-9, 1.3e-9, 1.6e-9, 1.2e-9, 1.1e-9, 1.15e-9, 1.1e-9]
    record = resolve(DECISIONS, starts, LAGS)
    outcomes = judge(record, TCLK, SAMPLES)
    times = {o.sample.index: o.resolve_s for o in outcomes if o.resolve_s is not None}
    for n, measured in times.items():
        assert measured == pytest.approx(expected_resolve(n, starts), abs=1e-12)


@pytest.mark.parametrize("rising_end, falling_end, fraction", [
    (1.2, 0.06, (1.2 - 0.12) / (1.2 - 0.06)),
    (1.14, 0.0, 1.08 / 1.14),
])
def test_later_of_two_crossings_in_one_step(rising_end, falling_end, fraction):
    # Both outputs cross inside one time step, either one last
    time = np.array([0.0, 1e-9, 2e-9])
    positive = np.array([0.0, 0.0, rising_end])
    negative = np.array([1.2, 1.2, falling_end])
    measured = resolve_time(time, positive, negative, 0.2e-9, 1, 1.2, 4e-9)
    assert measured == pytest.approx(1e-9 * (1 + fraction) - 0.2e-9, abs=1e-15)
    measured = resolve_time(time, negative, positive, 0.2e-9, 0, 1.2, 4e-9)
    assert measured == pytest.approx(1e-9 * (1 + fraction) - 0.2e-9, abs=1e-15)


def test_wrong_decisions_counted(resolve):
    # Sample 3 (small) and sample 5 (step) decide against the expected value
    decisions = [1, 0, 1, 1, 0, 0, 1, 0]
    record = resolve(decisions, STARTS, LAGS)
    samples = [JudgedSample(1, 0, "small"), JudgedSample(2, 1, "small"),
               JudgedSample(3, 0, "small"), JudgedSample(4, 0, "step"),
               JudgedSample(5, 1, "step"), JudgedSample(7, 0, "small")]
    outcomes = judge(record, TCLK, samples)
    assert [o.wrong for o in outcomes] == [False, False, True, False, True, False]
    assert outcomes[2].resolve_s == pytest.approx(2 * TCLK)
    assert outcomes[5].resolve_s == pytest.approx(expected_resolve(7), abs=1e-12)


def test_undecided_latch_is_wrong(resolve):
    record = resolve(DECISIONS, STARTS, LAGS, read_levels={3: (0.65, 0.55)})
    outcomes = judge(record, TCLK, SAMPLES)
    third = outcomes[2]
    assert third.sample.index == 3
    # An undecided small sample prints the whole window, so it can never pass
    assert third.decision is None and third.wrong
    assert third.resolve_s == pytest.approx(2 * TCLK)


def test_output_that_never_reaches_ninety_percent(resolve):
    record = resolve(DECISIONS, STARTS, LAGS)
    record["l1p"] = np.minimum(record["l1p"], 1.0)
    assert judge(record, TCLK, [JudgedSample(2, 1, "small")])[0].resolve_s == \
        pytest.approx(2 * TCLK)
    assert resolve_time(record["time"], record["l1p"], record["l1m"], 4.2e-9, 1, 1.2,
                        4e-9) is None
    # Expected 0 only needs l1m high and l1p low
    assert judge(record, TCLK, [JudgedSample(1, 0, "small")])[0].resolve_s is not None


def test_small_sample_without_opposite_history(resolve):
    record = resolve(DECISIONS, STARTS, LAGS)
    with pytest.raises(MeasurementError, match="already holds"):
        judge(record, TCLK, [JudgedSample(5, 1, "small")])


def test_sample_past_record(resolve):
    record = resolve(DECISIONS, STARTS, LAGS)
    with pytest.raises(MeasurementError, match="clock edges"):
        judge(record, TCLK, [JudgedSample(40, 1, "step")])


def par(lines):
    return [(f"r.par:{n}", line.split()) for n, line in enumerate(lines, 1)]


def test_parse_samples():
    samples = parse_samples(par(["tclk 2e-9", "sample 3 1 small", "sample 4 0 step"]))
    assert samples == [JudgedSample(3, 1, "small"), JudgedSample(4, 0, "step")]


@pytest.mark.parametrize("line, message", [
    ("sample 3 1", "expected 'sample"),
    ("sample x 1 small", "whole number"),
    ("sample -1 1 small", "whole number"),
    ("sample 3 2 small", "not 0 or 1"),
    ("sample 3 1 large", "not small or step"),
])
def test_parse_samples_garbled(line, message):
    with pytest.raises(MeasurementError, match=message):
        parse_samples(par(["tclk 2e-9", line]))


def test_parse_samples_none():
    with pytest.raises(MeasurementError, match="no judged sample"):
        parse_samples(par(["tclk 2e-9"]))


# ------------------------------------------------------------------------------
# Core swing at CK falling
# ------------------------------------------------------------------------------

def test_core_swing_signed_toward_expected(resolve):
    swings = [0.3, 0.21, 0.12, 0.27, 0.05, 0.4, 0.33, 0.18]
    record = resolve(DECISIONS, STARTS, LAGS, swings=swings)
    outcomes = judge(record, TCLK, SAMPLES)
    for outcome in outcomes:
        n = outcome.sample.index
        if outcome.sample.kind == "small":
            assert outcome.core_swing == pytest.approx(swings[n], abs=1e-9)
        else:
            assert outcome.core_swing is None


def test_core_swing_against_expected_is_negative(resolve):
    # Sample 3 decides 0 with the core toward 0, but 1 was expected
    record = resolve(DECISIONS, STARTS, LAGS, swings=[0.2] * 8)
    outcome = judge(record, TCLK, [JudgedSample(3, 1, "small")])[0]
    assert outcome.core_swing == pytest.approx(-0.2, abs=1e-9)
    assert outcome.wrong and outcome.resolve_s == pytest.approx(2 * TCLK)


def test_core_swing_read_at_falling_edge(resolve):
    # A core that collapses just after CK falling still reads its swing
    record = resolve(DECISIONS, STARTS, LAGS)
    time = record["time"]
    edge = 0.2e-9 + 2 * TCLK
    after = time > edge + 0.55 * TCLK
    record["outp"] = np.where(after, 0.8, record["outp"])
    record["outm"] = np.where(after, 0.8, record["outm"])
    outcome = judge(record, TCLK, [JudgedSample(2, 1, "small")])[0]
    assert outcome.core_swing == pytest.approx(0.25, abs=1e-9)


def bisection(lines):
    vin, l1 = zip(*lines)
    return {"vin": np.array(vin), "l1": np.array(l1)}


def test_small_levels_inside_bracket():
    record = bisection([(0.0, 1.2), (-0.012, -1.2), (-0.006, 1.2), (-0.009, -1.2)])
    check_small_levels(record, 1.2, -0.009 + 0.005, -0.006 - 0.005, 0.005)
    with pytest.raises(MeasurementError, match="up"):
        check_small_levels(record, 1.2, -0.0075 + 0.005, -0.006 - 0.005, 0.005)
    with pytest.raises(MeasurementError, match="down"):
        check_small_levels(record, 1.2, -0.009 + 0.005, -0.0075 - 0.005, 0.005)
    with pytest.raises(MeasurementError, match="no bracket"):
        check_small_levels(bisection([(0.0, 1.2), (-0.01, 1.2)]), 1.2, 0, 0, 0.005)


# ------------------------------------------------------------------------------
# Worst small sample
# ------------------------------------------------------------------------------

def small_outcome(index, resolve_s, swing, kind="small"):
    return Outcome(JudgedSample(index, index % 2, kind), index % 2, resolve_s, swing)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_small_picks_longest_and_least(order):
    outcomes = [small_outcome(2, 1.12e-9, 0.31), small_outcome(4, 1.31e-9, 0.44),
                small_outcome(5, None, None, kind="step")][::order]
    assert worst_small(outcomes) == (pytest.approx(1.31e-9), pytest.approx(0.31))


def test_worst_small_keeps_window():
    # A wrong small sample carries the window, which must come out as the worst
    outcomes = [small_outcome(2, 4e-9, -0.2), small_outcome(4, 1.1e-9, 0.4)]
    assert worst_small(outcomes) == (pytest.approx(4e-9), pytest.approx(-0.2))


@pytest.mark.parametrize("outcomes, message", [
    ([], "no small sample"),
    ([small_outcome(5, None, None, kind="step")], "no small sample"),
    ([small_outcome(2, None, 0.3)], "no resolve time"),
    ([small_outcome(2, 1.1e-9, None)], "no resolve time"),
])
def test_worst_small_bad_outcomes(outcomes, message):
    with pytest.raises(MeasurementError, match=message):
        worst_small(outcomes)
