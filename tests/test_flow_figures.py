"""Known-answer tests of the flow bench's reader, flow/flow_figures.py.

The fixtures are files of one run of flow/run.sh on gt_cal (tests/fixtures/flow/); the cases are written
here in the same formats (tests/cases/flow/).
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "flow"))
import flow_figures as F  # noqa: E402

FIX = HERE / "fixtures" / "flow"
CASES = HERE / "cases" / "flow"


def text(path):
    return Path(path).read_text()


# --- the detailed route's count -----------------------------------------------------------------------

def test_drc_clean_route():
    assert F.drc_violations(text(FIX / "5_2_route.json"), text(FIX / "5_route_drc.rpt")) == 0


def test_drc_two_violations():
    assert F.drc_violations(text(CASES / "5_2_route_2.json"), text(CASES / "5_route_drc_2.rpt")) == 2


def test_drc_reads_the_final_count_not_an_iteration():
    # the fixture's first iteration had 128 violations, its last 0
    assert '"detailedroute__route__drc_errors__iter:0": 128' in text(FIX / "5_2_route.json")
    assert F.drc_from_metrics(text(FIX / "5_2_route.json")) == 0


def test_drc_sources_disagree():
    with pytest.raises(F.FigureError, match="disagree|metrics say"):
        F.drc_violations(text(FIX / "5_2_route.json"), text(CASES / "5_route_drc_2.rpt"))
    with pytest.raises(F.FigureError, match="metrics say"):
        F.drc_violations(text(CASES / "5_2_route_2.json"), text(FIX / "5_route_drc.rpt"))


@pytest.mark.parametrize("metrics", [
    "",                                                   # empty file
    "{\"detailedroute__route__drc_errors\": 0",           # cut off
    "{\"detailedroute__route__wirelength\": 12310}",      # no count
    "{\"detailedroute__route__drc_errors\": \"0\"}",      # a string
    "{\"detailedroute__route__drc_errors\": -1}",         # not a count
    "{\"detailedroute__route__drc_errors\": 0.5}",
    "[0]",
])
def test_drc_garbled_metrics_fail(metrics):
    with pytest.raises(F.FigureError):
        F.drc_from_metrics(metrics)


def test_drc_garbled_report_fails():
    garbled = text(CASES / "5_route_drc_2.rpt").replace("violation type: Short", "violation: Short")
    with pytest.raises(F.FigureError, match="unexpected line"):
        F.drc_from_report(garbled)


# --- slack reports ------------------------------------------------------------------------------------

def test_setup_worst_over_groups():
    # slow: asynchronous 28.3592, path delay (rco's bound) 2.3666, clk_ref 11.7397: the middle group
    assert F.worst_slack(text(FIX / "gt_sta_setup_slow.rpt"), "max") == pytest.approx(2.3666)
    assert F.worst_slack(text(FIX / "gt_sta_setup_fast.rpt"), "max") == pytest.approx(2.8331)


def test_hold_worst_over_groups():
    # fast: asynchronous (removal) 0.1560 before clk_ref 0.1695; slow: 0.5750 and 0.5920
    assert F.worst_slack(text(FIX / "gt_sta_hold_fast.rpt"), "min") == pytest.approx(0.1560)
    assert F.worst_slack(text(FIX / "gt_sta_hold_slow.rpt"), "min") == pytest.approx(0.5750)


def test_violated_slack_keeps_its_sign():
    assert F.worst_slack(text(CASES / "gt_sta_setup_violated.rpt"), "max") == pytest.approx(-0.5750)


def test_report_of_the_other_kind_fails():
    with pytest.raises(F.FigureError, match="min_delay/hold table in a max report"):
        F.worst_slack(text(FIX / "gt_sta_hold_fast.rpt"), "max")
    with pytest.raises(F.FigureError, match="max_delay/setup table in a min report"):
        F.worst_slack(text(FIX / "gt_sta_setup_slow.rpt"), "min")


def _garble(old, new, name="gt_sta_setup_slow.rpt"):
    src = text(FIX / name)
    assert old in src
    return src.replace(old, new, 1)


@pytest.mark.parametrize("report", [
    "",
    "No paths found.\n",
    _garble("2.3666 (MET)", "2.3666"),                     # no verdict
    _garble("2.3666 (MET)", "2.3666 (VIOLATED)"),          # verdict against the sign
    _garble("0.3961    2.3666", "0.3961    2.6366"),       # slack is not required - actual
    _garble("    2.3666 (MET)", "   -2.3666 (MET)"),       # sign flipped
    _garble("0.3961", "0.39x1"),                           # a number that does not parse
    _garble("Endpoint                                 Delay     Delay     Slack\n", ""),   # header lost
    _garble("max_delay/setup group clk_ref\n", "max_delay/setup group clk_ref\nWarning: odd\n"),
    text(FIX / "gt_sta_setup_slow.rpt").split("------------------------------------------------------------------\n")[0],
])
def test_garbled_slack_report_fails(report):
    with pytest.raises(F.FigureError):
        F.worst_slack(report, "max")


def test_hold_slack_is_actual_minus_required():
    # a hold row read as a setup row (required - actual) would give -0.1560: the relation is checked
    bad = _garble("0.4666    0.6227    0.1560", "0.6227    0.4666    0.1560", "gt_sta_hold_fast.rpt")
    with pytest.raises(F.FigureError, match="is not"):
        F.worst_slack(bad, "min")


# --- the figures over the corners ---------------------------------------------------------------------

def _tree(tmp_path, setup, hold, metrics=FIX / "5_2_route.json", drc=FIX / "5_route_drc.rpt"):
    """A run's folders: setup and hold map each corner to the fixture it gets."""
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    shutil.copy(metrics, logs / "5_2_route.json")
    shutil.copy(drc, reports / "5_route_drc.rpt")
    for corner, src in setup.items():
        shutil.copy(src, reports / f"gt_sta_setup_{corner}.rpt")
    for corner, src in hold.items():
        shutil.copy(src, reports / f"gt_sta_hold_{corner}.rpt")
    return logs, reports


def test_figures_of_the_run(tmp_path):
    logs, reports = _tree(
        tmp_path,
        {c: FIX / f"gt_sta_setup_{c}.rpt" for c in ("slow", "fast")},
        {c: FIX / f"gt_sta_hold_{c}.rpt" for c in ("slow", "fast")})
    figs, per_corner = F.figures(logs, reports, ["slow", "fast"])
    assert figs == {"drc_violations": 0, "setup_ns": pytest.approx(2.3666), "hold_ns": pytest.approx(0.1560)}
    assert per_corner["slow"] == pytest.approx((2.3666, 0.5750))
    assert per_corner["fast"] == pytest.approx((2.8331, 0.1560))


def test_figures_take_the_worse_corner_in_either_order(tmp_path):
    # the same reports with the corners' names swapped: the worst follows the report, not the name
    logs, reports = _tree(
        tmp_path,
        {"slow": FIX / "gt_sta_setup_fast.rpt", "fast": FIX / "gt_sta_setup_slow.rpt"},
        {"slow": FIX / "gt_sta_hold_fast.rpt", "fast": FIX / "gt_sta_hold_slow.rpt"})
    for order in (["slow", "fast"], ["fast", "slow"]):
        figs, per_corner = F.figures(logs, reports, order)
        assert figs["setup_ns"] == pytest.approx(2.3666)
        assert figs["hold_ns"] == pytest.approx(0.1560)
        assert per_corner["fast"] == pytest.approx((2.3666, 0.5750))


def test_figures_with_a_miss(tmp_path):
    logs, reports = _tree(
        tmp_path,
        {"slow": CASES / "gt_sta_setup_violated.rpt", "fast": FIX / "gt_sta_setup_fast.rpt"},
        {c: FIX / f"gt_sta_hold_{c}.rpt" for c in ("slow", "fast")},
        metrics=CASES / "5_2_route_2.json", drc=CASES / "5_route_drc_2.rpt")
    figs, _ = F.figures(logs, reports, ["slow", "fast"])
    assert figs["drc_violations"] == 2
    assert figs["setup_ns"] == pytest.approx(-0.5750)


def test_a_missing_corner_report_fails(tmp_path):
    logs, reports = _tree(
        tmp_path,
        {"slow": FIX / "gt_sta_setup_slow.rpt"},
        {c: FIX / f"gt_sta_hold_{c}.rpt" for c in ("slow", "fast")})
    with pytest.raises(F.FigureError, match="gt_sta_setup_fast.rpt"):
        F.figures(logs, reports, ["slow", "fast"])
    with pytest.raises(F.FigureError, match="no corners"):
        F.figures(logs, reports, [])


def _main(*args):
    return subprocess.run([sys.executable, str(HERE.parent / "flow" / "flow_figures.py"), *map(str, args)],
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": ""})


def test_command_prints_the_three_figures(tmp_path):
    logs, reports = _tree(
        tmp_path,
        {c: FIX / f"gt_sta_setup_{c}.rpt" for c in ("slow", "fast")},
        {c: FIX / f"gt_sta_hold_{c}.rpt" for c in ("slow", "fast")})
    run = _main(logs, reports, "slow", "fast")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["drc_violations = 0", "setup_ns = 2.3666", "hold_ns = 0.1560"]


def test_command_fails_and_prints_no_figure(tmp_path):
    logs, reports = _tree(
        tmp_path,
        {c: FIX / f"gt_sta_setup_{c}.rpt" for c in ("slow", "fast")},
        {c: FIX / f"gt_sta_hold_{c}.rpt" for c in ("slow", "fast")})
    (reports / "gt_sta_hold_fast.rpt").write_text("No paths found.\n")
    run = _main(logs, reports, "slow", "fast")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "flow figures:" in run.stderr
