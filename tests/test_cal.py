# ==============================================================================
# test_cal.py    CAL search codes, kept twin and threshold after trim
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from waktrim.cal import (HIGH_AT_ZERO, NEVER_FLIPS, check_kept, found_code, kept_twin,
                         read_kept, search_codes, trimmed_thresholds)
from waktrim.tables import MeasurementError, read_table

CASES = Path(__file__).resolve().parent / "cases" / "cal"
SEARCH_COLUMNS = ("trip", "twin", "code", "decision")
BISECT_COLUMNS = ("trip", "twin", "code", "x", "decision")

# thresholds of the case record: trip 1 twin B at code 12, trip 15 twin A at code 4
CASE_THRESHOLD = {1: -0.002734375, 15: -0.001171875}
CASE_BRACKET = 0.2 / 2**8


def case_search():
    return read_table(CASES / "cal_search.dat", SEARCH_COLUMNS)


def case_bisect():
    return read_table(CASES / "cal_bisect.dat", BISECT_COLUMNS)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("decisions, code", [
    ([0] * 12 + [1] * 4, 12),
    ([0] + [1] * 15, 1),
    ([0] * 15 + [1], 15),
    ([1] * 16, HIGH_AT_ZERO),
    ([0] * 16, NEVER_FLIPS),
    ([0] * 5 + [1] + [0] * 4 + [1] * 6, 5),
])
def test_found_code(decisions, code):
    assert found_code(decisions) == code


def test_found_code_needs_every_code():
    with pytest.raises(MeasurementError, match="15 codes"):
        found_code([0] * 15)


@pytest.mark.parametrize("code_a, code_b, kept", [
    (7, 3, ("a", 7)),
    (3, 7, ("a", 3)),
    (NEVER_FLIPS, 12, ("b", 12)),
    (HIGH_AT_ZERO, 4, ("b", 4)),
    (HIGH_AT_ZERO, NEVER_FLIPS, ("a", 0)),
    (NEVER_FLIPS, HIGH_AT_ZERO, ("a", 15)),
    (HIGH_AT_ZERO, HIGH_AT_ZERO, ("a", 0)),
    (NEVER_FLIPS, NEVER_FLIPS, ("a", 15)),
])
def test_kept_twin(code_a, code_b, kept):
    assert kept_twin(code_a, code_b) == kept


def test_search_codes_case():
    found = search_codes(case_search())
    assert found == {(1, "a"): NEVER_FLIPS, (1, "b"): 12, (15, "a"): 4, (15, "b"): HIGH_AT_ZERO}


def test_search_codes_row_order_does_not_matter():
    table = case_search()
    reversed_table = {name: column[::-1] for name, column in table.items()}
    assert search_codes(reversed_table) == search_codes(table)


@pytest.mark.parametrize("change, message", [
    (lambda t: t["code"].__setitem__(5, 4), "every code exactly once"),
    (lambda t: t["decision"].__setitem__(3, 0.5), "0 or 1"),
    (lambda t: t["twin"].__setitem__(0, 2), "twin"),
    (lambda t: t["code"].__setitem__(0, 16), "outside"),
    (lambda t: t["trip"].__setitem__(0, 1.5), "not an integer"),
])
def test_search_codes_garbled(change, message):
    table = case_search()
    change(table)
    with pytest.raises(MeasurementError, match=message):
        search_codes(table)


# ------------------------------------------------------------------------------
# Threshold after trim
# ------------------------------------------------------------------------------

def test_trimmed_thresholds_case():
    results = trimmed_thresholds(case_bisect(), search_codes(case_search()))
    assert [(r.trip, r.twin, r.code) for r in results] == [(1, "b", 12), (15, "a", 4)]
    for result in results:
        assert result.threshold_v == pytest.approx(CASE_THRESHOLD[result.trip], abs=1e-9)
        assert result.bracket_v == pytest.approx(CASE_BRACKET, rel=1e-6)


def test_trimmed_threshold_at_wrong_code():
    table = case_bisect()
    table["code"] = np.where(table["trip"] == 1, 11, table["code"])
    with pytest.raises(MeasurementError, match="trip 1: bisection ran at"):
        trimmed_thresholds(table, search_codes(case_search()))


def test_trimmed_threshold_at_wrong_twin():
    table = case_bisect()
    table["twin"] = np.where(table["trip"] == 15, 1, table["twin"])
    with pytest.raises(MeasurementError, match="keeps twin A at code 4"):
        trimmed_thresholds(table, search_codes(case_search()))


def test_trimmed_threshold_missing_trip():
    table = {name: column[case_bisect()["trip"] == 1] for name, column in case_bisect().items()}
    with pytest.raises(MeasurementError, match="bisection covers trips"):
        trimmed_thresholds(table, search_codes(case_search()))


def test_trimmed_threshold_without_bracket():
    table = case_bisect()
    table["decision"] = np.where(table["trip"] == 15, 1.0, table["decision"])
    with pytest.raises(MeasurementError, match="trip 15: no bracket"):
        trimmed_thresholds(table, search_codes(case_search()))


def test_kept_lines_must_match(tmp_path):
    found = search_codes(case_search())
    check_kept(read_kept(CASES / "cal.par"), found)
    text = (CASES / "cal.par").read_text().replace("kept 1 1 12", "kept 1 0 12")
    (tmp_path / "cal.par").write_text(text)
    with pytest.raises(MeasurementError, match="trip 1: deck kept"):
        check_kept(read_kept(tmp_path / "cal.par"), found)


def test_kept_line_garbled(tmp_path):
    (tmp_path / "cal.par").write_text("tclk 2e-9\nkept 1 0.5 12\n")
    with pytest.raises(MeasurementError, match="sel 0 or 1"):
        read_kept(tmp_path / "cal.par")
    (tmp_path / "cal.par").write_text("tclk 2e-9\n")
    with pytest.raises(MeasurementError, match="no 'kept' line"):
        read_kept(tmp_path / "cal.par")


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

@pytest.fixture
def cal_folder(tmp_path):
    for name in ("cal_search.dat", "cal_bisect.dat", "cal.par"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_cal_post(cal_folder, run_script, figures_of):
    result = run_script("cal_post.py", cal_folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["code_t1a"] == [16]
    assert figures["code_t1b"] == [12]
    assert figures["code_t15a"] == [4]
    assert figures["code_t15b"] == [-1]
    assert figures["residual_mv"] == pytest.approx([2.734375, 1.171875], abs=1e-5)
    assert figures["threshold_mv"] == pytest.approx([-2.734375, -1.171875], abs=1e-5)


def test_cal_post_reversed_polarity(cal_folder, call_script, figures_of):
    # Every twin high at code 0, so trip 1 keeps A at code 0 whose threshold
    # lies 40 mV low
    lines = ["trip twin code decision"]
    lines += [f"{trip} {twin} {code} 1" for trip in (1, 15) for twin in (0, 1) for code in range(16)]
    (cal_folder / "cal_search.dat").write_text("\n".join(lines) + "\n")
    (cal_folder / "cal.par").write_text("tclk 2e-09\nkept 1 0 0\nkept 15 0 0\n")
    bisect = ["trip twin code x decision"]
    for trip, threshold in ((1, -0.04), (15, -0.07)):
        for x in (-0.1, 0.1, 0.0, -0.05, -0.025, -0.0375, -0.04375, -0.065, -0.075):
            bisect.append(f"{trip} 0 0 {x} {int(x > threshold)}")
    (cal_folder / "cal_bisect.dat").write_text("\n".join(bisect) + "\n")
    result = call_script("cal_post.py", cal_folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["code_t1b"] == [-1] and figures["code_t15a"] == [-1]
    assert min(figures["residual_mv"]) > 30


@pytest.mark.parametrize("missing", ["cal_search.dat", "cal_bisect.dat", "cal.par"])
def test_cal_post_missing_file(cal_folder, call_script, missing):
    (cal_folder / missing).unlink()
    result = call_script("cal_post.py", cal_folder)
    assert result.returncode != 0 and result.stdout == ""
    assert missing in result.stderr


def test_cal_post_truncated_search(cal_folder, call_script):
    lines = (cal_folder / "cal_search.dat").read_text().splitlines()
    (cal_folder / "cal_search.dat").write_text("\n".join(lines[:-1]) + "\n")
    result = call_script("cal_post.py", cal_folder)
    assert result.returncode != 0 and result.stdout == ""
    assert "every code exactly once" in result.stderr
