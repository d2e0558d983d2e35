"""Known-answer tests of the bench figures computed in benches/figures.py."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures as F  # noqa: E402
from gartick import measure as m  # noqa: E402

VDD = 1.8


def clock(periods, t0=1e-6, edge=10e-9):
    """A 50% clock whose successive periods are given; the first rising edge at t0 + edge/2."""
    t, v, x = [0.0, t0], [0.0, 0.0], t0
    for p in periods:
        t += [x + edge, x + p / 2, x + p / 2 + edge, x + p]
        v += [VDD, VDD, 0.0, 0.0]
        x += p
    return t, v


def bits(code):
    c, f = code
    return [(c >> k) & 1 for k in range(4)] + [(f >> k) & 1 for k in range(7)]


def step_run(segments, lat=0.1e-6, skew=3e-9, t0=1e-6):
    """A run of the step bench: segments = [(code, [periods])]; each new code reaches the pins lat after
    the rising edge that starts its first period, fine bit i a further i*skew later. Returns
    (t, clk, v, pins) on one time base, as wrdata writes them."""
    periods = [p for _, ps in segments for p in ps]
    tc, vc = clock(periods, t0=t0)
    edges, x = [], t0 + 5e-9
    for _, ps in segments:
        edges.append(x)
        x += sum(ps)
    changes = []                                  # (time, pin, value)
    for k in range(1, len(segments)):
        old, new = bits(segments[k - 1][0]), bits(segments[k][0])
        for pin in range(11):
            if old[pin] != new[pin]:
                changes.append((edges[k] + lat + (pin - 4) * skew * (pin >= 4), pin, new[pin]))
    tt = sorted(set(tc + [c[0] for c in changes] + [c[0] + 1e-9 for c in changes]))
    clk = [v for v in __import__("numpy").interp(tt, tc, vc)]
    pins = []
    for pin in range(11):
        val, wave, ch = bits(segments[0][0])[pin], [], sorted(c for c in changes if c[1] == pin)
        for x in tt:
            while ch and x >= ch[0][0] + 1e-9:
                val = ch.pop(0)[2]
            wave.append(val * VDD)
        pins.append(wave)
    return tt, clk, VDD, pins


SETTLED = {F.STEP_START: 32e-6, (0, 0): 40e-6, (8, 0): 25e-6, (4, 0): 30e-6, (4, 64): 28e-6, (4, 32): 29e-6, (4, 63): 28.02e-6}


def segments(first=None, second=None):
    """The bench's sequence at the settled periods; first/second: {code: period} replacing the first or
    second period after the step into that code."""
    first, second = first or {}, second or {}
    seq = [(F.STEP_START, 2)] + [(c, 2 if name is None else 3) for c, name in F.STEP_SEQUENCE]
    out = []
    for code, n in seq:
        ps = [SETTLED[code]] * n
        ps[0] = first.get(code, ps[0])
        ps[1] = second.get(code, ps[1])
        out.append((code, ps))
    out[-1] = (out[-1][0], out[-1][1] + [SETTLED[out[-1][0]]])    # the run goes on to one more edge
    return out


def test_decode_steps_groups_skewed_fine_bits():
    t, _, v, pins = step_run([((4, 63), [30e-6]), ((4, 64), [30e-6, 30e-6])])
    start, steps = F.decode_steps(t, pins, v)
    assert start == (4, 63)
    assert [c for _, c in steps] == [(4, 64)]           # one step, not the transient codes of the skew
    assert steps[0][0] == pytest.approx(1e-6 + 5e-9 + 30e-6 + 0.1e-6, abs=2e-9)


def test_step_figures_known_answer():
    # coarse: first period 1 us short (-32 counts), second 0.5 us long (+16); fine MSB up: +2 counts
    segs = segments(first={(8, 0): 24e-6, (4, 64): 28e-6 + 62.5e-9}, second={(8, 0): 25.5e-6})
    runs = {"100ns": step_run(segs), "300ns": step_run(segments(), lat=0.3e-6)}
    out = F.step_figures(runs)
    assert out["err1_coarse_100ns_counts"] == pytest.approx(-32, abs=1e-3)
    assert out["err2_coarse_100ns_counts"] == pytest.approx(16, abs=1e-3)
    assert out["err1_coarse_300ns_counts"] == pytest.approx(0, abs=1e-3)
    assert out["err1_coarse_counts"] == pytest.approx(-32, abs=1e-3)
    # the settled (4,64) period is the mean of the third periods after fineup and carry, both runs
    assert out["err1_fineup_counts"] == pytest.approx(2, abs=1e-3)
    assert out["err1_counts"] == pytest.approx(32, abs=1e-3)
    assert out["err2_counts"] == pytest.approx(16, abs=1e-3)


def test_step_figures_worst_in_both_orders():
    short = step_run(segments(first={(4, 32): 29e-6 - 1e-6}))            # -32 counts
    long_ = step_run(segments(first={(4, 32): 29e-6 + 1.25e-6}), lat=0.3e-6)   # +40 counts
    a = F.step_figures({"100ns": short, "300ns": long_})
    b = F.step_figures({"100ns": long_, "300ns": short})
    assert a["err1_finedn_counts"] == pytest.approx(40, abs=1e-3)
    assert b["err1_finedn_counts"] == pytest.approx(40, abs=1e-3)
    assert a["err1_counts"] == pytest.approx(40, abs=1e-3) and b["err1_counts"] == pytest.approx(40, abs=1e-3)


def test_step_figures_refuses_a_wrong_sequence_or_a_late_step():
    segs = segments()
    wrong = [segs[0], ((8, 1), segs[1][1])] + segs[2:]
    with pytest.raises(m.MeasureError):
        F.step_figures({"100ns": step_run(wrong), "300ns": step_run(segs)})
    with pytest.raises(m.MeasureError):                       # a step 5 us after the edge
        F.step_figures({"100ns": step_run(segs, lat=5e-6), "300ns": step_run(segs)})


def test_step_fails_without_its_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(m.MeasureError):
        F.step()


def test_sensitivity_known_answer_and_both_orders():
    # 1 % change from 1.6 to 1.8 V (0.2 V): 5 %/V; 0.2 % from 1.8 to 2.0: 1 %/V
    assert F.sensitivity({1.6: 99.0, 1.8: 100.0, 2.0: 100.2}) == pytest.approx(5.0)
    assert F.sensitivity({1.6: 99.8, 1.8: 100.0, 2.0: 101.0}) == pytest.approx(5.0)
    assert F.sensitivity({1.6: 101.0, 1.8: 100.0, 2.0: 99.8}) == pytest.approx(5.0)
    with pytest.raises(m.MeasureError):
        F.sensitivity({1.8: 100.0})


def test_drift_known_answer_and_both_orders():
    assert F.drift_pct({0: 103.0, 27: 100.0, 70: 98.0}) == pytest.approx(3.0)
    assert F.drift_pct({0: 98.0, 27: 100.0, 70: 103.0}) == pytest.approx(3.0)
    assert F.drift_pct({0: 100.5, 27: 100.0, 70: 94.0}) == pytest.approx(6.0)
    with pytest.raises(m.MeasureError):
        F.drift_pct({0: 100.0, 70: 99.0})


def test_event_times_direction():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.8, 1.8, 0.0]
    assert F.event_times(t, v, 0.9, rising=True) == [pytest.approx(0.5)]
    assert F.event_times(t, v, 0.9, rising=False) == [pytest.approx(2.5)]


def test_main_fails_without_its_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert F.main(["figures.py", "top"]) == 1
    assert "cannot measure" in capsys.readouterr().err
    assert F.main(["figures.py", "nosuchbench"]) == 2


def test_main_top_known_answer(tmp_path, monkeypatch, capsys):
    t, v = clock([32e-6] * 12, t0=100e-6)
    rows = [f"{a:.12e} {b:.6e} {a:.12e} {VDD:.6e}" for a, b in zip(t, v)]
    (tmp_path / "clk.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert F.main(["figures.py", "top"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["f_khz"]) == pytest.approx(31.25, rel=1e-6)
    assert float(out["count_err"]) == pytest.approx(0.0, abs=1e-3)
    assert float(out["duty_pct"]) == pytest.approx(50.0, abs=0.1)


def test_top_model_known_answer_both_signs_and_bad_inputs(tmp_path, monkeypatch, capsys):
    import json
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import gartick_model as gm
    src = os.path.join(os.path.dirname(__file__), "..", "model", "params", "tt.json")
    d = json.load(open(src))
    pdir = tmp_path / "params"
    pdir.mkdir()
    (pdir / "tt.json").write_text(json.dumps(d))
    fm = gm.f_hz(gm.Params.from_json(str(pdir / "tt.json")), *F.DEFAULT_CODE)
    monkeypatch.setattr(F, "PARAMS_DIR", str(pdir))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for scale in (1.02, 0.97):                     # the clock 2 % fast, then 3 % slow, of the model
        per = 1.0 / (fm * scale)
        t, v = clock([per] * 12, t0=100e-6)
        rows = [f"{a:.12e} {b:.6e} {a:.12e} {VDD:.6e}" for a, b in zip(t, v)]
        (tmp_path / "clk.txt").write_text("\n".join(rows) + "\n")
        assert F.main(["figures.py", "top_model"]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(out["f_model_khz"]) == pytest.approx(fm / 1e3, rel=1e-5)
        assert float(out["model_err_pct"]) == pytest.approx(100 * (scale - 1), abs=0.01)
    # no parameter set for the corner, a garbled one, and no corner at all: each fails
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert F.main(["figures.py", "top_model"]) == 1
    (pdir / "tt.json").write_text("{ not json")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert F.main(["figures.py", "top_model"]) == 1
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert F.main(["figures.py", "top_model"]) == 1


def write_mc(tmp_path, t, v, t_step):
    pin = [0.0 if a < t_step else VDD for a in t]
    rows = [f"{a:.12e} {b:.6e} {a:.12e} {VDD:.6e} {a:.12e} {p:.6e}" for a, b, p in zip(t, v, pin)]
    (tmp_path / "mc.txt").write_text("\n".join(rows) + "\n")


def test_mc_known_answer_and_glitch(tmp_path, monkeypatch, capsys):
    # 50 us at the low code (from the second rising edge on), 25 us after the step
    lo = [50e-6] * 5
    t_step = 1e-6 + sum(lo) + 0.2e-6
    t, v = clock(lo + [25e-6] * 6)
    write_mc(tmp_path, t, v, t_step)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert F.main(["figures.py", "mc"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["f_lo_khz"]) == pytest.approx(20.0, rel=1e-6)
    assert float(out["f_hi_khz"]) == pytest.approx(40.0, rel=1e-6)
    assert float(out["glitches"]) == 0
    # a 1.5 ns full-swing pulse 20 ns before a rising edge at the high code: the sample fails, it never
    # reads as a higher frequency
    x = 1e-6 + sum(lo) + 3 * 25e-6 - 21.5e-9
    pts = sorted([(a, b) for a, b in zip(t, v) if not x <= a <= x + 2e-9]
                 + [(x, 0.0), (x + 0.1e-9, VDD), (x + 1.6e-9, VDD), (x + 1.7e-9, 0.0)])
    write_mc(tmp_path, [a for a, _ in pts], [b for _, b in pts], t_step)
    assert F.main(["figures.py", "mc"]) == 1
    assert "glitch" in capsys.readouterr().err


def test_reach_known_answer_dead_clock_and_glitch(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def write(t, v):
        rows = [f"{a:.12e} {b:.6e} {a:.12e} {VDD:.6e}" for a, b in zip(t, v)]
        (tmp_path / "reach.txt").write_text("\n".join(rows) + "\n")

    def figures():
        return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))

    t, v = clock([35e-6] * 5)                       # 28.57 kHz from the second rising edge on
    write(t, v)
    assert F.main(["figures.py", "reach"]) == 0
    out = figures()
    assert float(out["f_lo_khz"]) == pytest.approx(1e3 / 35.0, rel=1e-5)
    assert float(out["started"]) == 1 and float(out["glitches"]) == 0
    write([0.0, 100e-6], [0.0, 0.0])                 # never starts: started 0, no frequency
    assert F.main(["figures.py", "reach"]) == 0
    assert figures() == {"started": "0"}
    t, v = clock([35e-6, 35e-6, 34.9e-6, 0.1e-6, 35e-6, 35e-6])   # a 0.1 us period among 35 us ones
    write(t, v)
    assert F.main(["figures.py", "reach"]) == 1


# ---- the cosim bench ------------------------------------------------------------------------------------

COSIM_TRIALS = [(8, 0), (4, 0), (6, 0), (5, 0), (5, 64), (5, 64), (5, 32), (5, 48), (5, 40), (5, 44),
                (5, 42), (5, 43), (5, 42)]


def cosim_run(trials=COSIM_TRIALS, final=(5, 42), p_after=31.9e-6, n_after=5, err=0, t0=10e-6,
              start=F.COSIM_RESET_CODE, late_change=None):
    """A calibration as the cosim bench writes it: clk (10 ns edges, first rising edge at t0 + 5 ns) with
    three periods of 32 us at the start code, busy rising in the middle of the third; from the next edge
    one period of 30 us at each trial code, done 0.1 us after the edge that puts the final code in force,
    then periods of p_after up to the n_after-th rising edge after done (n_after - 1 whole periods after
    done; the bench stops at the 6th edge). The code on the pins changes 0.1 us after each edge. Returns the
    clk file's (t, clk, vdd) and the pins file's (t, pins, busy, done, err) on a 20 ns grid."""
    periods = [32e-6] * 3 + [30e-6] * len(trials) + [p_after] * (n_after + 1)
    tc, clk = clock(periods, t0=t0)
    edges = [t0 + 5e-9 + sum(periods[:k]) for k in range(len(periods) + 1)]
    t_busy = edges[2] + 16e-6
    changes = [(edges[3 + k] + 0.1e-6, c) for k, c in enumerate(list(trials) + [final])]
    t_done = changes[-1][0]
    if late_change:
        changes.append(late_change)
    n = int(tc[-1] / 20e-9)                      # the grid ends within the simulation, as linearize does
    tp = [k * 20e-9 for k in range(n + 1)]
    pins = [[] for _ in range(11)]
    flags = [[], [], []]
    for x in tp:
        code = start
        for tx, c in changes:
            if x >= tx:
                code = c
        for k, bit in enumerate(bits(code)):
            pins[k].append(bit * VDD)
        flags[0].append(VDD if t_busy <= x < t_done else 0.0)
        flags[1].append(VDD if x >= t_done else 0.0)
        flags[2].append(VDD if (err and x >= t_done) else 0.0)
    return (tc, clk, [VDD] * len(tc)), (tp, pins, *flags)


def cosim_figures(run):
    (tc, clk, vdd), (tp, pins, busy, done, err) = run
    return F.cosim_figures(tc, clk, vdd, tp, pins, busy, done, err)


def test_cosim_known_answer():
    figs, trials = cosim_figures(cosim_run())
    assert (figs["coarse"], figs["fine"]) == (5, 42)
    assert figs["iterations"] == 13              # the periods of the 13 trial codes: edges 3..16
    assert figs["err"] == 0
    assert figs["err_counts"] == pytest.approx(1024 - 31.9e-6 * 32e6, abs=1e-3)   # 3.2 counts, fast
    assert figs["f_khz"] == pytest.approx(1e3 / 31.9, rel=1e-6)
    assert figs["glitches"] == 0
    assert [c for _, _, c in trials] == COSIM_TRIALS + [(5, 42)] * 5
    assert trials[0][1] == pytest.approx(30e-6, rel=1e-9) and trials[-1][1] == pytest.approx(31.9e-6, rel=1e-9)
    # a slow final code reads as the same magnitude; fewer trials, fewer iterations
    figs, _ = cosim_figures(cosim_run(trials=COSIM_TRIALS[:12], p_after=32.1e-6))
    assert figs["iterations"] == 12
    assert figs["err_counts"] == pytest.approx(3.2, abs=1e-3)


def test_cosim_err_and_a_search_that_did_not_end():
    figs, _ = cosim_figures(cosim_run(err=1, final=(4, 79)))
    assert figs["err"] == 1 and (figs["coarse"], figs["fine"]) == (4, 79)
    (tc, clk, vdd), (tp, pins, busy, done, err) = cosim_run()
    with pytest.raises(m.MeasureError, match="did not end"):
        F.cosim_figures(tc, clk, vdd, tp, pins, busy, [0.0] * len(tp), err)
    # gt_cal never ran (d_cosim found no compiled design, and its outputs stay at 0): no search, no figure
    zero = [0.0] * len(tp)
    with pytest.raises(m.MeasureError, match="busy rose 0 times"):
        F.cosim_figures(tc, clk, vdd, tp, [zero] * 11, zero, zero, zero)


def test_cosim_refuses_a_short_window_a_glitch_a_moved_code_or_a_wrong_start():
    with pytest.raises(m.MeasureError):                      # 3 whole periods after done, need 4
        cosim_figures(cosim_run(n_after=4))
    assert cosim_figures(cosim_run(n_after=5))[0]["iterations"] == 13   # 4 whole periods: enough
    (tc, clk, vdd), (tp, *rest) = cosim_run()             # pins past the simulation's end
    with pytest.raises(m.MeasureError, match="past"):
        cosim_figures(((tc[:-8], clk[:-8], vdd[:-8]), (tp, *rest)))
    # the pins' grid one step short of a grid point past the end (linearize's round-up): accepted
    step = tp[-1] - tp[-2]
    late = list(tp[:-1]) + [tp[-1]]
    tc2 = list(tc[:-1]) + [tp[-1] - 0.9 * step]
    assert cosim_figures(((tc2, clk, vdd), (late, *rest)))[0]["iterations"] == 13
    with pytest.raises(m.MeasureError):                      # the search did not start at the reset code
        cosim_figures(cosim_run(start=(4, 78)))
    run = cosim_run()
    with pytest.raises(m.MeasureError, match="moved"):      # a code change after done
        cosim_figures(cosim_run(late_change=(run[0][0][-1] - 40e-6, (5, 43))))
    # a 1.5 ns full-swing pulse 20 ns before a rising edge after done: no frequency
    (tc, clk, vdd), pins = run
    x = tc[-1] - 2 * 31.9e-6 - 21.5e-9
    pts = sorted([(a, b) for a, b in zip(tc, clk) if not x <= a <= x + 2e-9]
                 + [(x, 0.0), (x + 0.1e-9, VDD), (x + 1.6e-9, VDD), (x + 1.7e-9, 0.0)])
    with pytest.raises(m.MeasureError, match="glitch"):
        cosim_figures(((([a for a, _ in pts]), [b for _, b in pts], [VDD] * len(pts)), pins))


def test_cosim_fails_without_or_with_garbled_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert F.main(["figures.py", "cosim"]) == 1              # no files
    (tc, clk, vdd), (tp, pins, busy, done, err) = cosim_run()
    rows = [f"{a:.12e} {b:.6e} {a:.12e} {c:.6e}" for a, b, c in zip(tc, clk, vdd)]
    (tmp_path / "cosim_clk.txt").write_text("\n".join(rows) + "\n")
    cols = pins + [busy, done, err]
    prow = [" ".join(f"{x:.12e} {c[i]:.6e}" for c in cols) for i, x in enumerate(tp)]
    (tmp_path / "cosim_pins.txt").write_text("\n".join(prow) + "\n")
    assert F.main(["figures.py", "cosim"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert (float(out["coarse"]), float(out["fine"]), float(out["iterations"])) == (5, 42, 13)
    assert float(out["err_counts"]) == pytest.approx(3.2, abs=1e-3)
    lines = (tmp_path / "cosim_trials.txt").read_text().splitlines()
    assert lines[1].split()[4:] == ["8", "0"] and len(lines) == 1 + 18
    (tmp_path / "cosim_pins.txt").write_text("\n".join(prow[:50] + ["1e-6 garbled"] + prow[50:]) + "\n")
    assert F.main(["figures.py", "cosim"]) == 1
    assert "cannot measure" in capsys.readouterr().err


def with_runt(run, at, peak=0.7):
    """The run with a runt on clk at time `at` (clk low there): up to peak * VDD and back in 50 ns."""
    t, clk, v, pins = run
    add = [at, at + 5e-9, at + 45e-9, at + 50e-9]
    tt = sorted(set(t + add))
    import numpy as np
    ck = list(np.interp(tt, t, clk))
    for x, y in zip(add, [0.0, peak * VDD, peak * VDD, 0.0]):
        ck[tt.index(x)] = y
    idx = np.searchsorted(t, tt, side="right") - 1
    return tt, ck, v, [[p[i] for i in idx] for p in pins]


def test_step_figures_refuse_a_runt_inside_a_step_window():
    segs = segments()
    clean = step_run(segs)
    # the first step's first period starts at 1 us + 5 ns + 2 x 32 us (two periods at the default code);
    # its low half (25 us at (8,0)) is from 12.5 us on
    at = 1e-6 + 5e-9 + 2 * 32e-6 + 20e-6
    assert F.step_figures({"100ns": clean, "300ns": step_run(segs, lat=0.3e-6)})["err1_counts"] < 1
    with pytest.raises(m.MeasureError, match="runt"):
        F.step_figures({"100ns": with_runt(clean, at), "300ns": step_run(segs, lat=0.3e-6)})
    # the same runt between the windows (in the periods at the default code before the first step) is not
    # in a step
    F.step_figures({"100ns": with_runt(clean, 1e-6 + 5e-9 + 32e-6 + 20e-6), "300ns": step_run(segs, lat=0.3e-6)})
