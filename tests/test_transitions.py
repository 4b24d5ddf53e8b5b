# ==============================================================================
# test_transitions.py    histogram and zero-crossing transition estimators
# ==============================================================================

import numpy as np
import pytest

from waktrim.tables import MeasurementError
from waktrim.transitions import histogram_level, zero_crossing_level

STEP = 0.85 / 128
RAMP = -0.425 + STEP * np.arange(128)


# ------------------------------------------------------------------------------
# Histogram estimate
# ------------------------------------------------------------------------------

def test_histogram_level_is_step_midpoint():
    bits = (RAMP > 0.0123).astype(int)
    n0 = int(np.count_nonzero(bits == 0))
    assert histogram_level(RAMP, bits) == pytest.approx(0.5 * (RAMP[n0 - 1] + RAMP[n0]), abs=1e-12)
    assert abs(histogram_level(RAMP, bits) - 0.0123) <= STEP / 2


def test_histogram_level_any_order():
    bits = (RAMP > -0.2).astype(int)
    expected = histogram_level(RAMP, bits)
    assert histogram_level(RAMP[::-1], bits[::-1]) == pytest.approx(expected, abs=1e-12)
    order = np.random.default_rng(5).permutation(RAMP.size)
    assert histogram_level(RAMP[order], bits[order]) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("value", [0, 1])
def test_histogram_missing_transition(value):
    with pytest.raises(MeasurementError, match="missing transition"):
        histogram_level(RAMP, np.full(RAMP.size, value))


def test_histogram_rejects_non_bits():
    with pytest.raises(MeasurementError):
        histogram_level(RAMP, np.where(RAMP > 0, 1.2, 0.0))


# ------------------------------------------------------------------------------
# Zero-crossing estimate
# ------------------------------------------------------------------------------

OFFSETS = np.array([0.05, 0.13, 0.21, 0.29, 0.37, 0.45, 0.5, 0.55,
                    0.63, 0.71, 0.79, 0.87, 0.95, 0.02, 0.98])


def transitions():
    """Transition k placed a known fraction of a ramp step past the sample
    nearest (k - 8) x 50 mV."""
    levels = []
    for k, fraction in enumerate(OFFSETS, 1):
        nearest = int(np.argmin(np.abs(RAMP - (k - 8) * 0.05)))
        levels.append(RAMP[nearest] + fraction * STEP)
    return np.array(levels)


def core_output(inputs, level):
    # Linear near the transition (a gain of 8), limited to +-0.3 V away from it
    return 0.3 * np.tanh(8 * (inputs - level) / 0.3)


def test_zero_crossing_recovers_sub_step_transitions():
    for level in transitions():
        found = zero_crossing_level(RAMP, core_output(RAMP, level))
        assert found == pytest.approx(level, abs=0.5e-3)
        assert found == pytest.approx(level, abs=1e-5)


def test_zero_crossing_beats_step_midpoint():
    # The histogram estimate is off by up to half a step here, so this test
    # fails if the analog estimator falls back to it.
    level = transitions()[0]
    midpoint = histogram_level(RAMP, (RAMP > level).astype(int))
    assert abs(midpoint - level) > 2e-3
    assert zero_crossing_level(RAMP, core_output(RAMP, level)) == pytest.approx(level, abs=0.5e-3)


def test_zero_crossing_falling_ramp():
    level = transitions()[9]
    assert zero_crossing_level(RAMP[::-1], core_output(RAMP[::-1], level)) == \
        pytest.approx(level, abs=1e-5)


def test_zero_crossing_missing_transition():
    records = [core_output(RAMP, level) for level in transitions()]
    records[6] = core_output(RAMP, 0.6)
    with pytest.raises(MeasurementError, match="missing transition"):
        for record in records:
            zero_crossing_level(RAMP, record)


def test_zero_crossing_two_crossings():
    analog = core_output(RAMP, 0.0)
    analog[RAMP > 0.2] = -0.1
    with pytest.raises(MeasurementError, match="2 zero crossings"):
        zero_crossing_level(RAMP, analog)


def test_zero_crossing_wrong_sign():
    with pytest.raises(MeasurementError, match="wrong direction"):
        zero_crossing_level(RAMP, -core_output(RAMP, 0.01))
    assert zero_crossing_level(RAMP, -core_output(RAMP, 0.01), rising=False) == \
        pytest.approx(0.01, abs=1e-5)


def test_zero_crossing_garbled():
    with pytest.raises(MeasurementError):
        zero_crossing_level(RAMP, core_output(RAMP, 0.0)[:-1])
    analog = core_output(RAMP, 0.0)
    analog[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        zero_crossing_level(RAMP, analog)
