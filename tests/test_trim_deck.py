# ==============================================================================
# test_trim_deck.py    trim bench decks and the joining of their records
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench  # noqa: E402
from waktrim import MeasurementError  # noqa: E402


def instances(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("XS")]


# ------------------------------------------------------------------ decks
@pytest.mark.parametrize("trip, references", [(1, ["t1", "t15"]), (8, ["t8", "t8"]),
                                              (15, ["t15", "t1"])])
def test_deck_holds_half_a_trip(trip, references):
    deck = trim_bench.trim_deck(trip, range(8, 16), "header.spice", "cells.spice")
    slices = instances(deck)
    assert [words[0] for words in slices] == [f"XS{trip}c{code}" for code in range(8, 16)]
    assert all(words[3:5] == references for words in slices)
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert f"> trim_{trip}_8.dat" in deck and f"> trim_{trip}_8.par" in deck
    assert "foreach code 8 9 10 11 12 13 14 15" in deck


def test_code_pins_are_lsb_first():
    words = instances(trim_bench.trim_deck(8, range(0, 8), "h", "n"))
    assert words[1][6:10] == ["hi", "0", "0", "0"]
    assert words[5][6:10] == ["hi", "0", "hi", "0"]
    words = instances(trim_bench.trim_deck(8, range(8, 16), "h", "n"))
    assert words[0][6:10] == ["0", "0", "0", "hi"]


def test_brackets_centre_on_a_4_5_mv_step():
    params = {}
    for codes in trim_bench.HALVES:
        deck = trim_bench.trim_deck(1, codes, "h", "n")
        params.update(line[len(".param "):].split("=") for line in deck.splitlines()
                      if line.startswith(".param vd1c"))
    assert len(params) == 16
    assert float(params["vd1c0"]) == pytest.approx(-0.35 + 7.5 * 4.5e-3)
    assert float(params["vd1c15"]) == pytest.approx(-0.35 - 7.5 * 4.5e-3)
    assert "let centre = -0.35 + (7.5 - 8 - vector(8)) * 0.0045" in deck


def test_trip_levels_against_their_own_taps():
    half = range(0, 8)
    assert "let taps = v(t1)[0] - v(t15)[0]" in trim_bench.trim_deck(1, half, "h", "n")
    assert "let taps = v(t15)[0] - v(t1)[0]" in trim_bench.trim_deck(15, half, "h", "n")
    assert 'echo "trip_v_8 0"' in trim_bench.trim_deck(8, half, "h", "n")


# ------------------------------------------------------------------ records
def write_deck(folder, name, trip, tap, rows):
    (folder / f"{name}.par").write_text(f"tclk 2e-09\ndvdd 1.2\ntrip_v_{trip} {tap}\n")
    lines = ["trip code vin l1"] + [f"{trip} {code} {vin} {l1}" for code, vin, l1 in rows]
    (folder / f"{name}.dat").write_text("\n".join(lines) + "\n")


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
