# ==============================================================================
# test_model.py    model parameters from block runs, and model records
# ==============================================================================

import math

import numpy as np
import pytest

from waktrim import MeasurementError
from waktrim.model import (SLICES, balance_levels, dac_parameters, instance_parameters,
                           ladder_trips, quadratic_root, read_records, regeneration)

GAIN = 1.8


# ------------------------------------------------------------------ balance
def test_balance_levels_of_known_slices():
    delta = np.arange(-0.025, 0.0251, 0.0025)
    shifts = np.array([-0.0123, 0.0, 0.0171])
    outputs = np.tanh((delta[:, None] - shifts[None, :]) / 0.06) * 0.3
    assert balance_levels(delta, outputs) == pytest.approx(shifts, abs=5e-5)


def test_balance_outside_the_sweep_fails():
    delta = np.arange(-0.025, 0.0251, 0.0025)
    outputs = (delta[:, None] - np.array([0.0, 0.04])[None, :]) * GAIN
    with pytest.raises(MeasurementError, match="slice 1"):
        balance_levels(delta, outputs)


def test_quadratic_root_of_a_curved_core():
    points = np.array([-0.008, 0.0, 0.008]) + 0.35
    values = 0.3 * np.tanh((points - 0.35 - 0.0042) / 0.06)
    assert quadratic_root(points, values) - 0.35 == pytest.approx(0.0042, abs=2e-5)


def test_quadratic_root_needs_three_finite_points():
    with pytest.raises(MeasurementError):
        quadratic_root([0.0, 0.001, 0.002], [0.1, np.nan, 0.2])


# ------------------------------------------------------------------ DAC and CAL
def linear_slices(offset, weights, cal_error):
    """Balance inputs and CAL outputs of slices that obey the model's equations."""
    code0 = offset
    single = offset[:, None] + weights
    cal0 = -GAIN * (offset + cal_error)
    cal_bits = cal0[:, None] - GAIN * weights
    return code0, single, np.column_stack([cal0, cal_bits])


def test_dac_parameters_recover_known_values():
    offset = np.array([0.031, 0.036, 0.029])
    weights = np.array([[-0.004, -0.0085, -0.0165, -0.034]] * 3)
    cal_error = np.array([0.005, -0.002, 0.0])
    found = dac_parameters(*linear_slices(offset, weights, cal_error))
    assert found[0] == pytest.approx(offset)
    assert found[1] == pytest.approx(weights)
    assert found[2] == pytest.approx(cal_error, abs=1e-12)


def test_dac_with_reversed_polarity_fails():
    offset = np.array([0.031])
    weights = -np.array([[-0.004, -0.0085, -0.0165, -0.034]])
    with pytest.raises(MeasurementError):
        dac_parameters(*linear_slices(offset, weights, np.array([0.0])))


# ------------------------------------------------------------------ regeneration
def timing_table(overdrive, tau, delay=0.5e-9, dvdd=1.2):
    time = np.arange(0, 2.6e-9, 2e-12)
    clock = dvdd * (((time - 1e-9) % 2e-9) < 1e-9) * (time >= 1e-9)
    rise, fall = 1e-9 + delay, 2e-9 + delay
    core_clock = dvdd * ((time >= rise) & (time < fall))
    core = np.where(time < rise, GAIN * overdrive, GAIN * overdrive * np.exp((time - rise) / tau))
    return {"time": time, "clock": clock, "core_clock": core_clock, "core": np.minimum(core, 0.45)}


@pytest.mark.parametrize("order", [1, -1])
def test_regeneration_of_a_known_latch(order):
    tau = 40e-12
    runs = [(o, timing_table(o, tau)) for o in (0.02, 0.06)][::order]
    result = regeneration(runs, 1.2)
    assert result["tau"] == pytest.approx(0.040, rel=0.03)
    assert result["delay"] == pytest.approx(0.5, abs=0.01)
    assert result["avail"] == pytest.approx(1.0, abs=0.01)
    expected = 1e9 * tau * math.log(0.2 / (GAIN * 5e-3))
    assert result["resolve5"] == pytest.approx(expected, rel=0.03)


def test_regeneration_below_threshold_fails():
    runs = [(-0.001, timing_table(0.02, 40e-12)), (0.06, timing_table(0.06, 40e-12))]
    with pytest.raises(MeasurementError):
        regeneration(runs, 1.2)


# ------------------------------------------------------------------ instances
def measured_slices():
    trips = np.arange(SLICES) // 2 + 1
    return {"offset": 0.033 + 0.0001 * (trips - 8) ** 2, "cal_error": np.zeros(SLICES),
            "weights": np.tile([-0.0042, -0.0084, -0.0168, -0.0336], (SLICES, 1)),
            "dynamic_trips": np.array([1, 8, 15]), "dynamic": np.array([0.001, 0.0, 0.001]),
            "kappa": 1.0}


def test_nominal_instance_is_the_measured_one():
    measured = measured_slices()
    sets, _ = instance_parameters(measured, 1, seed=3, random=False)
    assert sets[0]["offset"][14] == pytest.approx(measured["offset"][14])
    assert sets[0]["offset"][0] == pytest.approx(measured["offset"][0] + 0.001)


def test_kappa_scales_the_steps_about_code_8():
    measured = measured_slices()
    measured["kappa"] = 1.2
    instance = instance_parameters(measured, 1, seed=3, random=False)[0][0]
    code8 = instance["offset"] + instance["weights"][:, 3]
    assert code8[14] == pytest.approx(measured["offset"][14] + measured["weights"][14, 3])
    assert instance["weights"][14] == pytest.approx(1.2 * measured["weights"][14])


def test_random_instances_spread_by_the_residual():
    measured = measured_slices()
    measured["offset"] = measured["offset"] + 0.003 * np.tile([1.0, -1.0], SLICES // 2)
    measured["dynamic"] = np.array([0.0, 0.002, 0.0])
    sets, spread = instance_parameters(measured, 400, seed=5)
    draws = np.array([s["offset"] for s in sets])
    assert spread["offset_sigma"] == pytest.approx(0.003, rel=0.1)
    assert spread["dynamic_sigma"] == pytest.approx(np.std([0.0, 0.002, 0.0], ddof=1))
    total = np.hypot(spread["offset_sigma"], spread["dynamic_sigma"])
    assert np.std(draws - draws.mean(axis=0)) == pytest.approx(total, rel=0.1)


# ------------------------------------------------------------------ records
def record_text(codes="0123456789abcdef" * 256, search=None):
    search = search or ("unit 0 sel 0001 code_a 888888888888888 code_b 000000000000000 "
                        "flag_a 0001 high_a 0000 flag_b 0000 high_b 0000 fail 0000 cycles 309")
    lines = [search] + [f"{state} {cycles} {codes}" for state, cycles in
                        (("after", 83), ("after", 821), ("before", 83), ("before", 821))]
    return "\n".join(lines) + "\n"


def test_records_are_read(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text(record_text())
    units = read_records(path)
    assert units[0]["sel"] == 1 and units[0]["cycles"] == 309
    assert units[0][("before", 821)][:3].tolist() == [0, 1, 2]


@pytest.mark.parametrize("text", [
    record_text(codes="0123456789abcdeg" * 256),
    record_text(codes="0123" * 100),
    record_text(search="unit 0 sel 0001"),
    record_text().replace("before 821", "later 821"),
    "\n".join(record_text().splitlines()[:-1]) + "\n",
])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "records.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_records(tmp_path / "none.txt")


# ------------------------------------------------------------------ ladder
def test_equal_segments_give_the_ideal_trips():
    assert ladder_trips(np.full(16, 50.0)) == pytest.approx((np.arange(1, 16) - 8) * 0.05)


def test_a_long_segment_widens_two_codes():
    segments = np.full(16, 50.0)
    segments[4] = 80.0
    widths = np.diff(ladder_trips(segments))
    wide = np.flatnonzero(widths > 0.055)
    assert wide.tolist() == [3, 10]
