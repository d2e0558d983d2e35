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
    a, b, r64 = 2 * 1.0e-12 * 12, 0.8e-6, 18e6
    f0 = trim.predict(a, b, r64, 0)
    f15 = trim.predict(a, b, r64, 15)
    fa, fb = trim.fit_span(f0, f15, r64)
    assert fa == pytest.approx(a, rel=1e-9)
    assert fb == pytest.approx(b, rel=1e-6)
    # the default code (4, 64) then lies near 31 kHz, and f rises with the coarse code
    assert 25e3 < trim.predict(a, b, r64, 4) < 40e3
    assert trim.predict(a, b, r64, 5) > trim.predict(a, b, r64, 4)


def test_span_fit_refuses_a_swapped_or_missing_span():
    with pytest.raises(trim.TrimError):
        trim.fit_span(40e3, 25e3, 18e6)      # coarse 15 slower than coarse 0: a swapped sense
    with pytest.raises(trim.TrimError):
        trim.fit_span(0.0, 40e3, 18e6)
    with pytest.raises(trim.TrimError):
        trim.fit_span(25e3, 40e3, float("nan"))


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
    # the first segment: the time to the first edge, the first whole period, N_PERIODS and a fifth more
    assert sched[1][0] == pytest.approx(trim.FIRST_LEAD + (trim.N_PERIODS + 2.2) / 20e3)
    assert sched[1][1:] == (15, 64)


def test_neighbours_stay_within_the_fine_range():
    assert trim.neighbour((4, 0), -1) is None
    assert trim.neighbour((4, 127), +1) is None
    assert trim.neighbour((4, 64), +1) == (4, 65)
    assert trim.neighbour((4, 64), -1) == (4, 63)
    assert not math.isnan(trim.predict(1e-11, 1e-6, 18e6, 0))


def test_nearest_code_follows_a_scaled_prediction():
    a, b, r = 2 * 1.0e-12 * 12, 0.8e-6, {k: 20e6 - k * 0.02e6 for k in (0, 1, 2, 4, 8, 16, 32, 64)}

    def pred(c, fi):
        return trim.predict(a, b, trim.r_of_code(r, fi), c)

    c0 = trim.nearest_code(pred)
    assert abs(pred(*c0) / 31.25e3 - 1) < 0.002
    # a part 3 % fast: the scaled prediction picks a lower code
    c1 = trim.nearest_code(lambda c, fi: 1.03 * pred(c, fi))
    assert 1.03 * pred(*c1) == pytest.approx(31.25e3, rel=0.002)
    assert c1 < c0


def test_nearest_code_within_one_coarse_code():
    a, b, r = 2 * 1.0e-12 * 12, 0.8e-6, {k: 20e6 - k * 0.02e6 for k in (0, 1, 2, 4, 8, 16, 32, 64)}

    def pred(c, fi):
        return trim.predict(a, b, trim.r_of_code(r, fi), c)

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
