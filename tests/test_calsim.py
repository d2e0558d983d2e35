"""The logic and cal benches' own arithmetic (gartick.calsim): the result records, the figures, the periods
of a search, the part's true error and the cal bench's cases."""

import json
import os
import sys
import types

import pytest

from gartick import calsim as cs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def records(*recs):
    return "\n".join(json.dumps(r) for r in recs) + "\n"


PLAN = {"kind": "plan", "cases": ["a", "b", "r1"]}
A_OK = {"kind": "case", "name": "a", "ok": True, "why": ""}
B_FAIL = {"kind": "case", "name": "b", "ok": False, "why": "ended at (0, 0)"}
R1 = {"kind": "reset", "name": "r1", "unknown": 3}
END = {"kind": "end"}


# ---- records -----------------------------------------------------------------------------------------------

def test_logic_figures_known_answer():
    run = cs.parse_results(records(PLAN, A_OK, B_FAIL, R1, END))
    failures, reset_x, lines = cs.logic_figures([run])
    assert (failures, reset_x) == (1, 3)
    assert lines[0].startswith("FAIL b: ended at (0, 0)")


def test_logic_figures_add_up_over_runs():
    r1 = cs.parse_results(records(PLAN, A_OK, B_FAIL, R1, END))
    r2 = cs.parse_results(records({"kind": "plan", "cases": ["c", "r2"]},
                                  {"kind": "case", "name": "c", "ok": False, "why": "x"},
                                  {"kind": "reset", "name": "r2", "unknown": 2}, END))
    failures, reset_x, _ = cs.logic_figures([r1, r2])
    assert (failures, reset_x) == (2, 5)


def test_records_written_are_read_back(tmp_path):
    path = str(tmp_path / "r.jsonl")
    w = cs.Results(path, ["a", "b", "r1"])
    w.case("a", True)
    w.case("b", False, "too slow", err_counts=7.5)
    w.reset("r1", 0)
    w.end()
    run = cs.read_results(path)
    assert [c["name"] for c in run["cases"]] == ["a", "b"]
    assert run["cases"][1]["err_counts"] == 7.5
    assert cs.logic_figures([run])[:2] == (1, 0)


@pytest.mark.parametrize("text", [
    records(PLAN, A_OK, B_FAIL, R1),                                  # no end: the run died
    records(A_OK, END),                                               # no plan
    records(PLAN, A_OK, R1, END),                                     # a planned case missing
    records(PLAN, A_OK, A_OK, B_FAIL, R1, END),                       # a case twice
    records(PLAN, A_OK, B_FAIL, R1, {"kind": "case", "name": "z", "ok": True, "why": ""}, END),  # unplanned
    records(PLAN, A_OK, {"kind": "case", "name": "b", "ok": False, "why": ""}, R1, END),  # failed, no reason
    records(PLAN, A_OK, {"kind": "case", "name": "b", "ok": "yes", "why": ""}, R1, END),  # no verdict
    records(PLAN, A_OK, B_FAIL, {"kind": "reset", "name": "r1"}, END),                   # no count
    records(PLAN, A_OK, B_FAIL, {"kind": "reset", "name": "r1", "unknown": -1}, END),
    records(PLAN, A_OK, B_FAIL, R1, END, A_OK),                        # after the end
    records(PLAN, A_OK, B_FAIL, R1, END).replace('"ok": true', '"ok": tru'),  # garbled JSON
    records(PLAN, A_OK, B_FAIL, R1, {"kind": "fin"}),
    "",
])
def test_garbled_or_partial_records_fail(text):
    with pytest.raises(cs.CalSimError):
        cs.parse_results(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cs.CalSimError):
        cs.read_results(str(tmp_path / "none.jsonl"))


def test_logic_figures_need_reset_checks():
    run = cs.parse_results(records({"kind": "plan", "cases": ["a"]}, A_OK, END))
    with pytest.raises(cs.CalSimError):
        cs.logic_figures([run])


def cal_run(*cases):
    names = [c["name"] for c in cases]
    recs = [{"kind": "case", "ok": True, "why": "", "finished": True, "scale": 1.0, "final": [4, 79], **c}
            for c in cases]
    return cs.parse_results(records({"kind": "plan", "cases": names}, *recs, END))


@pytest.mark.parametrize("order", [0, 1])
def test_cal_figures_take_the_worst_in_either_order(order):
    cases = [{"name": "small", "err_counts": 1.5, "iterations": 16},
             {"name": "large", "err_counts": -3.25, "iterations": 13}]
    if order:
        cases.reverse()
    (e, e_case), (n, n_case), lines = cs.cal_figures(cal_run(*cases))
    assert (e, e_case) == (3.25, "large")            # the absolute error: a negative one counts
    assert (n, n_case) == (16, "small")
    assert len(lines) == 2


def test_cal_figures_fail_on_an_unfinished_search():
    run = cal_run({"name": "a", "err_counts": 1.0, "iterations": 13},
                  {"name": "b", "err_counts": None, "iterations": None, "finished": False, "ok": False,
                   "why": "no done within 24 periods"})
    with pytest.raises(cs.CalSimError, match="case b"):
        cs.cal_figures(run)


@pytest.mark.parametrize("order", [0, 1])
def test_pick_worst_known_answer_in_either_order(order):
    cases = [{"name": "a", "err_counts": 0.5, "iterations": 16},
             {"name": "b", "err_counts": -2.5, "iterations": 16},
             {"name": "c", "err_counts": 1.9, "iterations": 16},
             {"name": "d", "err_counts": 2.5, "iterations": 16}]
    if order:
        cases.reverse()
    picked = cs.pick_worst(cal_run(*cases), 3)
    # b and d tie at 2.5: the one recorded first leads
    assert picked == (["b", "d", "c"] if not order else ["d", "b", "c"])
    assert cs.pick_worst(cal_run(*cases), 10) == picked + ["a"]
    for bad in (0, -1, 1.5, True):
        with pytest.raises(cs.CalSimError):
            cs.pick_worst(cal_run(*cases), bad)


def test_pick_worst_fails_on_an_unfinished_search():
    run = cal_run({"name": "a", "err_counts": 1.0, "iterations": 13},
                  {"name": "b", "err_counts": None, "iterations": None, "finished": False, "ok": False,
                   "why": "no done"})
    with pytest.raises(cs.CalSimError):
        cs.pick_worst(run, 1)


def test_draw_cases_names_scales_and_seeds():
    cases = [{"name": "corner", "scale": 1.0, "seed": 1}, {"name": "c3_at1030", "scale": 0.9, "seed": 40}]
    d = cs.draw_cases(cases, ["c3_at1030", "corner"], 3)
    assert [x["name"] for x in d] == ["c3_at1030/d0", "c3_at1030/d1", "c3_at1030/d2",
                                      "corner/d0", "corner/d1", "corner/d2"]
    assert [x["seed"] for x in d] == [400000, 400001, 400002, 10000, 10001, 10002]
    assert all(x["scale"] == 0.9 for x in d[:3])
    # a longer run's first draws are the shorter one's; every seed its own, none a first-pass seed
    assert cs.draw_cases(cases, ["corner"], 1000)[:3] == d[3:]
    seeds = [x["seed"] for x in cs.draw_cases(cases, ["corner", "c3_at1030"], 1000)]
    assert len(set(seeds)) == 2000 and not set(seeds) & {1, 40}
    with pytest.raises(cs.CalSimError):
        cs.draw_cases(cases, ["c9_at1000"], 3)
    for bad in (0, 10001, 2.0):
        with pytest.raises(cs.CalSimError):
            cs.draw_cases(cases, ["corner"], bad)


def test_draw_summary_known_answer():
    run = cal_run({"name": "x/d0", "err_counts": 0.63, "iterations": 16, "final": [6, 33]},
                  {"name": "x/d1", "err_counts": 2.42, "iterations": 16, "final": [6, 32]},
                  {"name": "y/d0", "err_counts": -1.17, "iterations": 16, "final": [6, 34]},
                  {"name": "x/d2", "err_counts": 0.63, "iterations": 16, "final": [6, 33]})
    out = cs.draw_summary(run)
    assert out == [("x", 3, 2.42, [((6, 33), 0.63, 2), ((6, 32), 2.42, 1)]),
                   ("y", 1, 1.17, [((6, 34), -1.17, 1)])]


def test_draw_summary_refuses_a_record_that_is_not_a_draw():
    run = cal_run({"name": "x/d0", "err_counts": 0.63, "iterations": 16},
                  {"name": "corner", "err_counts": 0.2, "iterations": 16})
    with pytest.raises(cs.CalSimError):
        cs.draw_summary(run)


# ---- periods and code changes -------------------------------------------------------------------------

def test_whole_periods_known_answer():
    rises = [0, 10, 20, 30, 40, 50]
    # start at 5: the edge at 10 begins the first period; done at 41 (just after the edge at 40)
    assert cs.whole_periods(rises, 5, 41) == 3
    assert cs.whole_periods(rises, 5, 40) == 3           # done on the edge's own time step
    assert cs.whole_periods(rises, 5, 39) == 2
    assert cs.whole_periods(rises, 45, 46) == 0


def test_code_changes_away_from_edges():
    t_ref = cs.T_REF_PS
    rises = [1_000_000, 33_000_000]
    window = cs.LATE_CYCLES * t_ref
    changes = [(1_000_000 + 2 * t_ref, (8, 0)),          # 2 cycles after an edge: in time
               (1_000_000 + 5 * t_ref, (8, 1)),          # 5 cycles after: late
               (33_000_000 - 2 * t_ref, (9, 0)),         # before the edge: not taken from it
               (33_000_000, (9, 1))]                     # on the edge's own time: not after it
    assert cs.away_from_edges(changes, rises, window) == changes[1:]


# ---- the part and the cases --------------------------------------------------------------------------

def toy_model():
    """Period 32 us at (4, 64), 0.2 % per fine LSB and 5 % per coarse code; first period 1 us longer."""
    def period_s(p, c, f):
        return 32e-6 * (1.05 ** (4 - c)) * (1 - 0.002 * (f - 64))
    return types.SimpleNamespace(
        period_s=period_s,
        first_period_s=lambda p, old, new, t=0.1e-6: period_s(p, *new) + 1e-6,
        jitter_rms_s=lambda p, c, f: 40e-9 * (1.05 ** (4 - c)) * (1 - 0.002 * (f - 64)))


def test_part_count_and_sign():
    m = toy_model()
    part = cs.Part(m, None, 1.0)
    assert part.count((4, 64)) == pytest.approx(1024.0)
    assert part.count_error((4, 63)) == pytest.approx(1024 * 0.002)       # lower code: slow, positive
    assert part.count_error((4, 65)) == pytest.approx(-1024 * 0.002)
    fast = cs.Part(m, None, 2.0)                                           # twice the frequency
    assert fast.count((4, 64)) == pytest.approx(512.0)


def test_part_first_period_keeps_the_models_extra_time():
    m = toy_model()
    part = cs.Part(m, None, 1.25)
    assert part.first_period_s((4, 0), (4, 64), 0.1e-6) == pytest.approx(32e-6 / 1.25 + 1e-6)


def test_part_jitter_follows_the_code_and_the_parts_period():
    """The injected jitter is the model's at the code in force (not at the default code), scaled with the
    part's period."""
    m = toy_model()
    part = cs.Part(m, None, 1.0)
    assert part.jitter_s((4, 64)) == pytest.approx(40e-9)
    assert part.jitter_s((2, 64)) == pytest.approx(40e-9 * 1.05 ** 2)          # a slower code: more
    assert part.jitter_s((4, 0)) == pytest.approx(40e-9 * 1.128)
    assert part.jitter_s((4, 0)) / part.jitter_s((4, 64)) == pytest.approx(part.period_s((4, 0))
                                                                         / part.period_s((4, 64)))
    fast = cs.Part(m, None, 1.25)                                                # periods 1.25 times shorter
    assert fast.jitter_s((4, 64)) == pytest.approx(40e-9 / 1.25)


def test_part_jitter_of_the_projects_model_follows_the_code():
    """With the project's model and a committed set: the jitter differs between codes as the model's does,
    and the default code's is not the one of a far code."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import gartick_model as gm
    p = gm.Params.from_json(os.path.join(ROOT, "model", "params", "tt.json"))
    part = cs.Part(gm, p, 1.0)
    for code in ((0, 0), (4, 91), (15, 127), (8, 3)):
        assert part.jitter_s(code) == pytest.approx(gm.jitter_rms_s(p, *code), rel=1e-12)
    assert part.jitter_s((0, 0)) > 1.5 * part.jitter_s((15, 127))
    assert cs.Part(gm, p, 2.0).jitter_s((0, 0)) == pytest.approx(part.jitter_s((0, 0)) / 2)


def test_part_best_code():
    m = toy_model()
    code, err = cs.Part(m, None, 1.0).best()
    assert code == (4, 64) and err == pytest.approx(0.0, abs=1e-9)


def test_boundary_scale_puts_the_count():
    m = toy_model()
    for c, count in ((1, 1044), (15, 1020)):
        s = cs.boundary_scale(m, None, c, count)
        assert cs.Part(m, None, s).count((c, 0)) == pytest.approx(count, rel=1e-12)
    with pytest.raises(cs.CalSimError):
        cs.boundary_scale(m, None, 3, 0)


def test_cal_cases_cover_every_boundary():
    cases = cs.cal_cases(toy_model(), None)
    assert cases[0] == {"name": "corner", "scale": 1.0, "seed": 1}
    assert len(cases) == 1 + 15 * 19
    assert len({c["name"] for c in cases}) == len(cases)
    assert len({c["seed"] for c in cases}) == len(cases)
    names = {c["name"] for c in cases}
    assert {"c1_at1020", "c1_at1044", "c15_at1056"} <= names
    assert "c0_at1044" not in names and "c16_at1044" not in names


def test_logic_and_cal_modules_exist():
    # the benches name these files; a rename must fail here, not in a bench run
    for f in ("drive.py", "logic_cases.py", "cal_cases.py", "tb_gt_cal.sv"):
        assert os.path.isfile(os.path.join(cs.LOGIC_DIR, f)), f
    assert os.path.isfile(cs.RTL)


def test_period_trace_known_answer():
    t = cs.T_REF_PS
    # start at 0; rco edges at 10, 1034, 2050 cycles (+1 ps); the code changes 3 cycles after each edge
    rises = [10 * t, 1034 * t, 2050 * t + 1]
    events = [(0, (4, 79), 0, 0, 0), (13 * t, (8, 0), 1, 0, 0), (1037 * t, (4, 0), 1, 0, 0),
              (2053 * t, (4, 64), 1, 0, 0)]
    tr = cs.period_trace(events, rises, 0, 2050 * t + 1)
    # the first period holds (8, 0) for 1024 cycles, the second (4, 0) for 1016 (and 1 ps)
    assert tr == [[8, 0, 1024.0], [4, 0, 1016.0]]
    # done before the last edge: one period
    assert cs.period_trace(events, rises, 0, 1040 * t) == [[8, 0, 1024.0]]


def test_period_trace_garbled_fails():
    t = cs.T_REF_PS
    with pytest.raises(cs.CalSimError):
        cs.period_trace([(5 * t, (1, 1)), (1 * t, (2, 2))], [10 * t, 20 * t], 0, 20 * t)
    with pytest.raises(cs.CalSimError):
        cs.period_trace([(30 * t, (1, 1))], [10 * t, 20 * t], 0, 20 * t)
