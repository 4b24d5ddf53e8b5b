# ==============================================================================
# test_linearity.py    DNL and ENOB of coherent sine records
# ==============================================================================

import numpy as np
import pytest

from waktrim import MeasurementError
from waktrim.linearity import coherent_cycles, dnl, enob, sine_transitions, worst_dnl

SAMPLES = 4096
LSB = 0.05


def quantise(levels, thresholds=None):
    if thresholds is None:
        thresholds = (np.arange(1, 16) - 8) * LSB
    return np.searchsorted(np.asarray(thresholds), levels, side="right")


def tone(cycles, amplitude=0.4, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + phase)


# ------------------------------------------------------------------ ENOB
@pytest.mark.parametrize("cycles", [821, 83])
def test_ideal_quantiser_reads_3_96_bits(cycles):
    assert enob(quantise(tone(cycles)), cycles, LSB) == pytest.approx(3.96, abs=0.02)


def test_half_amplitude_reads_one_bit_less():
    full = enob(quantise(tone(821)), 821, LSB)
    half = enob(quantise(tone(821, amplitude=0.2)), 821, LSB)
    assert full - half == pytest.approx(1.0, abs=0.1)


def test_enob_does_not_depend_on_the_lsb_scale():
    codes = quantise(tone(821))
    assert enob(codes, 821, 1.0) == pytest.approx(enob(codes, 821, LSB))


def test_exactly_a_fifth_of_the_rate_is_refused():
    with pytest.raises(MeasurementError):
        coherent_cycles(100e6, 500e6, SAMPLES)
    with pytest.raises(MeasurementError):
        coherent_cycles(100e6, 500e6, 4095)


def test_coherent_tones_of_the_bench():
    assert coherent_cycles(500e6 * 821 / SAMPLES, 500e6, SAMPLES) == 821
    assert coherent_cycles(500e6 * 83 / SAMPLES, 500e6, SAMPLES) == 83


def test_repeating_record_is_refused_by_enob():
    with pytest.raises(MeasurementError):
        enob(quantise(tone(1024)), 1024, LSB)


# ------------------------------------------------------------------ DNL
def test_ideal_quantiser_has_no_dnl():
    assert np.max(np.abs(dnl(quantise(tone(83)), 0.4))) < 0.02


def test_transitions_of_a_known_quantiser():
    thresholds = (np.arange(1, 16) - 8) * LSB + 0.004
    levels = sine_transitions(quantise(tone(83), thresholds), 0.4)
    assert levels == pytest.approx(thresholds, abs=1.5e-3)


@pytest.mark.parametrize("code", [5, 10])
def test_wide_and_narrow_codes_have_their_sign(code):
    thresholds = (np.arange(1, 16) - 8) * LSB
    wide = thresholds.copy()
    wide[code:] += 0.5 * LSB
    wide[code + 1:] -= 0.5 * LSB
    values = dnl(quantise(tone(83), wide), 0.4)
    assert values[code - 1] == pytest.approx(0.5, abs=0.05)
    assert values[code] == pytest.approx(-0.5, abs=0.05)


@pytest.mark.parametrize("first,second", [(4, 11), (11, 4)])
def test_worst_dnl_is_the_largest_in_either_order(first, second):
    thresholds = (np.arange(1, 16) - 8) * LSB
    thresholds[first - 1:] -= 0.15 * LSB
    thresholds[second - 1:] += 0.3 * LSB
    assert worst_dnl(quantise(tone(83), thresholds), 0.4) == pytest.approx(0.29, abs=0.03)


def test_missing_code_reads_minus_one():
    thresholds = (np.arange(1, 16) - 8) * LSB
    thresholds[6] = thresholds[7]
    values = dnl(quantise(tone(83), thresholds), 0.4)
    assert values[6] == pytest.approx(-1.0, abs=1e-9)
    assert abs(worst_dnl(quantise(tone(83), thresholds), 0.4)) > 0.25


# ------------------------------------------------------------------ bad records
@pytest.mark.parametrize("record", [
    np.full(SAMPLES, np.nan),
    np.arange(SAMPLES) % 17,
    -np.ones(SAMPLES, dtype=int),
    np.ones(10, dtype=int),
    np.full(SAMPLES, 2.5),
])
def test_garbled_record_fails(record):
    with pytest.raises(MeasurementError):
        enob(record, 821, LSB)
    with pytest.raises(MeasurementError):
        dnl(record, 0.4)
