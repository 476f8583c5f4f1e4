"""Slack, derate and route violations of the calibration logic from OpenSTA and OpenROAD reports."""

import re
import sys
from pathlib import Path

from measure import MeasureError

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
STARTPOINT = re.compile(r"^Startpoint: (\S+)", re.M)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$", re.M)
# delay, time, edge, instance/pin, (cell)
STEP = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+(\S+/\S+)\s+\((\S+)\)\s*$")
TIMED_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
MARKER = re.compile(r"^\s*violation type:", re.M)

# rounding of a 6-digit report, summed over a path
TOLERANCE_NS = 1e-5


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text!r}") from None


def _paths(report):
    if not report or not report.strip():
        raise MeasureError("the timing report is empty")
    if "No paths found" in report:
        raise MeasureError("the timing report found no paths")
    starts = report.count("Startpoint:")
    slacks = SLACK.findall(report)
    if starts == 0 or len(slacks) != starts:
        raise MeasureError(f"the timing report has {starts} paths and {len(slacks)} slack lines")
    return slacks


def worst_slack(report):
    """Lowest slack in ns over the paths of a report_checks text."""
    worst = None
    for text, verdict in _paths(report):
        slack = _number(text, "slack")
        if (verdict == "VIOLATED") != (slack < 0):
            raise MeasureError(f"slack {slack} is marked {verdict}")
        worst = slack if worst is None else min(worst, slack)
    return worst


def path_ends(report):
    """Start and end point of the first path of a report."""
    _paths(report)
    return STARTPOINT.search(report).group(1), ENDPOINT.search(report).group(1)


def path_delay(report):
    """Cell and net delay in ns of the first path, launch clock included, up to the data arrival.

    The clock edge, the source latency and any external input delay are not instance pins, so
    they are left out, and a derate scales the sum exactly.
    """
    _paths(report)
    start = report.index("Startpoint:")
    arrival = ARRIVAL.search(report, start)
    if arrival is None:
        raise MeasureError("the first path has no data arrival time")
    total = 0.0
    steps = 0
    time = None
    for line in report[start:arrival.start()].splitlines():
        timed = TIMED_LINE.match(line)
        if timed is None:
            continue
        delay, now = float(timed.group(1)), float(timed.group(2))
        if time is not None and abs(time + delay - now) > TOLERANCE_NS:
            raise MeasureError(f"the path's times do not add up at: {line.strip()}")
        time = now
        if STEP.match(line):
            total += delay
            steps += 1
    if steps == 0:
        raise MeasureError("the first path has no instance pins")
    if abs(_number(arrival.group(1), "data arrival time") - time) > TOLERANCE_NS:
        raise MeasureError("the data arrival time is not the time of the last pin")
    return total


def derate_pct(derated, plain, late):
    """Derate in percent of the same path timed with and without it.

    late: the setup side, where delays grow; otherwise the hold side, where they shrink.
    """
    if path_ends(derated) != path_ends(plain):
        raise MeasureError(f"the reports time different paths: {path_ends(derated)} and {path_ends(plain)}")
    with_derate, without = path_delay(derated), path_delay(plain)
    if without <= 0:
        raise MeasureError(f"the plain path has a delay of {without} ns")
    ratio = with_derate / without
    return 100 * (ratio - 1) if late else 100 * (1 - ratio)


def route_violations(log, drc_report=""):
    """Violations left after the last detailed-route iteration.

    The count comes from the OpenROAD log. The route's DRC report lists every violation left,
    so the larger of the two counts is taken.
    """
    counts = VIOLATIONS.findall(log or "")
    if not counts:
        raise MeasureError("the route log reports no violation count")
    return max(int(counts[-1]), len(MARKER.findall(drc_report or "")))


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def flow_figures(run):
    """Figures of one flow run folder, as written by flow/run.sh."""
    run = Path(run)
    figures = {}
    derates = []
    for corner in CORNERS:
        reports = run / "timing" / corner
        unchecked = _read(reports / "check_setup.rpt").strip()
        if unchecked:
            raise MeasureError(f"check_setup at {corner}: {unchecked.splitlines()[0]}")
        figures[f"setup_slack_{corner}_ns"] = worst_slack(_read(reports / "setup.rpt"))
        figures[f"hold_slack_{corner}_ns"] = worst_slack(_read(reports / "hold.rpt"))
        derates.append(derate_pct(_read(reports / "setup_path.rpt"), _read(reports / "setup_path_plain.rpt"), late=True))
        derates.append(derate_pct(_read(reports / "hold_path.rpt"), _read(reports / "hold_path_plain.rpt"), late=False))
    figures["derate_pct"] = min(derates)
    design = Path("ihp-sg13g2") / "calibration_sar" / "base"
    figures["route_violations"] = route_violations(_read(run / "orfs" / "logs" / design / "5_2_route.log"),
                                                   _read(run / "orfs" / "reports" / design / "5_route_drc.rpt"))
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow_reports RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name == "route_violations":
            print(f"{name} = {value}")
        elif name == "derate_pct":
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
