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


def test_step_errors_first_period_is_the_one_holding_the_step():
    T0, T1 = 32e-6, 30e-6
    # settled at T1 after the step; the period holding the step is 31e-6, the next 30.5e-6
    t, v = clock([T0, T0, 31e-6, 30.5e-6] + [T1] * 5)
    t_step = 1e-6 + 2 * T0 + 0.3e-6          # just after the third rising edge
    e1, e2 = F.step_errors(t, v, VDD, t_step)
    assert e1 == pytest.approx((31e-6 - T1) * 32e6, abs=1e-6)      # +32 counts
    assert e2 == pytest.approx((30.5e-6 - T1) * 32e6, abs=1e-6)    # +16 counts


def test_step_errors_sign_of_a_short_first_period():
    t, v = clock([32e-6, 32e-6, 29e-6] + [30e-6] * 6)
    e1, _ = F.step_errors(t, v, VDD, 1e-6 + 64e-6 + 0.2e-6)
    assert e1 == pytest.approx(-32.0, abs=1e-6)


def test_step_errors_refuses_a_step_far_from_an_edge():
    t, v = clock([32e-6] * 10)
    with pytest.raises(m.MeasureError):
        F.step_errors(t, v, VDD, 1e-6 + 64e-6 + 16e-6)
    with pytest.raises(m.MeasureError):
        F.step_errors(t, v, VDD, 0.5e-6)          # before any edge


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
