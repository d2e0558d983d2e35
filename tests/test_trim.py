"""The trim search's own arithmetic: R by binary superposition, the span fit, the timing of code segments."""

import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("trim", os.path.join(ROOT, "benches", "trim.py"))
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


def square(freqs_and_ends, vdd=1.8, dt=20e-9, t0=0.0):
    """A full-swing square wave whose frequency changes at given times: [(f, t_end)]."""
    t, v, now, phase = [], [], t0, 0.0
    for f, t_end in freqs_and_ends:
        while now < t_end:
            t.append(now)
            v.append(vdd if (phase % 1.0) < 0.5 else 0.0)
            now += dt
            phase += f * dt
    return t, v


def test_superposition_of_single_bit_changes():
    r = {0: 20e6, 1: 19.99e6, 2: 19.98e6, 4: 19.96e6, 8: 19.9e6, 16: 19.8e6, 32: 19.6e6, 64: 19.2e6}
    assert trim.r_of_code(r, 0) == 20e6
    assert trim.r_of_code(r, 64) == pytest.approx(19.2e6)
    assert trim.r_of_code(r, 65) == pytest.approx(19.19e6)
    assert trim.r_of_code(r, 127) == pytest.approx(20e6 - (0.01 + 0.02 + 0.04 + 0.1 + 0.2 + 0.4 + 0.8) * 1e6)


def test_span_fit_recovers_its_parameters():
    a, b, r64, r63 = 2 * 1.0e-12, 0.8e-6, 18e6, 18.035e6
    q15, q0 = 26 / 12 * 0.9, 11 / 12 * 0.9
    f15 = trim.predict(a, b, r64, q15)
    f0 = trim.predict(a, b, r63, q0)
    for pts in [((f0, r63, q0), (f15, r64, q15)), ((f15, r64, q15), (f0, r63, q0))]:    # either order
        fa, fb = trim.fit_span(*pts)
        assert fa == pytest.approx(a, rel=1e-9)
        assert fb == pytest.approx(b, rel=1e-6)
    # f rises with the charge current's share
    assert trim.predict(a, b, r64, 1.0) > trim.predict(a, b, r64, q0)


def test_span_fit_refuses_a_swapped_or_missing_span():
    with pytest.raises(trim.TrimError):      # the slow point has the smaller R/q: a swapped sense
        trim.fit_span((25e3, 18e6, 2.0), (40e3, 18e6, 1.0))
    with pytest.raises(trim.TrimError):
        trim.fit_span((0.0, 18e6, 1.0), (40e3, 18e6, 2.0))
    with pytest.raises(trim.TrimError):
        trim.fit_span((25e3, float("nan"), 1.0), (40e3, 18e6, 2.0))
    with pytest.raises(trim.TrimError):
        trim.fit_span((25e3, 18e6, 0.0), (40e3, 18e6, 2.0))


def test_coarse_share_follows_the_bank():
    assert trim.k_of_code(0) == pytest.approx(11 / 12)
    assert trim.k_of_code(15) == pytest.approx(26 / 12)
    with pytest.raises(trim.TrimError):
        trim.k_of_code(16)


def test_parse_op_reads_every_code():
    log = "\n".join(["Circuit: trim search", "OP 0 0.40 20e-9", "Doing analysis at TEMP", "OP 1 0.40 20.04e-9",
                     "OP 64 0.38 21e-9"])
    r = trim.parse_op(log, [0, 1, 64])
    assert r[0] == pytest.approx(20e6)
    assert r[1] == pytest.approx(0.40 / 20.04e-9)
    assert r[64] == pytest.approx(0.38 / 21e-9)


def test_parse_op_refuses_missing_garbled_or_dead_points():
    with pytest.raises(trim.TrimError):                  # code 64 missing
        trim.parse_op("OP 0 0.40 20e-9\nOP 1 0.40 20.04e-9", [0, 1, 64])
    with pytest.raises(trim.TrimError):                  # garbled value
        trim.parse_op("OP 0 0.40 20e-9\nOP 1 0.40 nA", [0, 1])
    with pytest.raises(trim.TrimError):                  # the loop at its zero-current state
        trim.parse_op("OP 0 0.40 20e-9\nOP 1 0.0 1e-15", [0, 1])
    with pytest.raises(trim.TrimError):                  # one code read twice
        trim.parse_op("OP 0 0.40 20e-9\nOP 0 0.40 20e-9", [0])


def test_step_check_passes_a_step_within_the_r_step():
    assert trim.step_check(0.19, 0.192, 0.98) == 0.19
    assert trim.step_check(0.192 + trim.STEP_TOL * 0.9, 0.192, 0.98) > 0.192


def test_step_check_refuses_a_step_that_r_does_not_explain():
    with pytest.raises(trim.TrimError):          # twice the step of R
        trim.step_check(0.40, 0.192, 0.98)
    with pytest.raises(trim.TrimError):          # a fall of f where R falls
        trim.step_check(-0.05, 0.192, 0.98)
    with pytest.raises(trim.TrimError):          # nothing measured
        trim.step_check(float("nan"), 0.192, 0.98)
    with pytest.raises(trim.TrimError):
        trim.step_check(0.19, 0.192, 1.5)


def _fake_macro(true_f):
    runs = []

    def run_code(cf, f_hint):
        assert f_hint > 0
        runs.append(cf)
        return true_f(*cf)
    return runs, run_code


def test_search_lands_on_the_nearest_code_from_a_biased_prediction():
    a, b = 2 * 1.0e-12, 0.8e-6
    r = {k: 20e6 - k * 0.034e6 for k in (0, 1, 2, 4, 8, 16, 32, 64)}

    def pred(c, fi):
        return trim.predict(a, b, trim.r_of_code(r, fi), (11 + c) / 12)

    for bias in (1.007, 0.993, 1.0):        # the part 0.7 % fast, slow, as predicted
        def true_f(c, fi):
            return bias * pred(c, fi)
        runs, run_code = _fake_macro(true_f)
        tried, found = trim.search(pred, run_code)
        # the nearest within the found coarse code (the coarse ranges overlap; the search keeps to one)
        best = min(((found[0], fi) for fi in range(128)), key=lambda cf: abs(true_f(*cf) - 31.25e3))
        assert abs(true_f(*found) - 31.25e3) == pytest.approx(abs(true_f(*best) - 31.25e3))
        assert found in runs and len(runs) <= 3
        for nb in (trim.neighbour(found, -1), trim.neighbour(found, +1)):
            assert abs(true_f(*nb) - 31.25e3) >= abs(tried[found] - 31.25e3)


def test_first_code_keeps_near_the_fit_s_fine_code():
    a, b = 2 * 1.0e-12, 0.8e-6
    r = {k: 20e6 - k * 0.034e6 for k in (0, 1, 2, 4, 8, 16, 32, 64)}

    def pred(c, fi):
        return trim.predict(a, b, trim.r_of_code(r, fi), (11 + c) / 12)

    c = trim.first_code(pred)
    near = [trim.nearest_code(pred, coarse=[k]) for k in range(16)]
    inside = [cf for cf in near if 0 < cf[1] < 127]
    assert c in inside
    assert abs(pred(*c) / 31.25e3 - 1) < 0.002
    assert all(abs(c[1] - 64) <= abs(cf[1] - 64) for cf in inside)
    # a coarse code whose range ends short of the target is never the first code
    assert trim.first_code(lambda k, fi: 31.25e3 * (1 + 0.001 * (fi - 64)) if k == 0 else 20e3) == (0, 64)
    assert trim.first_code(lambda k, fi: 31.25e3 * (1 + 0.001 * (fi - 64)) if k == 3 else 50e3)[0] == 3


def test_search_fails_when_it_does_not_settle():
    a, b = 2 * 1.0e-12, 0.8e-6
    r = {k: 20e6 - k * 0.034e6 for k in (0, 1, 2, 4, 8, 16, 32, 64)}

    def pred(c, fi):
        return trim.predict(a, b, trim.r_of_code(r, fi), (11 + c) / 12)

    calls = []

    def erratic(cf, f_hint):                 # every run reads 1 % off the last, by turns
        calls.append(cf)
        return pred(*cf) * (1.01 if len(calls) % 2 else 0.99)
    with pytest.raises(trim.TrimError):
        trim.search(pred, erratic, max_runs=2)


def test_segment_frequencies_time_each_code_apart():
    # 25 kHz from pd release until 300 us, then 40 kHz until 420 us
    sched = [(0.0, 0, 64), (300e-6, 15, 64)]
    t, v = square([(25e3, 300e-6), (40e3, 420e-6)])
    f = trim.segment_frequencies(t, v, 1.8, sched, 420e-6)
    assert f[0] == pytest.approx(25e3, rel=2e-3)
    assert f[1] == pytest.approx(40e3, rel=2e-3)


def test_segment_frequencies_fail_when_a_segment_is_too_short():
    sched = [(0.0, 0, 64), (300e-6, 15, 64)]
    t, v = square([(25e3, 300e-6), (40e3, 350e-6)])      # 20 us after settling: under 2 periods
    with pytest.raises(trim.TrimError):
        trim.segment_frequencies(t, v, 1.8, sched, 350e-6)


def test_segment_frequencies_fail_on_a_dead_clock():
    t = [k * 1e-6 for k in range(400)]
    with pytest.raises(trim.TrimError):
        trim.segment_frequencies(t, [0.0] * 400, 1.8, [(0.0, 4, 64)], 399e-6)


def test_schedule_gives_each_segment_its_settling_and_periods():
    sched = trim.seg_schedule([(0, 64), (15, 64)], [20e3, 40e3])
    assert sched[0] == (0.0, 0, 64)
    # the first segment: the time to the first edge, the first whole period, N_PERIODS and a margin
    assert sched[1][0] == pytest.approx(trim.FIRST_LEAD + (trim.N_PERIODS + 1 + trim.MARGIN) / 20e3)
    assert sched[1][1:] == (15, 64)
    # a later segment: the settling, up to a period to its first edge, its periods and the margin
    sched = trim.seg_schedule([(0, 64), (15, 64), (15, 63)], [20e3, 40e3, 40e3], [1, 2, 2])
    assert sched[1][0] == pytest.approx(trim.FIRST_LEAD + (2 + trim.MARGIN) / 20e3)
    assert sched[2][0] - sched[1][0] == pytest.approx(trim.SETTLE + (3 + trim.MARGIN) / 40e3)


def test_neighbours_stay_within_the_fine_range():
    assert trim.neighbour((4, 0), -1) is None
    assert trim.neighbour((4, 127), +1) is None
    assert trim.neighbour((4, 64), +1) == (4, 65)
    assert trim.neighbour((4, 64), -1) == (4, 63)
    assert not math.isnan(trim.predict(1e-11, 1e-6, 18e6, 1.0))


def test_nearest_code_follows_a_scaled_prediction():
    a, b, r = 2 * 1.0e-12, 0.8e-6, {k: 20e6 - k * 0.02e6 for k in (0, 1, 2, 4, 8, 16, 32, 64)}

    def pred(c, fi):
        return trim.predict(a, b, trim.r_of_code(r, fi), (11 + c) / 12)

    c0 = trim.nearest_code(pred)
    assert abs(pred(*c0) / 31.25e3 - 1) < 0.002
    # a part 3 % fast: the scaled prediction picks a lower code
    c1 = trim.nearest_code(lambda c, fi: 1.03 * pred(c, fi))
    assert 1.03 * pred(*c1) == pytest.approx(31.25e3, rel=0.002)
    assert c1 < c0


def test_nearest_code_within_one_coarse_code():
    a, b, r = 2 * 1.0e-12, 0.8e-6, {k: 20e6 - k * 0.02e6 for k in (0, 1, 2, 4, 8, 16, 32, 64)}

    def pred(c, fi):
        return trim.predict(a, b, trim.r_of_code(r, fi), (11 + c) / 12)

    c = trim.nearest_code(pred, coarse=[3])
    assert c[0] == 3
    assert all(abs(pred(*c) - 31.25e3) <= abs(pred(3, fi) - 31.25e3) for fi in range(128))


def test_secant_fine_lands_on_the_target_code():
    # period 32.30 us at fine 25, falling 0.034 us a code: 32.0 us lies at fine 33.8 -> 34
    meas = {fi: 1 / ((32.30 - 0.034 * (fi - 25)) * 1e-6) for fi in (25, 26, 27)}
    assert trim.secant_fine(meas) == 34
    # the same codes given in another order, and a fourth one
    meas[31] = 1 / ((32.30 - 0.034 * 6) * 1e-6)
    assert trim.secant_fine(dict(reversed(list(meas.items())))) == 34


def test_secant_fine_refuses_too_few_codes_or_a_wrong_sense():
    assert trim.secant_fine({25: 31e3}) is None
    assert trim.secant_fine({25: 31.2e3, 26: 31.1e3}) is None      # f falling with the code
    assert trim.secant_fine({0: 20e3, 1: 20.01e3}) == 127          # target beyond the range: clipped


def test_rough_f_is_low_and_follows_the_corner():
    # tt: R about 18.4 MOhm at fine 64; the macro runs at about 31.25 kHz at (4, 64), 54 kHz at (15, 64)
    f4 = trim.rough_f(4, 18.4e6, cap="")
    assert 25e3 < f4 < 31.25e3
    assert trim.rough_f(15, 18.4e6, cap="") > 1.6 * f4
    # the slow corner (R and C high) is slower, the fast faster; a factor of 2 in R halves it about
    assert trim.rough_f(4, 18.4e6, cap="high") < f4 < trim.rough_f(4, 18.4e6, cap="low")
    assert trim.rough_f(4, 36.8e6, cap="") == pytest.approx(f4 / 2, rel=0.1)


def test_smallest_fall_is_signed_and_order_free():
    # a rise at the 63->64 carry (R up 0.1 %) is the smallest fall, although its size is not the smallest
    r = {0: 20e6, 1: 19.96e6, 63: 18.00e6, 64: 18.018e6}
    assert trim.smallest_fall_pct(r, [(0, 1), (63, 64)]) == pytest.approx(-0.1, rel=1e-9)
    assert trim.smallest_fall_pct(r, [(63, 64), (0, 1)]) == pytest.approx(-0.1, rel=1e-9)
    r[64] = 17.982e6
    assert trim.smallest_fall_pct(r, [(0, 1), (63, 64)]) == pytest.approx(0.1, rel=1e-9)
