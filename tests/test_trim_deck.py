# ==============================================================================
# test_trim_deck.py    trim bench decks, searches and record joining
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench  # noqa: E402
from waktrim import MeasurementError  # noqa: E402
from waktrim import decks  # noqa: E402

CELL = 30e-3 / 256


def instances(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("XS")]


def centres(deck):
    return {name: float(value) for name, value in
            re.findall(r"^\.param vd(\w+)=(\S+)$", deck, re.M)}


def flat(trip, value):
    return [value] * 16


# ------------------------------------------------------------------ decks
@pytest.mark.parametrize("trip, references", [(1, ["t1", "t15"]), (8, ["t8", "t8"]),
                                              (15, ["t15", "t1"])])
def test_half_deck_holds_half_a_trip(trip, references):
    deck = trim_bench.half_deck(trip, range(8, 16), flat(trip, trim_bench.LEVEL[trip]),
                                trim_bench.FINE_SPAN, trim_bench.FINE_POINTS,
                                "header.spice", "cells.spice")
    slices = instances(deck)
    assert [words[0] for words in slices] == [f"XS{trip}c{code}" for code in range(8, 16)]
    assert all(words[3:5] == references for words in slices)
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert f"> trim_{trip}_8.dat" in deck and f"> trim_{trip}_8.par" in deck
    assert "repeat 5" in deck
    assert f"let low = mid - {16 * CELL:.10g}" in deck


def test_code_pins_are_lsb_first():
    level = flat(8, 0.0)
    words = instances(trim_bench.half_deck(8, range(0, 8), level, 0.01, 5, "h", "n"))
    assert words[1][6:10] == ["hi", "0", "0", "0"]
    assert words[5][6:10] == ["hi", "0", "hi", "0"]
    words = instances(trim_bench.half_deck(8, range(8, 16), level, 0.01, 5, "h", "n"))
    assert words[0][6:10] == ["0", "0", "0", "hi"]


def test_end_deck_holds_codes_0_and_15_of_every_trip():
    deck = trim_bench.end_deck((1, 8, 15), "h", "n")
    assert [words[0] for words in instances(deck)] == ["XS1c0", "XS1c15", "XS8c0", "XS8c15",
                                                       "XS15c0", "XS15c15"]
    values = centres(deck)
    assert values["1c0"] == pytest.approx(-0.35 + 7.5 * 4.5e-3)
    assert values["15c15"] == pytest.approx(0.35 - 7.5 * 4.5e-3)
    assert "repeat 7" in deck and "let low = mid - 0.064" in deck
    assert "let mid[5] = 0.31625" in deck
    assert 'echo "15 15 $&value $&latch" >> trim_ends.dat' in deck


def test_trip_levels_against_their_own_taps():
    assert "let taps = v(t1)[0] - v(t15)[0]" in trim_bench.end_deck((1,), "h", "n")
    assert "let taps = v(t15)[0] - v(t1)[0]" in trim_bench.end_deck((15,), "h", "n")
    assert 'echo "trip_v_8 0"' in trim_bench.end_deck((8,), "h", "n")


def test_windows_sit_on_the_grid_of_the_earlier_bisection():
    # 7.53 cells above code 3's grid origin rounds to 8 cells; a grid twice as
    # fine or laid from the trip level alone would give another centre
    origin = -0.35 + 4.5 * 4.5e-3
    assert trim_bench.on_grid(1, 3, origin + 7.53 * CELL) == pytest.approx(origin + 8 * CELL)
    assert trim_bench.on_grid(1, 3, origin - 7.4 * CELL) == pytest.approx(origin - 7 * CELL)
    predicted = [origin + 2e-3] * 16
    deck = trim_bench.half_deck(1, range(0, 8), predicted, trim_bench.FINE_SPAN, 5, "h", "n")
    assert centres(deck)["1c3"] == pytest.approx(origin + 17 * CELL)


# ------------------------------------------------------------------ fake runs
def bisect(centre, span, points, threshold):
    low, high, middle, rows = centre - span, centre + span, centre, []
    for _ in range(points):
        decided = middle > threshold
        rows.append((middle, 1.1 if decided else -1.1))
        low, high = (low, middle) if decided else (middle, high)
        middle = 0.5 * (low + high)
    return rows


def fake_ngspice(levels, runs):
    """Stand-in for ngspice that bisects each slice of a deck against levels."""
    def run(folder, name, text, outputs):
        runs.append(name)
        span = float(re.search(r"^let low = mid - (\S+)$", text, re.M).group(1))
        points = int(re.search(r"^repeat (\d+)$", text, re.M).group(1))
        units = re.findall(r"^\.param vd(\d+)c(\d+)=(\S+)$", text, re.M)
        trips = sorted({int(trip) for trip, _, _ in units})
        par = ["tclk 2e-09", "dvdd 1.2"] + [f"trip_v_{trip} {trim_bench.LEVEL[trip]}"
                                            for trip in trips]
        (folder / f"{name}.par").write_text("\n".join(par) + "\n")
        rows = ["trip code vin l1"]
        for trip, code, centre in units:
            for vin, l1 in bisect(float(centre), span, points, levels[int(trip)][int(code)]):
                rows.append(f"{trip} {code} {vin:.12g} {l1}")
        (folder / f"{name}.dat").write_text("\n".join(rows) + "\n")
    return run


def dac_levels(step, offset=-2.5e-3, bow=0.0, trips=(1, 8, 15)):
    """Thresholds by code, with the ends bent away from the line by bow."""
    u = (7.5 - np.arange(16)) / 7.5
    return {trip: trim_bench.LEVEL[trip] + offset + 7.5 * step * u + bow * (u ** 3 - u)
            for trip in trips}


@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    def start(levels, words=()):
        runs = []
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
        monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
        monkeypatch.setattr(trim_bench, "spiceinit", lambda folder: None)
        monkeypatch.setattr(decks, "ngspice", fake_ngspice(levels, runs))
        trim_bench.main(list(words))
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            name, _, value = line.partition(" = ")
            figures.setdefault(name, []).append(float(value))
        return figures, runs
    return start


def test_fine_search_finds_every_step(bench):
    levels = dac_levels(4.0e-3, bow=0.6e-3)
    figures, runs = bench(levels)
    assert runs == ["trim_ends", "trim_1_0", "trim_1_8", "trim_8_0", "trim_8_8",
                    "trim_15_0", "trim_15_8"]
    expected = np.concatenate([1e3 * (levels[trip][:-1] - levels[trip][1:]) for trip in (1, 8, 15)])
    assert figures["step_mv"] == pytest.approx(expected, abs=1e3 * CELL)
    assert figures["bracket_mv"] == [pytest.approx(1e3 * CELL, abs=1e-5)]
    assert figures["wide_halves"] == [0]


@pytest.mark.parametrize("step", [3.0e-3, 5.0e-3, 6.0e-3, 10.0e-3])
def test_steps_of_3_to_10_mv_are_measured(bench, step):
    figures, _ = bench(dac_levels(step, offset=4e-3, trips=(15,)), words=["15"])
    assert figures["step_mv"] == pytest.approx([1e3 * step] * 15, abs=1e3 * CELL)


def test_a_bent_half_is_bisected_again_over_30_mv(bench):
    levels = dac_levels(4.2e-3, trips=(8,))
    levels[8][11] -= 3e-3
    figures, runs = bench(levels, words=["8"])
    assert runs == ["trim_ends", "trim_8_0", "trim_8_8", "trim_8_8"]
    steps = figures["step_mv"]
    assert steps[10] == pytest.approx(7.2, abs=1e3 * CELL)
    assert steps[11] == pytest.approx(1.2, abs=1e3 * CELL)
    assert figures["wide_halves"] == [1]


def test_the_trim_bench_stops_on_a_step_it_cannot_bracket(bench):
    with pytest.raises(MeasurementError, match="trip 15 code 0: no bracket within"):
        bench(dac_levels(13e-3, offset=3e-3, trips=(15,)), words=["15"])
    with pytest.raises(MeasurementError, match="trip 1 code 0: no bracket"):
        bench(dac_levels(-4e-3, trips=(1,)), words=["1"])


def test_a_code_beyond_the_wide_window_fails(bench):
    levels = dac_levels(4.0e-3, trips=(1,))
    levels[1][4] += 35e-3
    with pytest.raises(MeasurementError, match="trip 1 code 4: no bracket"):
        bench(levels, words=["1"])


# ------------------------------------------------------------------ records
def write_deck(folder, name, trip, tap, rows):
    (folder / f"{name}.par").write_text(f"tclk 2e-09\ndvdd 1.2\ntrip_v_{trip} {tap}\n")
    lines = ["trip code vin l1"] + [f"{trip} {code} {vin} {l1}" for code, vin, l1 in rows]
    (folder / f"{name}.dat").write_text("\n".join(lines) + "\n")


def test_deck_thresholds_known(tmp_path):
    write_deck(tmp_path, "trim_1_0", 1, -0.35, [(0, -0.31, 1.1), (0, -0.32, -1.1),
                                                 (0, -0.315, 1.1), (1, -0.33, 1.1),
                                                 (1, -0.34, 1.1)])
    found = trim_bench.deck_thresholds(tmp_path, "trim_1_0")
    assert found[1, 0] == pytest.approx(-0.3175)
    assert found[1, 1] is None


def test_deck_thresholds_fail_on_bad_records(tmp_path):
    with pytest.raises(MeasurementError, match="trim_1_0.par is missing"):
        trim_bench.deck_thresholds(tmp_path, "trim_1_0")
    write_deck(tmp_path, "trim_1_0", 1, -0.35, [(0, -0.31, 0.2)])
    with pytest.raises(MeasurementError, match="trip 1 code 0: first latch undecided"):
        trim_bench.deck_thresholds(tmp_path, "trim_1_0")
    write_deck(tmp_path, "trim_1_0", 1, -0.35, [(0, -0.31, -1.1), (0, -0.32, 1.1)])
    with pytest.raises(MeasurementError, match="inconsistent"):
        trim_bench.deck_thresholds(tmp_path, "trim_1_0")
    write_deck(tmp_path, "trim_1_0", 1, -0.35, [(0, "-0.3x1", 1.1)])
    with pytest.raises(MeasurementError, match="trim_1_0.dat"):
        trim_bench.deck_thresholds(tmp_path, "trim_1_0")


def test_line_through_the_ends():
    ends = {(1, 0): -0.31, (1, 15): -0.37, (15, 0): 0.39, (15, 15): 0.33}
    lines = trim_bench.predicted_levels(ends, (1, 15))
    assert lines[1][5] == pytest.approx(-0.33)
    assert lines[15][15] == pytest.approx(0.33)
    with pytest.raises(MeasurementError, match="trip 15 code 15: no bracket"):
        trim_bench.predicted_levels({**ends, (15, 15): None}, (1, 15))
    with pytest.raises(MeasurementError, match="trip 8 code 0"):
        trim_bench.predicted_levels(ends, (1, 8))


def test_decks_at_once():
    assert trim_bench.decks_at_once(6, {}) == 6
    assert trim_bench.decks_at_once(6, {"TRIM_DECKS": "2"}) == 2
    assert trim_bench.decks_at_once(1, {"TRIM_DECKS": "3"}) == 1
    for text in ("0", "two"):
        with pytest.raises(MeasurementError, match="TRIM_DECKS"):
            trim_bench.decks_at_once(6, {"TRIM_DECKS": text})


def test_merge_joins_decks_in_order(tmp_path):
    write_deck(tmp_path, "trim_15_0", 15, 0.349, [(0, 0.38, 1.1)])
    write_deck(tmp_path, "trim_1_0", 1, -0.351, [(0, -0.31, -1.1), (1, -0.32, 1.1)])
    write_deck(tmp_path, "trim_1_8", 1, -0.351, [(8, -0.35, 1.1)])
    trim_bench.merge(tmp_path, ["trim_1_0", "trim_1_8", "trim_15_0"])
    params = (tmp_path / "trim.par").read_text().split()
    assert params == ["tclk", "2e-09", "dvdd", "1.2", "trip_v_1", "-0.351", "trip_v_15", "0.349"]
    rows = (tmp_path / "trim.dat").read_text().splitlines()
    assert rows == ["trip code vin l1", "1 0 -0.31 -1.1", "1 1 -0.32 1.1", "1 8 -0.35 1.1",
                    "15 0 0.38 1.1"]


def test_merge_fails_on_a_missing_or_headless_record(tmp_path):
    write_deck(tmp_path, "trim_1_0", 1, -0.351, [(0, -0.31, -1.1)])
    with pytest.raises(MeasurementError, match="trim_8_0.par is missing"):
        trim_bench.merge(tmp_path, ["trim_1_0", "trim_8_0"])
    write_deck(tmp_path, "trim_8_0", 8, 0.0, [(0, 0.03, 1.1)])
    (tmp_path / "trim_8_0.dat").write_text("8 0 0.03 1.1\n")
    with pytest.raises(MeasurementError, match="trim_8_0.dat: no header"):
        trim_bench.merge(tmp_path, ["trim_1_0", "trim_8_0"])


def test_merge_fails_on_halves_that_disagree(tmp_path):
    write_deck(tmp_path, "trim_1_0", 1, -0.351, [(0, -0.31, -1.1)])
    write_deck(tmp_path, "trim_1_8", 1, -0.352, [(8, -0.35, 1.1)])
    with pytest.raises(MeasurementError, match="trip_v_1 -0.352 against -0.351"):
        trim_bench.merge(tmp_path, ["trim_1_0", "trim_1_8"])
    write_deck(tmp_path, "trim_1_8", 1, -0.351, [(8, -0.35, 1.1)])
    trim_bench.merge(tmp_path, ["trim_1_8", "trim_1_0"])
