"""The flow bench's figures, read from the files that flow/run.sh leaves in build/flow.

    python3 flow/flow_figures.py LOGS REPORTS CORNER...

prints
    drc_violations = N   violations left by the detailed route
    setup_ns = X         worst slack of the max checks (setup, recovery, max_delay) over the corners
    hold_ns = X          worst slack of the min checks (hold, removal) over the corners
and each corner's two slacks on stderr. Whatever can't be read (a missing file or key, a line of a
table that does not parse, a report with no path, figures that disagree) stops it with a message and
exit status 1; it never prints a figure it did not read.

Sources:
- the detailed route's metrics (LOGS/5_2_route.json, key detailedroute__route__drc_errors) and its
  violation report (REPORTS/5_route_drc.rpt, one 'violation type:' line a fault); both must agree;
- flow/sta.tcl's reports (REPORTS/gt_sta_setup_CORNER.rpt, gt_sta_hold_CORNER.rpt): OpenSTA's
  report_checks in end format, one table for each path group.
"""

import json
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    """A figure that can't be read."""


DRC_KEY = "detailedroute__route__drc_errors"


def drc_from_metrics(text):
    """The route's final violation count from the detailed route's metrics JSON."""
    try:
        data = json.loads(text)
    except ValueError as exc:
        raise FigureError(f"route metrics are not JSON: {exc}") from None
    if not isinstance(data, dict) or DRC_KEY not in data:
        raise FigureError(f"route metrics have no {DRC_KEY}")
    value = data[DRC_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"route metrics: {DRC_KEY} = {value!r} is not a count")
    return value


def drc_from_report(text):
    """Faults listed in the detailed router's violation report (empty when there are none)."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("violation type:"):
            count += 1
        elif stripped and not (stripped.startswith("srcs:") or stripped.startswith("bbox")
                               or stripped.startswith("cmpts:") or stripped.startswith("comment:")):
            raise FigureError(f"route violation report: unexpected line {line!r}")
    return count


def drc_violations(metrics_text, report_text):
    """Both sources of the route's count, which must agree."""
    from_metrics = drc_from_metrics(metrics_text)
    from_report = drc_from_report(report_text)
    if from_metrics != from_report:
        raise FigureError(f"route: metrics say {from_metrics} violations, the report lists {from_report}")
    return from_metrics


_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
_HEADER1 = re.compile(r"^Required\s+Actual$")
_HEADER2 = re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$")
_ROW = re.compile(r"^(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")


def worst_slack(text, kind):
    """Worst slack (ns) over every path group of a report_checks end-format report.

    kind is 'max' (setup, recovery and max_delay checks) or 'min' (hold and removal). Each row's slack
    must equal required minus actual (max) or actual minus required (min) and agree with MET/VIOLATED.
    """
    if kind not in ("max", "min"):
        raise ValueError(kind)
    want = "max_delay/setup" if kind == "max" else "min_delay/hold"
    groups = 0
    rows = 0
    worst = math.inf
    state = "out"
    for number, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        where = f"line {number}: {line!r}"
        if not s:
            if state == "rows":
                state = "out"
            continue
        group = _GROUP.match(s)
        if group:
            if group.group(1) != want:
                raise FigureError(f"{group.group(1)} table in a {kind} report, {where}")
            if state not in ("out", "rows"):
                raise FigureError(f"a group without its table before {where}")
            groups += 1
            state = "header1"
            continue
        if state == "header1" and _HEADER1.match(s):
            state = "header2"
            continue
        if state == "header2" and _HEADER2.match(s):
            state = "rule"
            continue
        if state == "rule" and re.fullmatch(r"-{20,}", s):
            state = "rows"
            continue
        if state == "rows":
            row = _ROW.match(s)
            if not row:
                raise FigureError(f"unparsed row, {where}")
            required, actual, slack = (float(row.group(i)) for i in (2, 3, 4))
            expect = required - actual if kind == "max" else actual - required
            if abs(expect - slack) > 2e-4:
                raise FigureError(f"slack {slack} is not {expect:.4f}, {where}")
            if (slack < 0) != (row.group(5) == "VIOLATED"):
                raise FigureError(f"slack {slack} against {row.group(5)}, {where}")
            rows += 1
            worst = min(worst, slack)
            continue
        raise FigureError(f"unparsed line, {where}")
    if state not in ("out", "rows"):
        raise FigureError("the report ends inside a table's header")
    if groups == 0 or rows == 0 or rows < groups:
        raise FigureError(f"the report has {groups} groups and {rows} paths: no slack to read")
    return worst


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise FigureError(f"can't read {path}: {exc.strerror}") from None


def figures(logs, reports, corners):
    """The three figures and each corner's slacks: (dict of figures, {corner: (setup, hold)})."""
    if not corners:
        raise FigureError("no corners given")
    drc = drc_violations(_read(Path(logs) / "5_2_route.json"), _read(Path(reports) / "5_route_drc.rpt"))
    per_corner = {}
    for corner in corners:
        setup = worst_slack(_read(Path(reports) / f"gt_sta_setup_{corner}.rpt"), "max")
        hold = worst_slack(_read(Path(reports) / f"gt_sta_hold_{corner}.rpt"), "min")
        per_corner[corner] = (setup, hold)
    return ({"drc_violations": drc,
             "setup_ns": min(s for s, _ in per_corner.values()),
             "hold_ns": min(h for _, h in per_corner.values())},
            per_corner)


def main(argv):
    if len(argv) < 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    logs, reports, *corners = argv[1:]
    try:
        figs, per_corner = figures(logs, reports, corners)
    except FigureError as exc:
        print(f"flow figures: {exc}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in per_corner.items():
        print(f"corner {corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns",
              file=sys.stderr)
    print(f"drc_violations = {figs['drc_violations']}")
    print(f"setup_ns = {figs['setup_ns']:.4f}")
    print(f"hold_ns = {figs['hold_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
