"""The model (model/gartick_model.py), its block runs' arithmetic (model/blocks.py), the model bench's
figures (benches/model.py) and the committed parameter sets (model/params/*.json)."""

import copy
import dataclasses
import importlib.util
import json
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, ROOT)

import blocks  # noqa: E402
import gartick_model as gm  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PARAMS = {c: os.path.join(ROOT, "model", "params", f"{c}.json") for c in ("tt", "slow", "fast")}


def simple(**kw):
    """A parameter set with round numbers: R_fix 16 MOhm, segments 34 kOhm x 2^i, the plan's units,
    C 1 pF, t_d 1 us at the default fine code, V(rtop) 0.4 V; no lag, injection or kick unless given."""
    d = dict(corner="tt", vdd_v=1.8, temp_c=27.0, r_fix_ohm=16e6, r_seg_ohm=[34e3 * 2 ** i for i in range(7)],
             n_ref=12.0, units_base=11.0, units=[1.0, 2.0, 4.0, 8.0], c_f=1e-12, td_s=1e-6, c_node_f=1e-12,
             v_rtop_v=0.4, tau_up_s=1e-30, tau_down_s=1e-30, q_inj_c=0.0, q_off_c=0.0, q_on_c=0.0,
             vn_comp_v=1e-3, s_i_a2hz=1e-26)
    d.update(kw)
    return gm.Params(**d)


# --- known answers -----------------------------------------------------------------------------------

def test_frequency_known_answers():
    p = simple()
    # t_d is 1 us at the default fine code, 94 = 1011110b: bits 0 and 5 off, R = 16e6 + 34e3 (1 + 32) =
    # 17.122 MOhm, and scales with R at the others
    assert gm.DEFAULT_CODE == (4, 94), "the default code moved: recompute these known answers"
    assert gm.r_eff_ohm(p, 94) == pytest.approx(17.122e6, rel=1e-12)
    # (4, 79): 79 = 1001111b, bits 4 and 5 off: R = 16e6 + 34e3 (16 + 32) = 17.632 MOhm; k = 15/12 = 1.25;
    # t_d = 1 us * 17.632 / 17.122 = 1.029786 us; half = 14.1056 us + 1.029786 us = 15.135386 us
    assert gm.r_eff_ohm(p, 79) == pytest.approx(17.632e6, rel=1e-12)
    assert gm.k_ratio(p, 4) == pytest.approx(1.25, rel=1e-12)
    assert gm.f_hz(p, 4, 79) == pytest.approx(1 / (2 * 15.135386e-6), rel=1e-6)    # 33,036.2 Hz
    # (4, 127): R = R_fix = 16 MOhm, t_d = 1 us * 16 / 17.122; half = 12.8 us + 0.934470 us = 13.734470 us
    assert gm.f_hz(p, 4, 127) == pytest.approx(1 / (2 * 13.734470e-6), rel=1e-6)   # 36,404.8 Hz
    # (0, 0): R = 16e6 + 34e3 * 127 = 20.318 MOhm, k = 11/12; t_d = 1 us * 20.318 / 17.122
    half = 20.318e6 * 1e-12 / (11 / 12) + 1e-6 * 20.318 / 17.122
    assert gm.f_hz(p, 0, 0) == pytest.approx(1 / (2 * half), rel=1e-9)              # 21,451 Hz
    assert gm.period_s(p, 0, 0) == pytest.approx(2 * half, rel=1e-9)
    # a factor of 2 in C is far outside the tolerance
    assert gm.f_hz(simple(c_f=2e-12), 4, 79) < 0.6 * gm.f_hz(p, 4, 79)


def test_the_frequency_reads_as_the_architecture_writes_it():
    p = simple()
    for c, f in [(0, 0), (4, 79), (15, 127), (9, 42)]:
        k, r = gm.k_ratio(p, c), gm.r_eff_ohm(p, f)
        assert gm.f_hz(p, c, f) == pytest.approx(k / (2 * r * p.c_f + 2 * k * gm.td_s(p, f)), rel=1e-12)


def test_code_outside_its_range_fails():
    p = simple()
    for c, f in [(16, 0), (-1, 0), (0, 128), (0, -1), (1.0, 0)]:
        with pytest.raises(ValueError):
            gm.f_hz(p, c, f)


# --- sign of df/dcode ---------------------------------------------------------------------------------

def wrong_sense_f(p, coarse, fine):
    """The plan's self-contradicting fine formula of the review (R8): a bit at 1 adds its segment."""
    r = p.r_fix_ohm + sum(((fine >> i) & 1) * p.r_seg_ohm[i] for i in range(7))
    k = gm.k_ratio(p, coarse)
    return k / (2 * r * p.c_f + 2 * k * p.td_s)


def rises_with_both_codes(f):
    """True when f(coarse, fine) rises with every step of either code (2,048 codes)."""
    for c in range(16):
        for x in range(127):
            if not f(c, x + 1) > f(c, x):
                return False
    for x in range(128):
        for c in range(15):
            if not f(c + 1, x) > f(c, x):
                return False
    return True


def test_sign_check_catches_a_reversed_fine_sense():
    p = simple()
    assert rises_with_both_codes(lambda c, f: gm.f_hz(p, c, f))
    assert not rises_with_both_codes(lambda c, f: wrong_sense_f(p, c, f))
    assert not rises_with_both_codes(lambda c, f: gm.f_hz(p, 15 - c, f))


@pytest.mark.parametrize("corner", sorted(PARAMS))
def test_committed_sets_rise_with_both_codes(corner):
    p = gm.Params.from_json(PARAMS[corner])
    assert p.corner == corner
    assert rises_with_both_codes(lambda c, f: gm.f_hz(p, c, f))
    # lowest at (0, 0), highest at (15, 127) (the plan's code sense)
    fs = {(c, f): gm.f_hz(p, c, f) for c in range(16) for f in range(128)}
    assert min(fs, key=fs.get) == (0, 0) and max(fs, key=fs.get) == (15, 127)


@pytest.mark.parametrize("corner", sorted(PARAMS))
def test_committed_sets_follow_the_transistors_direction(corner):
    """The run that made each set timed the transistors at the fit's codes (coarse 15 and 0 at fine 64: the
    coarse code alone) and at the check's three codes; between every two of them the model moves f the
    way the transistors did. The fine code alone is the block runs' own measurement on transistors: every
    segment is a fall of R_eff when its bit turns on (r_seg > 0), so f rises with the fine code."""
    with open(PARAMS[corner]) as fh:
        rec = json.load(fh)["generated"]
    p = gm.Params.from_json(PARAMS[corner])
    tran = {}
    for part in ("fit", "check"):
        for key, f in rec[part].items():
            c, x = (int(v) for v in key.split(","))
            tran[(c, x)] = f
    assert (0, 64) in tran and (15, 64) in tran and (2, 0) in tran and (8, 127) in tran
    codes = sorted(tran)
    pairs = 0
    for a in codes:
        for b in codes:
            if a < b:
                dt = tran[b] - tran[a]
                dm = gm.f_hz(p, *b) - gm.f_hz(p, *a)
                assert dt * dm > 0, f"{corner}: {a} -> {b}: transistors {dt:+g} Hz, model {dm:+g} Hz"
                pairs += 1
    assert pairs == 10
    assert all(s > 0 for s in p.r_seg_ohm)


@pytest.mark.parametrize("corner", sorted(PARAMS))
def test_committed_sets_record_their_generator(corner):
    with open(PARAMS[corner]) as fh:
        rec = json.load(fh)["generated"]
    assert "generated" in rec["note"]
    assert rec["written_by"] == "model/write_params.py"
    assert "benches/model.py" in rec["generator"]
    assert rec["command"] and rec["date"] and rec["corner"] == corner
    assert rec["agree_pct"] <= 1.5


# --- garbled parameter sets -----------------------------------------------------------------------------

def write(tmp_path, d, name="p.json"):
    path = tmp_path / name
    path.write_text(json.dumps(d))
    return str(path)


def good_dict():
    return dataclasses.asdict(simple())


def test_round_trip(tmp_path):
    p = simple(q_inj_c=2.5e-15)
    path = str(tmp_path / "p.json")
    p.to_json(path, generated={"generator": "test"})
    q = gm.Params.from_json(path)
    assert q == p


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("c_f"),                                   # a missing field
    lambda d: d.update(r_seg_ohm=d["r_seg_ohm"][:6]),         # a list of the wrong length
    lambda d: d.update(units=d["units"] + [16.0]),
    lambda d: d.update(r_fix_ohm=-16e6),                      # a negative resistance
    lambda d: d["r_seg_ohm"].__setitem__(3, -1.0),
    lambda d: d.update(c_f=0.0),                              # a zero capacitance
    lambda d: d.update(td_s="1us"),                           # not a number
    lambda d: d.update(units_base=float("nan")),
    lambda d: d.update(n_ref=True),
    lambda d: d.update(corner=""),
    lambda d: d.update(extra=1.0),                            # an unknown field
])
def test_garbled_sets_fail(tmp_path, garble):
    d = good_dict()
    garble(d)
    with pytest.raises(gm.ParamsError):
        gm.Params.from_json(write(tmp_path, d))


def test_unreadable_sets_fail(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(gm.ParamsError):
        gm.Params.from_json(str(bad))
    with pytest.raises(gm.ParamsError):
        gm.Params.from_json(str(tmp_path / "missing.json"))
    with pytest.raises(gm.ParamsError):
        gm.Params.from_json(write(tmp_path, [1, 2, 3], "list.json"))


def test_constructor_checks_too():
    with pytest.raises(gm.ParamsError):
        simple(r_fix_ohm=-1.0)
    with pytest.raises(gm.ParamsError):
        simple(units=[1.0, 2.0, 4.0])


# --- first period after a step ----------------------------------------------------------------------

def test_lateness_known_answer():
    p = simple()
    # coarse (0, 0) -> (8, 0), 0.1 us after the edge: the ramp ran 0.1 us at 11/19 of the new current
    late, lag, inj, kick = gm.step_terms_s(p, (0, 0), (8, 0), 0.1e-6)
    assert late == pytest.approx(0.1e-6 * 8 / 19, rel=1e-9)
    assert lag == 0 and inj == 0 and kick == 0
    assert gm.first_period_s(p, (0, 0), (8, 0), 0.1e-6) == pytest.approx(gm.period_s(p, 8, 0) + 0.1e-6 * 8 / 19)
    # the reverse step shortens it: (1 - 19/11) * 0.1 us
    assert gm.step_terms_s(p, (8, 0), (0, 0), 0.1e-6)[0] == pytest.approx(-0.1e-6 * 8 / 11, rel=1e-9)


def test_lag_injection_and_kick_known_answers():
    p = simple(tau_up_s=4e-6, tau_down_s=3e-6, q_inj_c=3e-15, q_off_c=-0.5e-15, q_on_c=-0.1e-15)
    r0, r64 = gm.r_eff_ohm(p, 0), gm.r_eff_ohm(p, 64)        # 20.318, 18.142 MOhm
    late, lag, inj, kick = gm.step_terms_s(p, (4, 0), (4, 64), 0.0)
    assert late == 0
    assert lag == pytest.approx((1 - r64 / r0) * 4e-6, rel=1e-9)          # I_R rises: tau up
    assert inj == pytest.approx(3e-15 * math.log(r0 / r64) / (1.25 * 0.4 / r64), rel=1e-9)
    assert kick == pytest.approx(-0.1e-15 / (0.4 / r64), rel=1e-9)        # one switch on
    late, lag, inj, kick = gm.step_terms_s(p, (4, 64), (4, 32), 0.0)
    r32 = gm.r_eff_ohm(p, 32)
    assert lag == pytest.approx((1 - r32 / r64) * 3e-6, rel=1e-9)         # I_R falls: tau down, negative
    assert lag < 0
    assert kick == pytest.approx((-0.5e-15 - 0.1e-15) / (0.4 / r32), rel=1e-9)
    # the carry 63 -> 64: six switches off, one on
    kick = gm.step_terms_s(p, (4, 63), (4, 64), 0.0)[3]
    assert kick == pytest.approx((6 * -0.5e-15 - 0.1e-15) / (0.4 / r64), rel=1e-9)


def test_step_outside_the_first_half_fails():
    p = simple()
    with pytest.raises(ValueError):
        gm.first_period_s(p, (4, 0), (4, 64), 30e-6)
    with pytest.raises(ValueError):
        gm.first_period_s(p, (4, 0), (4, 64), -1e-9)


# --- jitter ---------------------------------------------------------------------------------------------

def test_jitter_known_answer():
    p = simple()
    # code (4, 79): I_R = 0.4 / 17.632e6 = 22.686 nA, I_chg = 1.25 I_R = 28.358 nA, slope 28,358 V/s
    ichg = 1.25 * 0.4 / 17.632e6
    slope = ichg / 1e-12
    comp, ramp, reset = gm.jitter_terms_s(p, 4, 79)
    assert comp == pytest.approx(math.sqrt(2) * 1e-3 / slope, rel=1e-9)        # 49.9 ns
    assert ramp == pytest.approx(math.sqrt(1e-26 * gm.period_s(p, 4, 79) / 2) / ichg, rel=1e-9)
    assert reset == pytest.approx(math.sqrt(2 * gm.K_BOLTZMANN * 300.15 / 1e-12) / slope, rel=1e-9)
    assert gm.jitter_rms_s(p, 4, 79) == pytest.approx(math.sqrt(comp ** 2 + ramp ** 2 + reset ** 2), rel=1e-12)
    assert 45e-9 < gm.jitter_rms_s(p, 4, 79) < 60e-9
    # the default code when none is given
    assert gm.jitter_rms_s(p) == gm.jitter_rms_s(p, *gm.DEFAULT_CODE)


# --- the block runs' arithmetic ------------------------------------------------------------------------

def test_fine_and_coarse_from_operating_points():
    """Synthetic operating points of a known string and bank recover it."""
    seg = [34e3 * 2 ** i * (1 + 0.01 * i) for i in range(7)]
    r_fix, vr, base, units = 16e6, 0.4, 11.05, [1.004, 2.008, 4.015, 8.03]
    dc = {}
    for f in blocks.FINE_CODES:
        r = r_fix + sum(s for i, s in enumerate(seg) if not (f >> i) & 1)
        dc[f"0_{f}"] = [vr, vr / r, base / 12 * vr / r, 0.76, 0.49]
    r64 = r_fix + sum(s for i, s in enumerate(seg) if not (64 >> i) & 1)
    for c in blocks.COARSE_CODES:
        k = (base + sum(u for j, u in enumerate(units) if (c >> j) & 1)) / 12
        dc[f"{c}_64"] = [vr, vr / r64, k * vr / r64, 0.77, 0.49]
    r, seg_m, r_fix_m, base_m, units_m, checks = blocks.fine_coarse(dc)
    assert seg_m == pytest.approx(seg, rel=1e-9)
    assert r_fix_m == pytest.approx(r_fix, rel=1e-9)
    assert base_m == pytest.approx(base, rel=1e-9)
    assert units_m == pytest.approx(units, rel=1e-9)
    assert abs(checks["k15_err_pct"]) < 1e-6 and abs(checks["r127_err_pct"]) < 1e-6


def test_fine_and_coarse_refuse_a_dead_bias_or_a_missing_point():
    dc = {f"0_{f}": [0.4, 20e-9, 18e-9, 0.76, 0.49] for f in blocks.FINE_CODES}
    dc.update({f"{c}_64": [0.4, 20e-9, 18e-9, 0.76, 0.49] for c in blocks.COARSE_CODES})
    dead = copy.deepcopy(dc)
    dead["0_0"] = [0.0, 1e-15, 1e-15, 0.0, 0.0]
    with pytest.raises(blocks.BlockError):
        blocks.fine_coarse(dead)
    gone = copy.deepcopy(dc)
    del gone["8_64"]
    with pytest.raises(blocks.BlockError):
        blocks.fine_coarse(gone)


def test_fit_of_c_and_td_recovers_them():
    c_f, td, r_def = 1.044e-12, 1.12e-6, 17.9e6
    pts = []
    for r, k in [(18.4e6, 26 / 12), (18.4e6, 11 / 12)]:
        pts.append((r, k, r * c_f / k + td * r / r_def))
    assert blocks.fit_c_td(pts, r_def) == pytest.approx((c_f, td), rel=1e-9)
    # the two codes swapped give the same answer
    assert blocks.fit_c_td(pts[::-1], r_def) == pytest.approx((c_f, td), rel=1e-9)
    # halves that fall as the current falls make no oscillator: refused
    with pytest.raises(blocks.BlockError):
        blocks.fit_c_td([pts[0], (pts[1][0], pts[1][1], pts[0][2] * 0.5)], r_def)
    with pytest.raises(blocks.BlockError):
        blocks.fit_c_td(pts[:1], r_def)


def test_charge_deficit_of_a_first_order_lag():
    """A current stepping from 20 to 24 nA with a 3 us lag: E = 4 nA x 3 us = 12 fC."""
    dt, ts, tau = 10e-9, 10e-6, 3e-6
    t = [k * dt for k in range(int(60e-6 / dt))]
    i = [20e-9 if x < ts else 24e-9 - 4e-9 * math.exp(-(x - ts) / tau) for x in t]
    i0, i1, e = blocks.charge_deficit(t, i, ts, 40e-6)
    assert i0 == pytest.approx(20e-9, rel=1e-9)
    assert i1 == pytest.approx(24e-9, rel=1e-5)
    assert e == pytest.approx(12e-15, rel=2e-3)
    # a falling step gives a negative deficit of the same size
    i_dn = [24e-9 if x < ts else 20e-9 + 4e-9 * math.exp(-(x - ts) / tau) for x in t]
    assert blocks.charge_deficit(t, i_dn, ts, 40e-6)[2] == pytest.approx(-12e-15, rel=2e-3)
    with pytest.raises(blocks.BlockError):
        blocks.charge_deficit(t, [0.0] * len(t), ts, 40e-6)


def test_lag_fit_recovers_its_terms():
    k, q_inj, tau_up, tau_dn, q_off, q_on = 1.59, 2.8e-15, 3.7e-6, 3.2e-6, -0.33e-15, -0.06e-15
    currents = {(8, 0): 30.9e-9, (8, 64): 34.9e-9, (8, 63): 34.85e-9, (8, 32): 32.8e-9, (0, 0): 17.9e-9}
    lag = {}
    for name, _, old, new in blocks.LAG_STEPS:
        i0, i1 = currents[old], currents[new]
        n_off = sum(1 for b in range(7) if (old[1] >> b) & 1 and not (new[1] >> b) & 1)
        n_on = sum(1 for b in range(7) if (new[1] >> b) & 1 and not (old[1] >> b) & 1)
        tau = 0.0 if old[1] == new[1] else (tau_up if i1 > i0 else tau_dn)
        lag[name] = (i0, i1, tau * (i1 - i0) + q_inj * math.log(i1 / i0) + k * (n_off * q_off + n_on * q_on))
    got = blocks.lag_fit(lag, k)
    assert got["q_inj_c"] == pytest.approx(q_inj, rel=1e-9)
    assert got["tau_up_s"] == pytest.approx(tau_up, rel=1e-6)
    assert got["tau_down_s"] == pytest.approx(tau_dn, rel=1e-6)
    assert got["q_off_c"] == pytest.approx(q_off, rel=1e-6)
    assert got["q_on_c"] == pytest.approx(q_on, rel=1e-6)


def test_simpson_mean_known_answers():
    # mean of x^2 over [0, 1] is 1/3 (exact for Simpson), of a constant the constant
    pts = [(j / 4, (j / 4) ** 2) for j in range(5)]
    assert blocks.simpson_mean(pts) == pytest.approx(1 / 3, rel=1e-12)
    assert blocks.simpson_mean([(0.1 * j, 1.07e-12) for j in range(5)]) == pytest.approx(1.07e-12, rel=1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.simpson_mean(pts[:4])                 # an even number of points
    with pytest.raises(blocks.BlockError):
        blocks.simpson_mean([(0, 1), (0.3, 1), (0.4, 1)])


def single_pole(fp, g0=3.5e-7, n=121, feed=0.0):
    """|gain| of a single pole at fp, plus a feedthrough that rises as f^3 (feed: its share at 2.5 fp)."""
    f = [1e3 * 10 ** (5 * j / (n - 1)) for j in range(n)]
    g = [g0 / math.sqrt(1 + (x / fp) ** 2) + feed * g0 * (x / (2.5 * fp)) ** 3 for x in f]
    return f, g


def test_bandwidth_of_a_single_pole():
    f, g = single_pole(2.0e6)
    fc, method = blocks.bandwidth_hz(f, g)
    assert method == 1 and fc == pytest.approx(2.0e6, rel=0.02)
    f, g = single_pole(0.5e6)
    assert blocks.bandwidth_hz(f, g)[0] == pytest.approx(0.5e6, rel=0.02)


def test_bandwidth_where_feedthrough_hides_the_3db_point():
    # a zero near the pole: the gain turns back up before it has fallen 3 dB
    f, g = single_pole(2.0e6, feed=1.0)
    assert min(g) > g[0] / math.sqrt(2) and min(g) < 0.9 * g[0]
    fc, method = blocks.bandwidth_hz(f, g)
    assert method == 2 and fc == pytest.approx(2.0e6, rel=0.05)
    with pytest.raises(blocks.BlockError):
        blocks.bandwidth_hz(f, [1.0] * len(f))


def test_window_of_white_noise():
    """White noise S over a window T leaves a charge variance S T / 2."""
    T = 32e-6
    f = [1 / (16 * T) * 10 ** (j / 50) for j in range(int(50 * math.log10(100e6 * 16 * T)) + 1)]
    s = [1e-26] * len(f)
    # the integral from f_lo leaves out T^2 f_lo of the window (f_lo T = 1/16): T/2 - T/16 (to 1e-3)
    assert blocks.window_var(f, s, T) == pytest.approx(1e-26 * (T / 2 - T ** 2 * f[0]), rel=5e-3)
    assert blocks.window_var(f, [4e-26] * len(f), T) == pytest.approx(4 * blocks.window_var(f, s, T), rel=1e-12)


def test_half_periods_of_a_square_wave():
    vdd, dt = 1.8, 5e-9
    t = [k * dt for k in range(int(100e-6 / dt))]
    clk = [vdd if (x % 20e-6) < 8e-6 else 0.0 for x in t]    # high 8 us, low 12 us
    e, h = blocks.half_periods(t, clk, vdd, 1e-6, 99e-6)
    assert h[0] == pytest.approx(12e-6, abs=2 * dt) and h[1] == pytest.approx(8e-6, abs=2 * dt)
    assert len(h) == 8


def test_parse_rows_refuses_a_garbled_line():
    assert blocks.parse_rows("OP 0_0 0.4 2e-08\nother\n", "OP") == {"0_0": [0.4, 2e-8]}
    with pytest.raises(blocks.BlockError):
        blocks.parse_rows("OP 0_0 0.4 nan-ish\n", "OP")


# --- the model bench's figures ---------------------------------------------------------------------------

def test_agreement_takes_the_worst_in_either_order():
    assert bench.agreement_pct([101.0, 99.0, 100.5], [100.0, 100.0, 100.0]) == pytest.approx(1.0)
    assert bench.agreement_pct([100.5, 99.0, 101.0], [100.0, 100.0, 100.0]) == pytest.approx(1.0)
    assert bench.agreement_pct([98.0, 100.0], [100.0, 100.0]) == pytest.approx(2.0)
    # relative to the transistors' figure
    assert bench.agreement_pct([100.0], [50.0]) == pytest.approx(100.0)
    with pytest.raises(bench.BenchError):
        bench.agreement_pct([1.0, 2.0], [1.0])
    with pytest.raises(bench.BenchError):
        bench.agreement_pct([], [])


def test_units_error_against_the_plan():
    assert bench.units_err_pct(simple()) == pytest.approx(0.0, abs=1e-12)
    # the largest deviation, whichever branch holds it
    assert bench.units_err_pct(simple(units=[1.0, 2.0, 4.0, 4.0])) == pytest.approx(50.0)
    assert bench.units_err_pct(simple(units=[0.5, 2.0, 4.0, 8.2])) == pytest.approx(50.0)
    assert bench.units_err_pct(simple(units_base=11.22)) == pytest.approx(2.0)


def test_coarse_step_min_known_answers():
    # the plan's bank: the smallest step is 14 -> 15, one unit of 25, less the share of t_d
    p = simple()
    low = min(100 * (gm.f_hz(p, 15, f) / gm.f_hz(p, 14, f) - 1) for f in range(128))
    assert bench.coarse_step_min_pct(p) == pytest.approx(low, rel=1e-12)
    assert 2.0 < low < 4.0
    # branch 3 at half its units: k falls from 7 (18 units) to 8 (15 units)
    half = simple(units=[1.0, 2.0, 4.0, 4.0])
    assert bench.coarse_step_min_pct(half) < -10
    # branch 0 with no units: 0 -> 1 does not raise f
    assert bench.coarse_step_min_pct(simple(units=[1e-9, 2.0, 4.0, 8.0])) < 0.01


def test_check_codes_are_not_the_fit_codes():
    assert not set(bench.CHECK_CODES) & set(blocks.LOOP_FIT)
    fines = {f for _, f in bench.CHECK_CODES}
    assert 0 in fines and 127 in fines
    coarse_bits = 0
    for c, _ in bench.CHECK_CODES:
        coarse_bits |= c
    assert coarse_bits == 15                          # every coarse bit on in at least one code


def test_check_schedule_leaves_room_for_the_periods():
    p = simple()
    sched, t_stop = bench.check_schedule(p)
    ends = [s[0] for s in sched[1:]] + [t_stop]
    for k, ((t0, c, f), t1) in enumerate(zip(sched, ends)):
        per = gm.period_s(p, c, f)
        # from pd release: the first edge, the first whole period, then N_PERIODS; after a step: the
        # period that holds the step, then N_PERIODS; each with half a period or more to spare
        need = bench.T_RELEASE + bench.FIRST_LEAD + (2 + bench.N_PERIODS) * per if k == 0 \
            else (1 + bench.N_PERIODS) * per
        assert t1 - t0 >= need + 0.5 * per
    assert [(c, f) for _, c, f in sched] == bench.CHECK_CODES


# --- the committed parameter set against a run's block runs (benches/model.py committed_dev_pct) -----

def test_committed_dev_known_answers_both_orders():
    p = simple()
    assert bench.committed_dev_pct(p, simple()) == 0.0
    q = simple(c_f=1.02e-12)                                        # the committed C 2 % high
    assert bench.committed_dev_pct(p, q) == pytest.approx(2.0, rel=1e-9)
    assert bench.committed_dev_pct(q, p) == pytest.approx(100 * 0.02 / 1.02, rel=1e-9)
    # a list's entry, and the worst of two differences whichever comes first
    r = simple(r_seg_ohm=[34e3 * 2 ** i * (1.5 if i == 6 else 1) for i in range(7)], td_s=1.01e-6)
    assert bench.committed_dev_pct(p, r) == pytest.approx(50.0, rel=1e-9)
    r2 = simple(r_seg_ohm=[34e3 * 2 ** i * (1.01 if i == 0 else 1) for i in range(7)], td_s=1.5e-6)
    assert bench.committed_dev_pct(p, r2) == pytest.approx(50.0, rel=1e-9)
    # a value that was zero and is not
    assert bench.committed_dev_pct(p, simple(q_inj_c=1e-15)) == float("inf")


def test_committed_dev_refuses_other_corners_and_shapes():
    with pytest.raises(bench.BenchError):
        bench.committed_dev_pct(simple(), dataclasses.replace(simple(), corner="slow"))
    short = copy.copy(simple())
    short.units = [1.0, 2.0, 4.0]                  # set past the set's own check: a garbled file's shape
    with pytest.raises(bench.BenchError):
        bench.committed_dev_pct(simple(), short)


def test_committed_params_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "PARAMS_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.committed_params("tt")
    (tmp_path / "tt.json").write_text("{ not json")
    with pytest.raises(bench.BenchError):
        bench.committed_params("tt")
    monkeypatch.setattr(bench, "PARAMS_DIR", os.path.join(ROOT, "model", "params"))
    assert bench.committed_params("tt").corner == "tt"
