"""The oscillator's behavioural model (rtl/gartick_osc.sv) in Icarus against the Python model, at each
corner's parameter set; its generated include; and the measurements that read its bench (gartick/oscsim.py).

Icarus runs here: a missing iverilog or vvp fails, it never skips."""

import importlib.util
import json
import os
import shutil
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import gartick_model as gm  # noqa: E402
from gartick import oscsim as o  # noqa: E402

_spec = importlib.util.spec_from_file_location("osc_params_tool", os.path.join(ROOT, "tools", "osc_params.py"))
tool = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tool)

CORNERS = ["tt", "slow", "fast"]
CODES = [(0, 0), (15, 127), gm.DEFAULT_CODE]
REL_ASKED = 1e-3       # the Python model's period within 0.1 %
REL_CLAIMED = 1e-4     # the model's header claims 0.01 % (1 fs edges): held too
START_ABS_S = 1e-12    # the start figure is generated to the last bit; the edges lie on the 1 fs grid


def _limit(name):
    with open(os.path.join(ROOT, "signoff", "gartick.limits.toml"), "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    (row,) = [r for r in rows if r["name"] == name]
    return row["max"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each corner's figures (the bench run once a corner), and tt's with power pins."""
    d = tmp_path_factory.mktemp("osc")
    out = {c: o.corner_figures(c, str(d)) for c in CORNERS}
    out["tt+pins"] = o.corner_figures("tt", str(d), ("USE_POWER_PINS",))
    return out


# ---- the include --------------------------------------------------------------------------------------

def test_include_is_the_generators_output():
    with open(os.path.join(ROOT, "rtl", "gartick_osc_params.svh")) as fh:
        assert fh.read() == tool.generate(), "rtl/gartick_osc_params.svh is stale: run `make osc-model`"


TABLE = """Every figure below comes from one run: `bash .ci/run` in a clean clone (empty HOME) of commit abc1234,
2026-01-02 (the rest).

| configuration | row | unit | tt | slow | fast | other |
|---|---|---|---|---|---|---|
| gartick | startup_pd | us | 53.32 | 78.41 | 42.58 | - |
| gt_core | startup_pd | us | 1 | 2 | 3 | - |
| gartick | startup_ramp | us | 64.89 | 81.77 | 55.15 | - |
"""


def test_readme_figures_known_answer():
    figs, run = tool.readme_figures(TABLE, CORNERS)
    assert figs["startup_pd"] == {"tt": 53.32, "slow": 78.41, "fast": 42.58}
    assert figs["startup_ramp"]["fast"] == 55.15
    assert run == {"command": "bash .ci/run", "commit": "abc1234", "date": "2026-01-02"}


@pytest.mark.parametrize("bad", [
    TABLE.replace("| gartick | startup_ramp |", "| gartick | startup_rmp |"),      # a row missing
    TABLE.replace("| 53.32 |", "| 53.32 to 54 (2) |"),                            # not one number
    TABLE.replace("| 78.41 |", "| - |"),                                           # no figure
    TABLE.replace("Every figure below comes from one run:", "Figures:"),           # the run not named
    TABLE.replace("| fast |", "| ff |"),                                           # a corner's column missing
    TABLE + "| gartick | startup_pd | us | 1 | 2 | 3 | - |\n",                      # a row twice
])
def test_readme_figures_refuse_a_garbled_table(bad):
    with pytest.raises(tool.OscParamsError):
        tool.readme_figures(bad, CORNERS)


def test_generator_refuses_a_parameter_set_with_a_field_missing(tmp_path):
    os.makedirs(tmp_path / "model" / "params")
    shutil.copy(os.path.join(ROOT, "README.md"), tmp_path / "README.md")
    for c in CORNERS:
        shutil.copy(os.path.join(ROOT, "model", "params", f"{c}.json"), tmp_path / "model" / "params")
    path = tmp_path / "model" / "params" / "slow.json"
    d = json.loads(path.read_text())
    del d["c_f"]
    path.write_text(json.dumps(d))
    with pytest.raises(tool.OscParamsError, match="c_f"):
        tool.generate(CORNERS, root=str(tmp_path))
    os.remove(path)
    with pytest.raises(tool.OscParamsError):
        tool.generate(CORNERS, root=str(tmp_path))


def test_an_unknown_corner_stops_the_elaboration(tmp_path):
    with pytest.raises(o.OscSimError, match="CORNER names no parameter set"):
        o.build(str(tmp_path), "typ")


# ---- (1) periods, and the first period after a step ----------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_periods_at_three_codes_equal_the_python_models(runs, corner):
    f, p = runs[corner]
    for code in CODES:
        got, want = f["periods"][tuple(code)]
        assert want == pytest.approx(gm.period_s(p, *code), rel=1e-15)
        assert len(got) >= 3, f"{corner} {code}: {len(got)} settled periods"
        for x in got:
            assert x == pytest.approx(want, rel=REL_ASKED)
            assert x == pytest.approx(want, rel=REL_CLAIMED)


@pytest.mark.parametrize("corner", CORNERS)
def test_first_period_after_a_step_is_the_models(runs, corner):
    f, _ = runs[corner]
    planned = {(gm.DEFAULT_CODE, (8, 0)), ((8, 0), (8, 64)), ((8, 64), gm.DEFAULT_CODE)}
    seen = {(old, new) for old, new, t_e, *_ in f["steps"] if t_e == pytest.approx(0.1e-6, abs=1e-15)}
    assert planned <= seen, f"{corner}: steps at 0.1 us seen: {seen}"
    assert len(f["steps"]) + len(f["steps_in_delay"]) == 6
    for old, new, t_e, first, want, second, settled in f["steps"] + f["steps_in_delay"]:
        assert first == pytest.approx(want, rel=REL_CLAIMED), (old, new, t_e)
        assert second == pytest.approx(settled, rel=REL_CLAIMED), (old, new, t_e)


# ---- (2) gt_cal around the model ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_gt_cal_converges_around_the_model(runs, corner):
    f, p = runs[corner]
    c = f["cal"]
    assert not f["timeouts"], f["timeouts"]
    assert c["flags"] == ("0", "1", "0"), f"{corner}: busy, done, err = {c['flags']} at done"
    assert abs(c["err_model"]) <= _limit("calibration_error"), c
    assert c["iterations"] <= _limit("calibration_iterations"), c
    assert c["err_model"] == pytest.approx(gm.count_error(p, *c["final"]), abs=1e-12)
    assert c["err_measured"] == pytest.approx(c["err_model"], abs=1e-3)     # the edges count the same
    assert len(c["periods_after"]) >= 3


# ---- (3) power-down and the start ---------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS + ["tt+pins"])
def test_clk_low_in_power_down_and_the_start_figure(runs, corner):
    f, _ = runs[corner]
    assert len(f["pd_low"]) == 2 and all(lvl == "0" for *_, lvl in f["pd_low"]), f["pd_low"]
    whats = [w for _, w, *_ in f["starts"]]
    want = ["pd release", "pd release", "code known again"] + (["supply back"] if corner == "tt+pins" else [])
    assert whats == want
    for t0, what, end, fig, lvl in f["starts"]:
        assert lvl == "0", (what, t0)
        assert end == pytest.approx(fig, abs=START_ABS_S), (what, t0)
    assert [lvl for *_, lvl in f["unknown"]] == ["x"]
    if corner == "tt+pins":
        assert len(f["vdd_low"]) == 1 and f["vdd_low"][0][2] == "0"


# ---- the measurements (gartick/oscsim.py) --------------------------------------------------------------

def clock(period, high, n, t0=1000):
    """Changes of a clock: low at 0, rising at t0, high for `high` of each period."""
    ch = [(0, "0")]
    for k in range(n):
        ch += [(t0 + k * period, "1"), (t0 + k * period + high, "0")]
    return ch


def test_rising_edges_and_periods_known_answer():
    r = o.rising_edges(clock(32_000_000_000, 8_000_000_000, 4))
    assert r == [1000 + k * 32_000_000_000 for k in range(4)]
    assert o.periods(r) == [32_000_000_000] * 3
    assert o.count_error(32_000_000_000) == pytest.approx(0.0, abs=1e-9)
    assert o.count_error(32_031_250_000) == pytest.approx(1.0, rel=1e-9)     # one reference cycle long
    assert o.count_error(31_968_750_000) == pytest.approx(-1.0, rel=1e-9)


def test_a_factor_of_two_is_caught():
    # a 25 % duty cycle: taking every edge would halve the period, or read 0.25 / 0.75 of it
    r = o.rising_edges(clock(64_000_000_000, 16_000_000_000, 4))
    assert o.periods(r) == [64_000_000_000] * 3
    assert o.count_error(64_000_000_000) == pytest.approx(1024.0, rel=1e-12)


def test_first_period_end_known_answer():
    r = o.rising_edges(clock(20, 10, 4, t0=105))
    assert o.first_period_end(r, 100) == 25
    assert o.first_period_end(r, 105) == 40         # an edge at t0 is not after it
    with pytest.raises(o.OscSimError):
        o.first_period_end(r, 150)


def test_a_swapped_or_lost_edge_fails():
    ch = clock(20, 10, 3)
    ch[2], ch[3] = ch[3], ch[2]                      # times out of order
    with pytest.raises(o.OscSimError):
        o.rising_edges(ch)
    ch = clock(20, 10, 3)
    del ch[2]                                        # a falling edge lost: 1 recorded twice
    with pytest.raises(o.OscSimError):
        o.rising_edges(ch)
    with pytest.raises(o.OscSimError):
        o.periods([10, 30, 20])


def test_x_is_not_an_edge():
    assert o.rising_edges([(0, "0"), (10, "x"), (20, "1"), (30, "0"), (40, "1")]) == [40]


def test_level_over_known_answer():
    ch = [(0, "0"), (10, "1"), (20, "0")]
    assert o.level_over(ch, 20, 100) == "0"
    assert o.level_over(ch, 10, 20) is None
    assert o.level_over(ch, 11, 19) == "1"
    with pytest.raises(o.OscSimError):
        o.level_over(ch, 5, 1)


RECORD = """clk 500000 0
clkc 500000 0
pd 500000 1
pdc 500000 1
code 500000 4 91
codec 500000 4 91
cal 500000 x x x
pd 20000000 0
clk 30000000 1
end 40000000
"""


def test_record_known_answer(tmp_path):
    path = tmp_path / "ev.txt"
    path.write_text(RECORD)
    ev = o.read_events(str(path))
    assert ev["clk"] == [(500000, "0"), (30000000, "1")]
    assert ev["code"] == [(500000, 4, 91)]
    assert o.value_at(ev["pd"], 25000000) == ("0",)


@pytest.mark.parametrize("bad", [
    RECORD.replace("end 40000000\n", ""),                           # the run stopped early
    RECORD.replace("pd 20000000 0", "pd 2000 0"),                   # time goes back
    RECORD.replace("codec 500000 4 91\n", ""),                      # a kind missing
    RECORD.replace("code 500000 4 91", "code 500000 4"),            # a value missing
    RECORD.replace("clk 30000000 1", "clk 30000000 2"),             # not a level
    RECORD.replace("code 500000 4 91", "code 500000 4 x"),          # half a code
    RECORD.replace("clk 30000000 1", "clock 30000000 1"),           # unknown kind
    RECORD + "clk 50000000 0\n",                                    # after the end
    "",                                                             # empty
])
def test_a_garbled_or_partial_record_fails(tmp_path, bad):
    path = tmp_path / "ev.txt"
    path.write_text(bad)
    with pytest.raises(o.OscSimError):
        o.read_events(str(path))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(o.OscSimError):
        o.read_events(str(tmp_path / "none.txt"))


def test_a_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(o.OscSimError, match="iverilog"):
        o.build(str(tmp_path), "tt")
