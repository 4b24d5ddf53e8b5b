# ==============================================================================
# test_kick.py    decision-dependent kick at the sampling instant
# ==============================================================================

import numpy as np
import pytest

from conftest import TCLK, clock_wave, time_grid
from waktrim.kick import (SIGNALS, TRIPS, kick_figures, measure_kick, read_schedule,
                          trip_level)
from waktrim.tables import MeasurementError

DELAY = 0.3e-9
FIRST = 2
LEVELS = np.array([-0.025, -0.025, -0.4, 0.4, -0.4, 0.325, 0.4, 0.325, -0.325, -0.4,
                   -0.325, -0.175, -0.025, 0.125, -0.025, -0.175])
CORE_SWING = 0.3


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def kick_record(reference_kick=None, input_kick=None, ladder_slope=0.0,
                regeneration_spike=0.0, flipped=()):
    """Kick bench record of 15 slices with known kicks.

    A slice's reference difference moves by reference_kick[k] and its input
    by input_kick[k] when the slice decided high on the edge before. The
    ladder follows the present input level by ladder_slope, which is not a
    kick. regeneration_spike moves every reference with the new decision
    from just after each sampling instant until 0.75 periods later. flipped lists (trip, edge) decisions that are
    inverted against the input.
    """
    reference_kick = reference_kick or {}
    input_kick = input_kick or {}
    count = LEVELS.size
    stop = DELAY + (count - 0.2) * TCLK
    time = time_grid(stop, TCLK / 40, TCLK, DELAY)

    # input level n holds from 0.25 periods after edge n - 1
    changes = DELAY + (np.arange(1, count) - 0.75) * TCLK
    index = np.searchsorted(changes, time, side="right")
    level = LEVELS[index]
    columns = {"time": time, "vinp": 0.7 + level / 2, "vinm": 0.7 - level / 2}

    for trip in TRIPS:
        skew = 1e-12 * (trip - 8)
        edges = DELAY + skew + TCLK * np.arange(count)
        decisions = (LEVELS > trip_level(trip)).astype(int)
        for edge in flipped:
            if edge[0] == trip:
                decisions[edge[1]] ^= 1

        # decision of the last edge, held from 20 ps after each edge
        last = np.searchsorted(edges + 20e-12, time, side="right") - 1
        previous = np.where(last >= 0, decisions[np.clip(last, 0, None)], 0)
        core = np.where(last >= 0, CORE_SWING * (2 * previous - 1), 0.0)
        # kicks settle after the decision is taken, before the next edge
        settled = np.searchsorted(edges + 0.6 * TCLK, time, side="right") - 1
        before = np.where(settled >= 0, decisions[np.clip(settled, 0, None)], 0)

        ck = clock_wave(time, TCLK, DELAY + skew)
        vref = trip_level(trip) + ladder_slope * level
        vref = vref + reference_kick.get(trip, 0.0) * before
        since = time - edges[np.clip(last, 0, None)]
        window = (last >= 0) & (since > 25e-12) & (since < 0.75 * TCLK)
        vref = vref + regeneration_spike * window * (2 * previous - 1)
        vin = level + input_kick.get(trip, 0.0) * before
        columns[f"ck{trip}"] = ck
        columns[f"vrp{trip}"] = 0.7 + vref / 2
        columns[f"vrm{trip}"] = 0.7 - vref / 2
        columns[f"vip{trip}"] = 0.7 + vin / 2
        columns[f"vim{trip}"] = 0.7 - vin / 2
        columns[f"core{trip}"] = core
    return columns


def figures(columns):
    kicks, wrong = measure_kick(columns, TCLK, FIRST, LEVELS)
    return dict(kick_figures(kicks, wrong))


# ------------------------------------------------------------------------------
# Known kicks
# ------------------------------------------------------------------------------

def test_no_kick():
    result = figures(kick_record())
    assert result["kick_mv"] == pytest.approx(0, abs=1e-9)
    assert result["wrong_decisions"] == 0


@pytest.mark.parametrize("kicks, trip", [({3: 0.4e-3, 11: 0.7e-3}, 11),
                                         ({3: 0.7e-3, 11: 0.4e-3}, 3)])
def test_reference_kick_worst_slice(kicks, trip):
    result = figures(kick_record(reference_kick=kicks))
    assert result["kick_mv"] == pytest.approx(0.7, rel=1e-6)
    assert result["reference_kick_mv"] == pytest.approx(0.7, rel=1e-6)
    assert result["input_kick_mv"] == pytest.approx(0, abs=1e-9)
    assert result["kick_trip"] == trip


def test_input_kick_counts():
    result = figures(kick_record(input_kick={15: 1.3e-3}))
    assert result["kick_mv"] == pytest.approx(1.3, rel=1e-6)
    assert result["input_kick_mv"] == pytest.approx(1.3, rel=1e-6)
    assert result["kick_trip"] == 15


def test_input_and_reference_kicks_that_cancel():
    # An input kick that the reference follows leaves the decision alone
    result = figures(kick_record(input_kick={6: 2e-3}, reference_kick={6: 2e-3}))
    assert result["kick_mv"] == pytest.approx(0, abs=1e-9)
    assert result["reference_kick_mv"] == pytest.approx(2, rel=1e-6)


def test_ladder_movement_with_input_is_not_kick():
    result = figures(kick_record(ladder_slope=0.02))
    assert result["kick_mv"] == pytest.approx(0, abs=1e-9)


def test_regeneration_after_sampling_is_not_kick():
    # A reference that moves with the decision between sampling instants
    # leaves the decision alone, and a read at CK falling would see it
    result = figures(kick_record(regeneration_spike=5e-3))
    assert result["kick_mv"] == pytest.approx(0, abs=1e-9)


def test_wrong_decision_is_counted():
    result = figures(kick_record(flipped=[(5, 6)]))
    assert result["wrong_decisions"] == 1


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_truncated_record():
    columns = kick_record()
    keep = columns["time"] < DELAY + 14.5 * TCLK
    with pytest.raises(MeasurementError, match="15 sampling edges, the schedule has 16"):
        measure_kick({name: column[keep] for name, column in columns.items()},
                     TCLK, FIRST, LEVELS)


def test_undecided_core():
    columns = kick_record()
    window = (columns["time"] > DELAY + 4.3 * TCLK) & (columns["time"] < DELAY + 4.7 * TCLK)
    columns["core9"] = np.where(window, 0.01, columns["core9"])
    with pytest.raises(MeasurementError, match="trip 9: edge 4 is undecided"):
        measure_kick(columns, TCLK, FIRST, LEVELS)


def test_schedule_that_does_not_match_the_input():
    levels = LEVELS.copy()
    levels[7] = 0.375
    with pytest.raises(MeasurementError, match="edge 7"):
        measure_kick(kick_record(), TCLK, FIRST, levels)


def test_wrong_clock_period():
    with pytest.raises(MeasurementError, match="period"):
        measure_kick(kick_record(), 2.5e-9, FIRST, LEVELS)


def test_schedule_without_own_decision_change():
    # From edge 8 on, no previous input lies above trip 15
    with pytest.raises(MeasurementError, match="trip 15: no pair"):
        measure_kick(kick_record(), TCLK, 8, LEVELS)


@pytest.mark.parametrize("text, message", [
    ("tclk 2e-9\nfirst 2\n", "one 'levels' line"),
    ("tclk 2e-9\nlevels 0.1 0.2 0.3\n", "first"),
    ("tclk 2e-9\nfirst 2\nlevels 0.1 x 0.3\n", "not a number"),
    ("tclk 2e-9\nfirst 9\nlevels 0.1 0.2 0.3\n", "out of range"),
    ("tclk -2e-9\nfirst 1\nlevels 0.1 0.2 0.3\n", "positive"),
])
def test_schedule_garbled(tmp_path, text, message):
    (tmp_path / "kick.par").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_schedule(tmp_path / "kick.par")


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

@pytest.fixture
def kick_folder(tmp_path, table_writer, par_writer):
    table_writer(tmp_path / "kick.dat", kick_record(reference_kick={2: 0.5e-3}))
    par_writer(tmp_path / "kick.par", [f"tclk {TCLK}", f"first {FIRST}",
                                       "levels " + " ".join(f"{v:g}" for v in LEVELS)])
    return tmp_path


def test_kick_post(kick_folder, run_script, figures_of):
    result = run_script("kick_post.py", kick_folder)
    assert result.returncode == 0, result.stderr
    figures_printed = figures_of(result.stdout)
    assert figures_printed["kick_mv"] == pytest.approx([0.5], rel=1e-4)
    assert figures_printed["kick_trip"] == [2]
    assert figures_printed["wrong_decisions"] == [0]


@pytest.mark.parametrize("missing", ["kick.dat", "kick.par"])
def test_kick_post_missing_file(kick_folder, call_script, missing):
    (kick_folder / missing).unlink()
    result = call_script("kick_post.py", kick_folder)
    assert result.returncode != 0 and result.stdout == ""
    assert missing in result.stderr


def test_kick_post_missing_column(kick_folder, call_script, table_writer):
    columns = kick_record()
    del columns["vrm12"]
    table_writer(kick_folder / "kick.dat", columns)
    result = call_script("kick_post.py", kick_folder)
    assert result.returncode != 0 and "vrm12" in result.stderr


def test_columns_cover_every_slice():
    assert len(SIGNALS) * len(TRIPS) + 3 == len(kick_record())
