"""Known-answer tests of tools/datasheet_plots.py's readers (the datasheet's curves), on small inputs written
here in the formats of the run folder's files, and its refusals of a missing or garbled input."""
import dataclasses
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("datasheet_plots", os.path.join(ROOT, "tools", "datasheet_plots.py"))
dp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dp)
gm = dp.gm

VDD = 1.8


def clock_points(t_start, period, t_end, edge=10e-9):
    """A 50 % clock from low at t_start, its first rising edge at t_start + period / 4 (mid-edge), then one
    every `period` while the whole period fits before t_end; low to t_end. Returns (t, v)."""
    t, v = [t_start], [0.0]
    x = t_start + period / 4 - edge / 2
    while x + period + edge < t_end:
        t += [x, x + edge, x + period / 2, x + period / 2 + edge]
        v += [0.0, VDD, VDD, 0.0]
        x += period
    t.append(t_end)
    v.append(0.0)
    return t, v


def write_wrdata(path, t, cols):
    with open(path, "w") as fh:
        for i, x in enumerate(t):
            fh.write(" ".join(f"{x:.12e} {c[i]:.10e}" for c in cols) + "\n")


# ---- NAME = number lines, corner headers ---------------------------------------------------------------

def test_figures_lines_known_answer(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("code = 774\nf_khz = 31.229\n\nnearest_pct = -6.7e-2\n")
    assert dp.read_figures(str(p)) == {"code": 774.0, "f_khz": 31.229, "nearest_pct": -0.067}


@pytest.mark.parametrize("text", ["code = 774\nverify failed at (6, 6)\n", "code = seven\n", "code = 1\ncode = 2\n",
                                  "f_khz = nan\n", "", "code=774\n"])
def test_figures_lines_garbled_fail(tmp_path, text):
    p = tmp_path / "command.log"
    p.write_text(text)
    with pytest.raises(dp.PlotError):
        dp.read_figures(str(p))


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(dp.PlotError):
        dp.read_figures(str(tmp_path / "command.log"))


def test_header_known_answer_and_garbled(tmp_path):
    p = tmp_path / "header.spice"
    p.write_text("* slow\n.option seed=1\n.temp 0\n.param vdd=1.6\n")
    assert dp.read_header(str(p)) == (1.6, 0.0)
    p.write_text("* slow\n.param vdd=1.6\n")
    with pytest.raises(dp.PlotError):
        dp.read_header(str(p))
    p.write_text(".temp 70\n.param vdd=2.0\n.param vdd=1.8\n")
    with pytest.raises(dp.PlotError):
        dp.read_header(str(p))


# ---- the trim search's code, the cal bench's searches -----------------------------------------------------

def test_trim_point_splits_the_code(tmp_path):
    (tmp_path / "command.log").write_text("f_khz = 31.229\ncode = 774\n")
    assert dp.trim_point(str(tmp_path)) == ((6, 6), pytest.approx(31229.0))
    (tmp_path / "command.log").write_text("f_khz = 31.25\ncode = 1663\n")
    assert dp.trim_point(str(tmp_path))[0] == (12, 127)


@pytest.mark.parametrize("text", ["f_khz = 31.2\ncode = 2048\n", "f_khz = 31.2\ncode = 77.5\n", "code = 774\n"])
def test_trim_point_bad_code_or_missing_figure(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(dp.PlotError):
        dp.trim_point(str(tmp_path))


def cal_records(cases, end=True):
    lines = [{"kind": "plan", "cases": [c["name"] for c in cases]}]
    for c in cases:
        lines.append({"kind": "case", "ok": True, "why": "", "finished": True, "scale": 1.0, **c})
    if end:
        lines.append({"kind": "end"})
    return "".join(json.dumps(x) + "\n" for x in lines)


CAL_PASS1 = [
    {"name": "c3_at1020", "final": [2, 100], "iterations": 16, "err_counts": -4.5},
    {"name": "corner", "final": [6, 13], "iterations": 2, "err_counts": 0.46,
     "trace": [[8, 0, 961.5], [4, 0, 1070.0]]},
    {"name": "c3_at1022", "final": [2, 98], "iterations": 15, "err_counts": 1.25},
]
CAL_PASS2 = [
    {"name": "c3_at1020/d0", "final": [2, 100], "iterations": 16, "err_counts": -4.5},
    {"name": "c3_at1020/d1", "final": [2, 101], "iterations": 17, "err_counts": 4.8765},
    {"name": "c3_at1022/d0", "final": [2, 98], "iterations": 14, "err_counts": 1.25},
    {"name": "c3_at1022/d1", "final": [2, 97], "iterations": 15, "err_counts": -0.75},
]
CAL_LOG = ("case corner: scale 1.00000, code (6, 13), error +0.46 counts, 2 periods\n"
           "draws of case c3_at1020: 2, worst 4.877 counts; final code, error, draws: (2, 100) -4.50 x 1\n"
           "worst error in case c3_at1020/d1, most periods in case c3_at1020/d1 (pass 1: 3 cases)\n"
           "err_counts = 4.877\niterations = 17\ndraws = 2\n")


def cal_folder(tmp_path, pass1=CAL_PASS1, pass2=CAL_PASS2, log=CAL_LOG):
    d = tmp_path / "cal"
    d.mkdir(exist_ok=True)
    (d / "cal_pass1.jsonl").write_text(cal_records(pass1))
    (d / "cal_pass2.jsonl").write_text(cal_records(pass2))
    (d / "command.log").write_text(log)
    return d


def test_cal_searches_known_answer(tmp_path):
    s = dp.cal_searches(str(cal_folder(tmp_path)))
    cases = s["cases"]
    assert [x["name"] for x in cases] == ["corner", "c3_at1020", "c3_at1022"]   # the corner's own part first
    assert cases[0]["trace"][1] == [4, 0, 1070.0]
    assert cases[0]["final"] == (6, 13) and cases[0]["err_counts"] == 0.46 and cases[0]["iterations"] == 2
    assert cases[1]["err_counts"] == -4.5 and cases[1]["iterations"] == 16
    assert list(s["draws"]) == ["c3_at1020", "c3_at1022"]
    assert [x["err_counts"] for x in s["draws"]["c3_at1020"]] == [-4.5, 4.8765]
    assert [x["iterations"] for x in s["draws"]["c3_at1022"]] == [14, 15]
    assert (s["err_counts"], s["iterations"], s["draws_each"]) == (4.877, 17, 2)


@pytest.mark.parametrize("log", [
    CAL_LOG.replace("err_counts = 4.877", "err_counts = 4.5"),        # the worst of pass 1 only
    CAL_LOG.replace("err_counts = 4.877", "err_counts = 9.754"),      # twice the worst
    CAL_LOG.replace("iterations = 17", "iterations = 16"),            # the most periods of pass 1 only
    CAL_LOG.replace("draws = 2", "draws = 100"),                      # more draws than recorded
    CAL_LOG.replace("iterations = 17\n", ""),                         # a figure missing
    CAL_LOG.replace("draws = 2", "draws = two"),                       # a figure garbled
    CAL_LOG + "draws = 2\n",                                          # a figure given twice
])
def test_cal_searches_refuse_records_that_are_not_the_bench_figures(tmp_path, log):
    with pytest.raises(dp.PlotError):
        dp.cal_searches(str(cal_folder(tmp_path, log=log)))


def test_cal_searches_worst_is_the_absolute_error_in_either_order(tmp_path):
    flip = [dict(c, err_counts=-c["err_counts"]) for c in CAL_PASS2]
    s = dp.cal_searches(str(cal_folder(tmp_path, pass2=flip)))          # -4.8765 is the worst, not 4.5
    assert s["err_counts"] == 4.877
    swap = [dict(c, err_counts=9.0 if c["name"] == "c3_at1022" else c["err_counts"]) for c in CAL_PASS1]
    d = cal_folder(tmp_path, pass1=swap, log=CAL_LOG.replace("4.877", "9.000"))   # the worst in pass 1
    assert dp.cal_searches(str(d))["err_counts"] == 9.0


def test_cal_searches_refuse_a_partial_run_or_a_search_without_result(tmp_path):
    d = cal_folder(tmp_path)
    own = [{"name": "corner", "final": [6, 13], "iterations": 2, "err_counts": 0.4,
            "trace": [[8, 0, 961.5], [4, 0, 1070.0]]}]
    bad = [
        ("cal_pass1.jsonl", cal_records(CAL_PASS1, end=False)),
        ("cal_pass2.jsonl", cal_records(CAL_PASS2, end=False)),
        ("cal_pass1.jsonl", cal_records([{"name": "corner", "final": None, "iterations": None,
                                          "err_counts": None, "finished": False, "ok": False, "why": "no done"}])),
        ("cal_pass1.jsonl", cal_records([c for c in CAL_PASS1 if c["name"] != "corner"])),   # no own part
        ("cal_pass1.jsonl", cal_records([dict(own[0], iterations=3)] + CAL_PASS1[::2])),   # trace too short
        ("cal_pass2.jsonl", cal_records(CAL_PASS2 + [{"name": "c9_at1040/d0", "final": [8, 1],
                                                      "iterations": 14, "err_counts": 0.1}])),   # not of pass 1
        ("cal_pass2.jsonl", cal_records([dict(c, name=c["name"].replace("/d", "-")) for c in CAL_PASS2])),
        ("cal_pass1.jsonl", '{"kind": "plan", "cases": ["corner"]}\n{"kind": "case", "name": "corner", "ok": tr\n'),
    ]
    for name, text in bad:
        good = (d / name).read_text()
        (d / name).write_text(text)
        with pytest.raises(dp.PlotError):
            dp.cal_searches(str(d))
        (d / name).write_text(good)
    dp.cal_searches(str(d))
    for name in ("cal_pass1.jsonl", "cal_pass2.jsonl", "command.log"):
        os.rename(d / name, d / "away")
        with pytest.raises(dp.PlotError):
            dp.cal_searches(str(d))
        os.rename(d / "away", d / name)


def test_cal_searches_refuse_the_old_single_record(tmp_path):
    d = tmp_path / "cal"
    d.mkdir()
    (d / "cal.jsonl").write_text(cal_records(CAL_PASS1))
    (d / "command.log").write_text(CAL_LOG)
    with pytest.raises(dp.PlotError, match="cal_pass1.jsonl"):
        dp.cal_searches(str(d))


def test_case_position_order():
    assert dp.case_position("corner") == 0.0
    assert dp.case_position("c3_at1038") == pytest.approx(3.0)
    assert dp.case_position("c3_at1020") == pytest.approx(2.55)
    assert dp.case_position("c3_at1056") == pytest.approx(3.45)       # a higher count lies to the right
    assert dp.case_position("c15_at1020") > dp.case_position("c14_at1056")
    with pytest.raises(dp.PlotError):
        dp.case_position("default_part")


# ---- waveforms -----------------------------------------------------------------------------------------

def test_decimate_keeps_each_slice_least_and_greatest_in_time_order():
    t = [i * 1e-9 for i in range(10000)]
    y = [0.0] * 10000
    y[1234], y[7001] = 1.8, -0.3                     # a spike up and one down, each in its own slice
    other = [float(i) for i in range(10000)]
    td, (yd, od) = dp.decimate(t, [y, other], n=10)
    assert len(td) <= 20 and td == sorted(td)
    assert max(yd) == 1.8 and min(yd) == -0.3
    assert t[1234] in td and t[7001] in td
    assert od == [float(t.index(x)) for x in td]     # every vector cut at the same samples
    short_t, (short_y,) = dp.decimate(t[:30], [y[:30]], n=20)
    assert short_t == t[:30] and short_y == y[:30]


def drift_folder(tmp_path, periods):
    d = tmp_path / "drift"
    d.mkdir()
    for tc, per in periods.items():
        t, clk = clock_points(0.0, per, 100e-6)
        write_wrdata(d / f"drift{tc}.txt", t, [clk, [VDD] * len(t)])
    return d


def test_drift_bench_figures_known_answer(tmp_path):
    d = drift_folder(tmp_path, {0: 10e-6, 27: 10.2e-6, 70: 10.5e-6})
    f = dp.bench_figures("drift", str(d))
    assert f["f_0c_khz"] == pytest.approx(100.0, rel=1e-6)
    assert f["f_27c_khz"] == pytest.approx(1e3 / 10.2, rel=1e-6)
    assert f["f_70c_khz"] == pytest.approx(1e3 / 10.5, rel=1e-6)
    assert "SIGNOFF_DIR" not in os.environ or os.environ["SIGNOFF_DIR"] != str(d)


def test_drift_bench_missing_or_garbled_wave_fails(tmp_path):
    d = drift_folder(tmp_path, {0: 10e-6, 27: 10.2e-6})
    with pytest.raises(dp.PlotError):
        dp.bench_figures("drift", str(d))
    (d / "drift70.txt").write_text("0.0 0.0 0.0 1.8\n1e-9 0.1 1e-9\n")
    with pytest.raises(dp.PlotError):
        dp.bench_figures("drift", str(d))


# ---- the model bench's check codes ------------------------------------------------------------------------

def model_folder(tmp_path, scale=0.98, record_scale=1.0):
    """A model bench folder at tt: the committed tt parameter set with a record, the corner header, and a
    check.txt whose clock runs at each check code's model period times `scale` in that code's segment (the
    bench's own schedule). The record holds the frequencies times 1 / record_scale."""
    p = gm.Params.from_json(os.path.join(ROOT, "model", "params", "tt.json"))
    sched, t_stop = dp.model_bench.check_schedule(p)
    ends = [s[0] for s in sched[1:]] + [t_stop]
    t, v, want = [], [], []
    for (t0, c, f), t1 in zip(sched, ends):
        per = gm.period_s(p, c, f) * scale
        start = max(t0, dp.model_bench.T_RELEASE)
        if t and start <= t[-1]:
            start = t[-1] + 1e-9
        tt, vv = clock_points(start, per, t1 - 1e-9)
        t += tt
        v += vv
        want.append(((c, f), 1 / per))
    d = tmp_path / "model"
    d.mkdir()
    write_wrdata(d / "check.txt", t, [v])
    (d / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    rec = {"generator": "test", "netlist": "schematic, extracted: gt_core, gt_tcap",
           "check": {f"{c},{f}": fr / record_scale for (c, f), fr in want}}
    p.to_json(str(d / "params.json"), generated=rec)
    return d, want, p


def test_check_points_known_answer(tmp_path):
    d, want, p = model_folder(tmp_path)
    pts, netlist, p_run, setting = dp.check_points(str(d))
    assert [cf for cf, _ in pts] == [cf for cf, _ in want] == dp.model_bench.CHECK_CODES
    for (_, f), (_, w) in zip(pts, want):
        assert f == pytest.approx(w, rel=1e-7)
    assert netlist == "schematic, extracted: gt_core, gt_tcap"
    assert dataclasses.asdict(p_run) == dataclasses.asdict(p) and setting == (1.8, 27.0)


def test_check_points_refuse_a_record_that_is_not_the_wave(tmp_path):
    d, _, _ = model_folder(tmp_path, record_scale=1.01)
    with pytest.raises(dp.PlotError):
        dp.check_points(str(d))


def test_check_points_missing_wave_fails(tmp_path):
    d, _, _ = model_folder(tmp_path)
    os.remove(d / "check.txt")
    with pytest.raises(dp.PlotError):
        dp.check_points(str(d))


# ---- the whole script ------------------------------------------------------------------------------------

def test_main_fails_and_writes_nothing_on_a_run_without_its_files(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"name": "gartick", "verdict": "OPEN"}))
    out = tmp_path / "out"
    assert dp.main([str(run), str(out)]) == 1
    assert "no bench folder" in capsys.readouterr().err
    assert not out.exists() or not os.listdir(out)
    assert dp.main([str(tmp_path / "none"), str(out)]) == 1


def test_default_label_names_the_run_and_needs_its_report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "gartick", "verdict": "OPEN"}))
    assert dp.default_label(str(tmp_path)) == f"signoff run of gartick (verdict OPEN), folder {tmp_path.name}"
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(dp.PlotError):
        dp.default_label(str(tmp_path))
