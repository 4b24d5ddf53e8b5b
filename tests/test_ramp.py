# ==============================================================================
# test_ramp.py    ramp sampling, codes, transitions and power
# ==============================================================================

import numpy as np
import pytest

from waktrim.power import mean_over
from waktrim.ramp import LSB, bubble_count, measure_ramp, ramp_figures, sample_ramp
from waktrim.tables import MeasurementError

IDEAL = (np.arange(1, 16) - 8) * LSB
# Known offsets in LSB, unequal and of both signs
OFFSETS = np.array([0.1, -0.2, 0.3, -0.05, 0.0, 0.15, -0.3, 0.22,
                    -0.12, 0.05, 0.4, -0.4, 0.08, -0.18, 0.27])
LEVELS = IDEAL + OFFSETS * LSB


def step_midpoint(inputs, level):
    above = inputs[inputs > level].min()
    below = inputs[inputs <= level].max()
    return 0.5 * (above + below)


@pytest.fixture
def record(ramp):
    return ramp(LEVELS)


def test_sampling_edges_and_inputs(record):
    columns, params, inputs = record
    edges, instants, sampled, bits = sample_ramp(columns, **params, latency=1.6)
    assert sampled.size == 128
    assert sampled == pytest.approx(inputs, abs=1e-9)
    assert np.array_equal(bits, (inputs[:, None] > LEVELS[None, :]).astype(int))


def test_transition_levels(record):
    columns, params, inputs = record
    result = measure_ramp(columns, **params)
    expected = np.array([step_midpoint(inputs, level) for level in LEVELS])
    assert result.levels == pytest.approx(expected, abs=1e-9)
    assert result.errors_lsb == pytest.approx(np.abs(expected - IDEAL) / LSB, abs=1e-7)
    assert np.max(np.abs(result.levels - LEVELS)) <= 0.85 / 127 / 2 + 1e-9
    assert result.codes_seen == 16
    assert result.bubbles == 0
    assert np.array_equal(result.codes, np.searchsorted(LEVELS, inputs))


def test_wrong_latency_moves_every_level(record):
    # A read one period early takes the previous sample's bits, which moves
    # every transition by one ramp step (about 0.13 LSB).
    columns, params, inputs = record
    right = sample_ramp(columns, **params, latency=1.6)[3]
    early = sample_ramp(columns, **params, latency=0.6)[3]
    assert np.array_equal(right, (inputs[:, None] > LEVELS[None, :]).astype(int))
    assert np.array_equal(early[1:128], right[:127])


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------

def test_latency_found_from_marker(record):
    columns, params, _ = record
    result = measure_ramp(columns, **params)
    assert result.latency == pytest.approx(1.6, abs=0.05)
    assert dict(ramp_figures(result))["latency_cycles"] == result.latency


def test_latency_off_by_one_period(ramp):
    # The transitions stay right because the read follows the latency, but
    # the latency figure moves by a whole period
    columns, params, inputs = ramp(LEVELS, latency=2.6)
    result = measure_ramp(columns, **params)
    assert result.latency == pytest.approx(2.6, abs=0.05)
    assert result.levels == pytest.approx([step_midpoint(inputs[:-1], level) for level in LEVELS],
                                          abs=1e-9)
    columns, params, _ = ramp(LEVELS, latency=0.6)
    assert measure_ramp(columns, **params).latency == pytest.approx(0.6, abs=0.05)


def test_latency_is_last_bit(record):
    # One bit slow by a fifth of a period sets the word's latency
    columns, params, _ = record
    time = columns["time"]
    slow = np.interp(time - 0.2 * params["tclk"], time, columns["dout5"])
    columns["dout5"] = slow
    assert measure_ramp(columns, **params).latency == pytest.approx(1.8, abs=0.05)


def test_latency_one_gigasample(ramp):
    columns, params, _ = ramp(LEVELS, period=1e-9, latency=1.7)
    assert measure_ramp(columns, **params).latency == pytest.approx(1.7, abs=0.05)


def test_no_marker(record):
    columns, params, _ = record
    time = columns["time"]
    early = time < 3.3 * params["tclk"]
    columns["vinp"][early] = 0.7 - 0.2125
    columns["vinm"][early] = 0.7 + 0.2125
    with pytest.raises(MeasurementError, match="marker"):
        measure_ramp(columns, **params)


def test_marker_word_missing(record):
    columns, params, _ = record
    columns["dout9"] = np.where(columns["time"] < 12e-9, 0.0, columns["dout9"])
    with pytest.raises(MeasurementError, match="dout9 stays low"):
        measure_ramp(columns, **params)


def test_marker_bit_stuck_high(record):
    columns, params, _ = record
    columns["dout3"] = np.where(columns["time"] < 12e-9, 1.2, columns["dout3"])
    with pytest.raises(MeasurementError, match="dout3 does not fall"):
        measure_ramp(columns, **params)


def test_settle_skips_leading_periods(record):
    columns, params, _ = record
    edges, instants, _, _ = sample_ramp(columns, **params, latency=1.6)
    assert instants[0] == pytest.approx(edges[3], abs=1e-15)
    edges, later, _, _ = sample_ramp(columns, params["tclk"], 5, 1.6)
    assert later[0] == pytest.approx(edges[5], abs=1e-15)
    assert later.size == 126


def test_one_gigasample_ramp(ramp):
    columns, params, inputs = ramp(LEVELS, period=1e-9)
    assert params["tclk"] == 1e-9
    result = measure_ramp(columns, **params)
    assert result.codes_seen == 16
    assert result.levels == pytest.approx([step_midpoint(inputs, level) for level in LEVELS],
                                          abs=1e-9)


def test_falling_ramp_gives_same_levels(ramp):
    columns, params, _ = ramp(LEVELS)
    rising = measure_ramp(columns, **params).levels
    columns, params, inputs = ramp(LEVELS, falling=True)
    assert inputs[0] > inputs[-1]
    assert measure_ramp(columns, **params).levels == pytest.approx(rising, abs=1e-9)


def test_bubbles_counted_per_word():
    bits = np.array([[1, 1, 1, 0, 0],
                     [1, 0, 1, 0, 0],
                     [0, 1, 1, 1, 1],
                     [1, 1, 0, 0, 1],
                     [0, 0, 0, 0, 0]])
    assert bubble_count(bits) == 3


def test_bubble_in_record(ramp):
    # Trip 9 below trip 8: every word between the two levels has a bubble
    levels = LEVELS.copy()
    levels[8] = -0.1
    columns, params, inputs = ramp(levels)
    result = measure_ramp(columns, **params)
    expected = np.count_nonzero((inputs > levels[8]) & (inputs <= levels[7]))
    assert expected > 5
    assert result.bubbles == expected


def test_missing_transition(ramp):
    columns, params, _ = ramp(LEVELS)
    # Flat after the marker has passed, so the marker still finds its word
    columns["dout12"] = np.where(columns["time"] > 10e-9, 0.0, columns["dout12"])
    with pytest.raises(MeasurementError, match="trip 12: missing transition"):
        measure_ramp(columns, **params)


def test_missing_code(ramp):
    # Trips 4 and 5 at one level leave out code 4
    levels = LEVELS.copy()
    levels[4] = levels[3]
    columns, params, _ = ramp(levels)
    assert measure_ramp(columns, **params).codes_seen == 15


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_each_pin(record, ramp_power):
    columns, params, _ = record
    result = measure_ramp(columns, **params)
    for pin, expected in ramp_power.items():
        assert 1e3 * result.power[pin] == pytest.approx(expected, rel=1e-6)
    figures = dict(ramp_figures(result))
    total = sum(ramp_power.values())
    assert figures["power_mw"] == pytest.approx(total, rel=1e-6)
    assert figures["power_ref_mw"] == pytest.approx(ramp_power["vrefp"] + ramp_power["vrefn"],
                                                    rel=1e-6)
    assert figures["power_dvdd_mw"] == pytest.approx(ramp_power["dvdd"], rel=1e-6)
    assert figures["power_bias_mw"] == pytest.approx(0.03, rel=1e-6)


def test_mean_is_time_weighted():
    # Dense points on a short pulse must not weigh more than their time
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)])
    values = np.where(time <= 1e-9, 1.0, 3.0)
    expected = (1.0 * 1e-9 + 2.0 * 0.1e-9 + 3.0 * 0.9e-9) / 2e-9
    assert mean_over(time, values, 0, 2e-9) == pytest.approx(expected, rel=1e-9)
    assert mean_over(time, values, 1.5e-9, 2e-9) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        mean_over(time, values, 0, 3e-9)


def test_reversed_supply_current(record):
    columns, params, _ = record
    columns["i_avdd"] = -columns["i_avdd"]
    with pytest.raises(MeasurementError, match="sign"):
        measure_ramp(columns, **params)


def test_figure_lines(record):
    columns, params, _ = record
    names = [name for name, _ in ramp_figures(measure_ramp(columns, **params))]
    assert names.count("transition_error_lsb") == 15
    assert names.count("codes_seen") == 1
    assert {"bubbles", "power_mw", "power_avdd_mw", "power_dvdd_mw", "power_ref_mw",
            "power_bias_mw"} <= set(names)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_clock_period_must_match(record):
    columns, params, _ = record
    with pytest.raises(MeasurementError, match="does not match"):
        measure_ramp(columns, 1e-9, params["settle"])


def test_flat_clock(record):
    columns, params, _ = record
    columns["ck"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(MeasurementError, match="does not toggle"):
        measure_ramp(columns, **params)


def test_settle_past_record(record):
    columns, params, _ = record
    with pytest.raises(MeasurementError, match="sampling edges"):
        measure_ramp(columns, params["tclk"], 200)
