# ==============================================================================
# flow_report.py    slack and violations of the routed waktrim_ctrl
# ==============================================================================

import json
import re
import sys
from pathlib import Path

from waktrim.report import run_post
from waktrim.tables import MeasurementError, _parse_float, _read_lines

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "waktrim_ctrl" / "base"
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns")
COUNT_KEYS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
              "unannotated_drivers", "check_setup_lines")
FLOW_DRV_KEYS = {"max_slew_violations": "finish__timing__drv__max_slew",
                 "max_capacitance_violations": "finish__timing__drv__max_cap",
                 "max_fanout_violations": "finish__timing__drv__max_fanout"}
DRC_FIELDS = ("violation type:", "srcs:", "bbox", "congestion")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def _count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{where}: '{text}' is not a count")
    return int(text)


# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------

def read_sta(path, corner):
    """Return the figures of one corner's timing report as a dict."""
    path = Path(path)
    found = {}
    for number, line in enumerate(_read_lines(path), 1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{where}: unparsed line '{line}'")
        key, text = fields
        if key in found:
            raise MeasurementError(f"{where}: {key} given twice")
        if key == "corner":
            found[key] = text
        elif key in TIMING_KEYS:
            found[key] = _parse_float(text, where)
        elif key in COUNT_KEYS:
            found[key] = _count(text, where)
        else:
            raise MeasurementError(f"{where}: unknown key '{key}'")

    for key in ("corner",) + TIMING_KEYS + COUNT_KEYS:
        if key not in found:
            raise MeasurementError(f"{path}: {key} is missing")
    if found["corner"] != corner:
        raise MeasurementError(f"{path}: corner '{found['corner']}', expected '{corner}'")
    if found["unannotated_drivers"]:
        raise MeasurementError(f"{path}: {found['unannotated_drivers']} drivers have no "
                               "parasitics from the SPEF")
    if found["check_setup_lines"]:
        raise MeasurementError(f"{path}: check_setup reported {found['check_setup_lines']} "
                               "lines of constraint problems")
    return found


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

def read_route_drc(path):
    """Count the markers of the detailed router's DRC report (empty when clean)."""
    path = Path(path)
    markers = 0
    for number, line in enumerate(_read_lines(path), 1):
        text = line.strip()
        if not text:
            continue
        if not text.startswith(DRC_FIELDS):
            raise MeasurementError(f"{path}:{number}: unparsed line '{line}'")
        if text.startswith("violation type:"):
            markers += 1
    return markers


def read_antenna(log_path, report_path):
    """Net violations from the last antenna check after detailed routing.

    The check's report file lists violating nets only, so the count comes
    from the route log, and a clean count must come with an empty report.
    """
    counts = [int(match.group(1)) for line in _read_lines(log_path)
              if (match := ANTENNA_LINE.search(line))]
    if not counts:
        raise MeasurementError(f"{log_path}: no antenna check result")
    report = [line for line in _read_lines(report_path) if line.strip()]
    if counts[-1] == 0 and report:
        raise MeasurementError(f"{report_path}: lists violations, the route log none")
    if counts[-1] > 0 and not report:
        raise MeasurementError(f"{report_path}: empty, the route log has {counts[-1]}")
    return counts[-1]


def read_flow_drv(path):
    """Slew, capacitance and fanout violations from the flow's final metrics."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg})") from None
    counts = {}
    for key, metric in FLOW_DRV_KEYS.items():
        value = metrics.get(metric) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"{path}: {metric} is missing or not a count")
        counts[key] = value
    return counts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def flow_figures(work):
    """Worst slack over both corners and the violation count of a flow run."""
    work = Path(work)
    timing = [read_sta(work / f"sta_{corner}.rpt", corner) for corner in CORNERS]
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    drc = read_route_drc(reports / "5_route_drc.rpt")
    antenna = read_antenna(logs / "5_2_route.log", reports / "drt_antennas.log")
    flow_drv = read_flow_drv(logs / "6_report.json")
    electrical = sum(max([flow_drv[key]] + [corner[key] for corner in timing])
                     for key in FLOW_DRV_KEYS)

    setup = min(corner["setup_slack_ns"] for corner in timing)
    hold = min(corner["hold_slack_ns"] for corner in timing)
    return [("setup_slack_ns", setup), ("hold_slack_ns", hold),
            ("violations", drc + antenna + electrical)]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m waktrim.flow_report WORK", file=sys.stderr)
        return 2
    return run_post(lambda: flow_figures(argv[1]), "flow_report.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
