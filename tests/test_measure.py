"""Known-answer tests of the bench measurements (gartick.measure)."""
import pytest

from gartick import measure as m

VDD = 1.8


def square(period, duty=0.5, n=6, t0=0.0, edge=20e-9, start_low=1e-6, vhigh=VDD):
    """A clock of known period and duty: low until t0 + start_low, then n periods."""
    t, v = [0.0], [0.0]
    x = t0 + start_low
    t.append(x); v.append(0.0)
    for _ in range(n):
        t += [x + edge, x + duty * period, x + duty * period + edge, x + period]
        v += [vhigh, vhigh, 0.0, 0.0]
        x += period
    return t, v


def test_frequency_known_answer():
    t, v = square(32e-6)
    assert m.frequency(t, v, VDD) == pytest.approx(31.25e3, rel=1e-9)


def test_frequency_catches_factor_two():
    t, v = square(64e-6)
    assert m.frequency(t, v, VDD) == pytest.approx(15.625e3, rel=1e-9)


def test_count_error_known_answers():
    assert m.count_error(31.25e3) == pytest.approx(0.0, abs=1e-9)
    assert m.count_error(31.0e3) == pytest.approx(32e6 / 31e3 - 1024, rel=1e-12)
    assert m.count_error(31.5e3) == pytest.approx(1024 - 32e6 / 31.5e3, rel=1e-12)


def test_signed_count_error_sign():
    assert m.signed_count_error(33e-6) == pytest.approx(32.0, rel=1e-9)   # long period: positive
    assert m.signed_count_error(31e-6) == pytest.approx(-32.0, rel=1e-9)


def test_duty_catches_swapped_edges():
    t, v = square(32e-6, duty=0.3)
    assert m.duty(t, v, VDD) == pytest.approx(30.0, abs=0.1)
    t, v = square(32e-6, duty=0.7)
    assert m.duty(t, v, VDD) == pytest.approx(70.0, abs=0.1)


def test_first_period_end_is_second_rising_edge():
    # released at t0; first rising edge T/2 later, first whole period ends 1.5 T after t0
    T, t0 = 32e-6, 5e-6
    t, v = square(T, t0=t0, start_low=T / 2, n=4)
    assert m.first_period_end(t, v, VDD, t0) == pytest.approx(T / 2 + T + 10e-9, rel=1e-6)


def test_low_swing_clock_has_no_edges():
    t, v = square(32e-6, vhigh=0.5)
    assert m.edges(t, v, VDD) == []
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, VDD)
    with pytest.raises(m.MeasureError):
        m.first_period_end(t, v, VDD, 0.0)


def test_too_few_periods_fail():
    t, v = square(32e-6, n=2)
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, VDD, min_periods=3)


def test_worst_in_both_orders():
    assert m.worst([1.0, -3.0, 2.0]) == -3.0
    assert m.worst([2.0, -3.0, 1.0]) == -3.0
    assert m.worst([0.5, 2.5, -1.0]) == 2.5
    assert m.worst([-1.0, 2.5, 0.5]) == 2.5
    with pytest.raises(m.MeasureError):
        m.worst([])
    with pytest.raises(m.MeasureError):
        m.worst([1.0, float("nan")])


def test_average_known_answer():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 2.0, 2.0, 0.0, 0.0]
    assert m.average(t, y, 0.0, 4.0) == pytest.approx(1.0)
    assert m.average(t, y, 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(m.MeasureError):
        m.average(t, y, 3.0, 5.0)


def test_read_wrdata_roundtrip(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0.0 0.0 0.0 1.0\n 1e-6 1.8 1e-6 2.0\n")
    t, (a, b) = m.read_wrdata(p, ncols=2)
    assert t == [0.0, 1e-6] and a == [0.0, 1.8] and b == [1.0, 2.0]


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " 0.0 0.0\n 1e-6 oops\n",     # not a number
    "",                              # empty
    " 0.0 0.0 0.0\n",               # odd column count
    " 0.0 0.0\n 1.0 nan\n",         # NaN in the waveform
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    p = tmp_path / "g.txt"
    p.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p)


def test_frequency_within_a_window():
    # 10 periods of 10 us, then 10 of 5 us: each window sees only its own clock
    t1, v1 = square(10e-6, n=10, start_low=1e-6)
    t2, v2 = square(5e-6, n=10, start_low=0.0, t0=t1[-1])
    t, v = t1 + t2[1:], v1 + v2[1:]
    split = t1[-1]
    assert m.frequency(t, v, VDD, before=split) == pytest.approx(100e3, rel=1e-6)
    assert m.frequency(t, v, VDD, after=split) == pytest.approx(200e3, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, VDD, after=split - 12e-6, before=split, min_periods=2)


def test_short_periods_clean_clock_has_none():
    t, v = square(32e-6, n=8)
    assert m.short_periods(t, v, VDD) == 0


def test_short_periods_counts_a_runt_pulse():
    t, v = square(32e-6, n=8)
    # a full-swing runt 0.5 us long in the low phase of the fourth period (t = 1 us + 3 * 32 us + 20 us)
    x = 1e-6 + 3 * 32e-6 + 20e-6
    k = next(i for i, ti in enumerate(t) if ti > x)
    t[k:k] = [x, x + 20e-9, x + 0.5e-6, x + 0.52e-6]
    v[k:k] = [0.0, VDD, VDD, 0.0]
    assert m.short_periods(t, v, VDD) == 2          # the period is split in two short ones


def test_short_periods_counts_chatter_only_after_the_event():
    fast_t, fast_v = square(0.5e-6, n=6, start_low=1e-6)          # chatter, 1 to 4 us
    slow_t, slow_v = square(32e-6, n=8, t0=fast_t[-1], start_low=10e-6)
    t, v = fast_t + slow_t[1:], fast_v + slow_v[1:]
    assert m.short_periods(t, v, VDD) == 6
    assert m.short_periods(t, v, VDD, after=fast_t[-1]) == 0


def test_short_periods_fail_on_a_dead_clock():
    t, v = square(32e-6, n=1)
    with pytest.raises(m.MeasureError):
        m.short_periods(t, v, VDD)


def with_pulse(t, v, at, width, height, edge=0.5e-9):
    """The clock (t, v) with a pulse from 0 to `height` inserted at time `at` (while the clock is low)."""
    pts = [(a, b) for a, b in zip(t, v) if not at <= a <= at + width + 2 * edge]
    pts += [(at, 0.0), (at + edge, height), (at + edge + width, height), (at + 2 * edge + width, 0.0)]
    pts.sort()
    return [a for a, _ in pts], [b for _, b in pts]


def test_runt_at_60_percent_is_counted():
    # a pulse to 60% of vdd crosses mid-supply and turns back before the far rail: one runt
    T = 32e-6
    t, v = square(T, n=6)
    t, v = with_pulse(t, v, 1e-6 + 3 * T + 0.75 * T, 1e-6, 0.6 * VDD)
    # one runt: its rise turns back; its fall reaches the low rail, a full falling crossing
    assert m.runts(t, v, VDD) == [pytest.approx(1e-6 + 3.75 * T + 0.5e-9 * 0.5 / 0.6, abs=1e-12)]
    # the runt also splits a period: a glitch period too
    assert m.glitches(t, v, VDD) == 2
    assert m.short_periods(t, v, VDD) == 1
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, VDD)
    # the same pulse to 40% of vdd never crosses mid-supply: nothing to count
    t, v = square(T, n=6)
    t, v = with_pulse(t, v, 1e-6 + 3 * T + 0.75 * T, 1e-6, 0.4 * VDD)
    assert m.runts(t, v, VDD) == []
    assert m.glitches(t, v, VDD) == 0
    assert m.frequency(t, v, VDD) == pytest.approx(31.25e3, rel=1e-9)


def test_full_swing_glitch_of_1p5_ns_fails_the_frequency():
    # 1.5 ns full-swing pulse 20 ns before a real rising edge: a period of 21.5 ns between two of 32 us
    T = 32e-6
    t, v = square(T, n=6)
    t, v = with_pulse(t, v, 1e-6 + 3 * T - 21.5e-9, 1.5e-9, VDD, edge=0.1e-9)
    assert m.runts(t, v, VDD) == []
    assert m.glitches(t, v, VDD) == 1
    with pytest.raises(m.MeasureError, match="glitch"):
        m.frequency(t, v, VDD)
    # the window that ends before the glitch is clean and reads the clock's own frequency
    assert m.frequency(t, v, VDD, before=1e-6 + 3 * T - 100e-9, min_periods=2) == pytest.approx(31.25e3, rel=1e-9)


def test_code_step_is_no_glitch_either_way():
    # a clock that halves its period (a code step up) or doubles it (down) has no glitch period
    a_t, a_v = square(40e-6, n=4)
    b_t, b_v = square(20e-6, n=5, t0=a_t[-1], start_low=0.0)
    t, v = a_t + b_t[2:], a_v + b_v[2:]
    assert m.glitches(t, v, VDD) == 0
    b_t, b_v = square(40e-6, n=4, t0=a_t[-1], start_low=0.0)
    a_t, a_v = square(20e-6, n=5)
    c_t, c_v = square(40e-6, n=4, t0=a_t[-1], start_low=0.0)
    t, v = a_t + c_t[2:], a_v + c_v[2:]
    assert m.glitches(t, v, VDD) == 0


def test_unfinished_last_crossing_is_not_a_runt():
    T = 32e-6
    t, v = square(T, n=3)
    t, v = t + [t[-1] + 10e-9], v + [0.6 * VDD]      # the waveform ends mid-edge
    assert m.runts(t, v, VDD) == []
