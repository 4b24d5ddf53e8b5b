# ==============================================================================
# test_flow_report.py    slack and violations of the routed logic
# ==============================================================================

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from waktrim.flow_report import (STAGE, flow_figures, read_antenna, read_route_drc,
                                 read_sta)
from waktrim.tables import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROUTED = CASES / "routed"


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(ROUTED, folder)
    return folder


def set_key(path, key, value):
    lines = path.read_text().splitlines()
    lines = [f"{key} {value}" if line.split()[0] == key else line for line in lines]
    path.write_text("\n".join(lines) + "\n")


def figures(work):
    return dict(flow_figures(work))


# ------------------------------------------------------------------------------
# Worst slack over the corners
# ------------------------------------------------------------------------------

def test_case_figures():
    assert figures(ROUTED) == {"setup_slack_ns": 2.5145, "hold_slack_ns": 0.1532,
                               "violations": 0}


@pytest.mark.parametrize("slow, fast, worst", [
    ("-0.120", "0.340", -0.120),
    ("0.340", "-0.120", -0.120),
    ("1.500", "0.750", 0.750),
    ("0.750", "1.500", 0.750),
])
@pytest.mark.parametrize("key", ["setup_slack_ns", "hold_slack_ns"])
def test_worst_corner_in_both_orders(work, key, slow, fast, worst):
    set_key(work / "sta_slow.rpt", key, slow)
    set_key(work / "sta_fast.rpt", key, fast)
    assert figures(work)[key] == pytest.approx(worst, abs=1e-9)


def test_corner_must_match_its_file(work):
    shutil.copy(work / "sta_slow.rpt", work / "sta_fast.rpt")
    with pytest.raises(MeasurementError, match="corner 'slow'"):
        flow_figures(work)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_route_drc_markers_counted():
    assert read_route_drc(CASES / "route_drc_markers.rpt") == 3


def test_route_drc_markers_reach_the_figure(work):
    shutil.copy(CASES / "route_drc_markers.rpt",
                work / "reports" / STAGE / "5_route_drc.rpt")
    assert figures(work)["violations"] == 3


def test_electrical_violations_take_the_worst_source(work):
    set_key(work / "sta_fast.rpt", "max_slew_violations", 2)
    set_key(work / "sta_slow.rpt", "max_fanout_violations", 1)
    metrics_path = work / "logs" / STAGE / "6_report.json"
    metrics = json.loads(metrics_path.read_text())
    metrics["finish__timing__drv__max_slew"] = 5
    metrics_path.write_text(json.dumps(metrics))
    assert figures(work)["violations"] == 5 + 1


def test_antenna_count_from_route_log(work):
    log = work / "logs" / STAGE / "5_2_route.log"
    text = log.read_text().replace("Found 0 net violations.\n[INFO ANT-0001] Found 0 pin "
                                   "violations.\nDesign",
                                   "Found 4 net violations.\n[INFO ANT-0001] Found 6 pin "
                                   "violations.\nDesign")
    log.write_text(text)
    report = work / "reports" / STAGE / "drt_antennas.log"
    report.write_text("Net: _0412_\n  Pin: _1701_/A\n")
    assert read_antenna(log, report) == 4
    assert figures(work)["violations"] == 4


def test_antenna_report_disagreeing_with_log_fails(work):
    report = work / "reports" / STAGE / "drt_antennas.log"
    report.write_text("Net: _0412_\n  Pin: _1701_/A\n")
    with pytest.raises(MeasurementError, match="lists violations"):
        flow_figures(work)


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "sta_slow.rpt",
    "sta_fast.rpt",
    f"reports/{STAGE.as_posix()}/5_route_drc.rpt",
    f"reports/{STAGE.as_posix()}/drt_antennas.log",
    f"logs/{STAGE.as_posix()}/5_2_route.log",
    f"logs/{STAGE.as_posix()}/6_report.json",
])
def test_missing_report_fails(work, name):
    (work / name).unlink()
    with pytest.raises(MeasurementError, match="not found"):
        flow_figures(work)


@pytest.mark.parametrize("line, message", [
    ("setup_slack_ns", "unparsed line"),
    ("setup_slack_ns 0.5 ns", "unparsed line"),
    ("worst_slack_ns 0.5", "unknown key"),
    ("corner slow", "given twice"),
])
def test_garbled_sta_line_fails(work, line, message):
    path = work / "sta_slow.rpt"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_sta(path, "slow")


@pytest.mark.parametrize("key, value, message", [
    ("hold_slack_ns", "nan", "not finite"),
    ("hold_slack_ns", "-", "not a number"),
    ("setup_slack_ns", "2.5e-9s", "not a number"),
    ("max_slew_violations", "1.5", "not a count"),
    ("max_fanout_violations", "-1", "not a count"),
])
def test_garbled_sta_value_fails(work, key, value, message):
    path = work / "sta_slow.rpt"
    set_key(path, key, value)
    with pytest.raises(MeasurementError, match=message):
        read_sta(path, "slow")


def test_sta_key_missing_fails(work):
    path = work / "sta_fast.rpt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("hold_slack_ns")))
    with pytest.raises(MeasurementError, match="hold_slack_ns is missing"):
        flow_figures(work)


def test_unannotated_driver_fails(work):
    set_key(work / "sta_slow.rpt", "unannotated_drivers", 1)
    with pytest.raises(MeasurementError, match="no parasitics"):
        flow_figures(work)


def test_constraint_problems_fail(work):
    set_key(work / "sta_fast.rpt", "check_setup_lines", 2)
    with pytest.raises(MeasurementError, match="constraint problems"):
        flow_figures(work)


def test_garbled_drc_line_fails(work):
    path = work / "reports" / STAGE / "5_route_drc.rpt"
    path.write_text("[ERROR DRT-0073] No access point for _0412_/A.\n")
    with pytest.raises(MeasurementError, match="unparsed line"):
        flow_figures(work)


def test_route_log_without_antenna_result_fails(work):
    log = work / "logs" / STAGE / "5_2_route.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if "ANT-0002" not in line))
    with pytest.raises(MeasurementError, match="no antenna check result"):
        flow_figures(work)


@pytest.mark.parametrize("text", ["{", "[]", '{"finish__timing__drv__max_slew": 0}'])
def test_garbled_metrics_fail(work, text):
    (work / "logs" / STAGE / "6_report.json").write_text(text)
    with pytest.raises(MeasurementError):
        flow_figures(work)


def test_script_prints_figures_and_fails_without_reports(tmp_path):
    command = [sys.executable, "-m", "waktrim.flow_report"]
    good = subprocess.run(command + [str(ROUTED)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.splitlines() == ["setup_slack_ns = 2.5145", "hold_slack_ns = 0.1532",
                                        "violations = 0"]
    bad = subprocess.run(command + [str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
