"""Figures of the Gartick decks, read from the waveforms a deck wrote into $SIGNOFF_DIR.

Usage: python3 benches/figures.py BENCH   (run by signoff as the bench's post script)

Prints `name = number` lines. Any figure that cannot be measured makes the script exit non-zero
with the reason on stderr, so that the run fails instead of printing a number.
"""

import bisect
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gartick import calsim  # noqa: E402
from gartick import measure as m  # noqa: E402
from gartick.defaults import DEFAULT_CODE  # noqa: E402



def _dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise m.MeasureError("SIGNOFF_DIR is not set")
    return d


def _read(name, ncols):
    return m.read_wrdata(os.path.join(_dir(), name), ncols=ncols)


def supply_level(t, vdd, after):
    """The supply's settled level: the mean of v(vdd) after `after`."""
    return m.average(t, vdd, after, t[-1])


def settled(t, clk, vdd):
    """(start, supply level) of the settled clock after pd release: periods are timed from the end of the
    first whole period (the second full-swing rising edge; the bias has settled by then, and the periods
    after it agree within the 20 ns time step: top bench at tt), the level is the supply's mean from there."""
    r = m.rising_edges(t, clk, max(vdd))
    if len(r) < 2:
        raise m.MeasureError(f"{len(r)} full-swing rising edges: the clock did not start")
    after = r[1] - 1e-9
    return after, supply_level(t, vdd, after)


def clock_figures(t, clk, vdd):
    after, v = settled(t, clk, vdd)
    f = m.frequency(t, clk, v, after=after)
    return f, m.count_error(f), m.duty(t, clk, v, after=after)


def whole_period_window(t, clk, v, after):
    r = m.rising_edges(t, clk, v, after)
    if len(r) < 3:
        raise m.MeasureError(f"{max(len(r) - 1, 0)} whole periods after {after:g} s, need 2")
    return r[0], r[-1]


def top():
    t, (clk, vdd) = _read("clk.txt", 2)
    f, err, duty = clock_figures(t, clk, vdd)
    return {"f_khz": f / 1e3, "count_err": err, "duty_pct": duty}


PARAMS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "params")


def model_f_hz(corner, params_dir=None):
    """The model's frequency at the default code, from the committed parameter set of the corner."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
    import gartick_model as gm
    path = os.path.join(params_dir or PARAMS_DIR, f"{corner}.json")
    if not os.path.exists(path):
        raise m.MeasureError(f"no parameter set for corner {corner!r} ({path})")
    try:
        p = gm.Params.from_json(path)
    except (ValueError, KeyError, TypeError) as exc:
        raise m.MeasureError(f"{path}: {exc}")
    return gm.f_hz(p, *DEFAULT_CODE)


def top_model():
    """The top bench's figures and the model's frequency at the same code and corner (the committed
    parameter set of $SIGNOFF_CORNER): model_err_pct = 100 (f - f_model) / f_model."""
    figs = top()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise m.MeasureError("SIGNOFF_CORNER is not set")
    fm = model_f_hz(corner)
    figs["f_model_khz"] = fm / 1e3
    figs["model_err_pct"] = 100.0 * (figs["f_khz"] * 1e3 - fm) / fm
    return figs


def power():
    """Average power over whole periods: the macro's supply current times its supply voltage."""
    t, (clk, vdd, imac, irest) = _read("power.txt", 4)
    after, v = settled(t, clk, vdd)
    t1, t2 = whole_period_window(t, clk, v, after)
    p_mac = m.average(t, [a * b for a, b in zip(vdd, imac)], t1, t2)
    p_rest = m.average(t, [a * b for a, b in zip(vdd, irest)], t1, t2)
    f = m.frequency(t, clk, v, after=after)
    return {"analog_nw": p_mac * 1e9, "restore_nw": p_rest * 1e9, "f_khz": f / 1e3}


def event_times(t, sig, level, rising):
    """Times where a stimulus waveform crosses `level` (linear interpolation)."""
    out = []
    for i in range(1, len(t)):
        a, b = sig[i - 1], sig[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def startup():
    """pd_us: later of the first and second pd release to the end of the first whole period;
    ramp_us: later of a fresh supply ramp and a ramp after a supply loss (pd low);
    pd_na: supply current in pd, averaged over the last 5 us of the pd pulse;
    short_periods: periods of clk under 3/4 of the median, and runts, while the macro runs (each pd
    release to the next assertion; each time the supply is up, 90 % of its level, to its next fall)."""
    ta, (clk_a, vdd_a, pd_a, imac_a) = _read("startup_pd.txt", 4)
    tb, (clk_b, vdd_b) = _read("startup_ramp.txt", 2)
    v = max(vdd_a)
    releases = event_times(ta, pd_a, 0.5 * v, rising=False)
    asserts = event_times(ta, pd_a, 0.5 * v, rising=True)
    if len(releases) != 2 or len(asserts) != 1:
        raise m.MeasureError(f"expected 2 pd releases and 1 pd pulse, saw {len(releases)} and {len(asserts)}")
    pd_times = [m.first_period_end(ta, clk_a, v, t0) for t0 in releases]
    i_pd = m.average(ta, imac_a, releases[1] - 5e-6, releases[1] - 0.1e-6)
    vb = max(vdd_b)
    ramps = event_times(tb, vdd_b, 0.02 * vb, rising=True)
    if len(ramps) != 2:
        raise m.MeasureError(f"expected 2 supply ramps, saw {len(ramps)}")
    ramp_times = [m.first_period_end(tb, clk_b, vb, t0) for t0 in ramps]
    # chatter or runts on clk while the macro runs: from each pd release to the next assertion (or the
    # end), and from each time the supply is up (90 % of its level) to its next fall (or the end)
    ups = event_times(tb, vdd_b, 0.9 * vb, rising=True)
    downs = event_times(tb, vdd_b, 0.9 * vb, rising=False)
    if len(ups) != 2 or len(downs) != 1:
        raise m.MeasureError(f"expected the supply up twice and down once, saw {len(ups)} and {len(downs)}")
    # (the windows that end at a pd assertion or a supply fall hold one whole period at least: at the slow
    # corner the first edge may come 30 us after release; a dead clock fails pd_us and ramp_us anyway)
    runts = (m.short_periods(ta, clk_a, v, after=releases[0], before=asserts[0], min_periods=1)
             + m.short_periods(ta, clk_a, v, after=releases[1], min_periods=2)
             + m.short_periods(tb, clk_b, vb, after=ups[0], before=downs[0], min_periods=1)
             + m.short_periods(tb, clk_b, vb, after=ups[1], min_periods=2))
    return {"short_periods": runts, "pd1_us": pd_times[0] * 1e6, "pd2_us": pd_times[1] * 1e6,
            "pd_us": max(pd_times) * 1e6, "ramp1_us": ramp_times[0] * 1e6,
            "ramp2_us": ramp_times[1] * 1e6, "ramp_us": max(ramp_times) * 1e6, "pd_na": i_pd * 1e9}


def brownout_run(t, clk, vdd):
    """One supply-loss run (a first ramp, the macro running, a loss, a second ramp; pd low all along):
    (restart, short, first_ratio). restart: start of the second ramp to the end of the first whole
    full-swing period after it; short: periods under 3/4 of the median and runts, from each time the
    supply is up (90 %) to its next fall (or the end); first_ratio: the first whole period after the
    return over the median period after it."""
    vb = max(vdd)
    ramps = event_times(t, vdd, 0.02 * vb, rising=True)
    ups = event_times(t, vdd, 0.9 * vb, rising=True)
    downs = event_times(t, vdd, 0.9 * vb, rising=False)
    if len(ramps) != 2 or len(ups) != 2 or len(downs) != 1:
        raise m.MeasureError(f"expected 2 supply ramps, the supply up twice and down once, saw "
                             f"{len(ramps)}, {len(ups)} and {len(downs)}")
    restart = m.first_period_end(t, clk, vb, ramps[1])
    short = (m.short_periods(t, clk, vb, after=ups[0], before=downs[0], min_periods=1)
             + m.short_periods(t, clk, vb, after=ups[1], min_periods=2))
    r = m.rising_edges(t, clk, vb, ramps[1])
    p = [b - a for a, b in zip(r, r[1:])]
    med = sorted(p)[len(p) // 2]
    return restart, short, p[0] / med


def brownout():
    """The brown-out bench: two supply losses (3 us and 20 us) with pd low; restart_us the later restart,
    short_periods over both runs, first_ratio the smaller of the two first-period ratios."""
    runs = [brownout_run(*_read_run(name)) for name in ("brownout_3us.txt", "brownout_20us.txt")]
    return {"restart_us": max(r[0] for r in runs) * 1e6,
            "restart_3us_us": runs[0][0] * 1e6, "restart_20us_us": runs[1][0] * 1e6,
            "short_periods": sum(r[1] for r in runs),
            "first_ratio": min(r[2] for r in runs)}


def _read_run(name):
    t, (clk, vdd) = _read(name, 2)
    return t, clk, vdd


def sensitivity(freqs_by_v):
    """Largest frequency change per volt between adjacent supplies, in %/V of the middle one's f."""
    vs = sorted(freqs_by_v)
    if len(vs) < 2:
        raise m.MeasureError("need at least two supplies")
    fmid = freqs_by_v[vs[len(vs) // 2]]
    slopes = [(freqs_by_v[b] - freqs_by_v[a]) / fmid / (b - a) * 100 for a, b in zip(vs, vs[1:])]
    return abs(m.worst(slopes))


def supply():
    fs = {}
    for name in ("16", "18", "20"):
        t, (clk, vdd) = _read(f"supply{name}.txt", 2)
        after, v = settled(t, clk, vdd)
        fs[round(v, 3)] = m.frequency(t, clk, v, after=after)
    out = {"sens_pct_per_v": sensitivity(fs)}
    for v, f in sorted(fs.items()):
        out[f"f_{int(round(v * 10)):02d}v_khz"] = f / 1e3
    return out


def drift_pct(f_by_temp, ref=27):
    if ref not in f_by_temp:
        raise m.MeasureError(f"no run at {ref} C")
    f0 = f_by_temp[ref]
    return abs(m.worst([(f - f0) / f0 * 100 for tc, f in f_by_temp.items() if tc != ref]))


def drift():
    fs = {}
    for tc in (0, 27, 70):
        t, (clk, vdd) = _read(f"drift{tc}.txt", 2)
        after, v = settled(t, clk, vdd)
        fs[tc] = m.frequency(t, clk, v, after=after)
    out = {"max_pct": drift_pct(fs)}
    for tc, f in fs.items():
        out[f"f_{tc}c_khz"] = f / 1e3
    return out


# The step bench's sequence (benches/lib/step.states): the code before the first step, then the code
# after each step, and the name of each measured step (the others only set up the next one).
STEP_START = DEFAULT_CODE
STEP_SEQUENCE = [((8, 0), "trial"), ((0, 0), None), ((8, 0), "coarse"), ((4, 0), None), ((4, 64), "fineup"), ((4, 32), "finedn"),
                 ((4, 63), None), ((4, 64), "carry")]
STEP_RUNS = {"100ns": "step_l1.txt", "300ns": "step_l3.txt"}   # the latency of each run, its waveform
SKEW_WINDOW_S = 100e-9   # pin changes this close together are one code step (skewed fine bits)


def decode_steps(t, pins, v):
    """Code changes on the 11 pins (c0..c3, f0..f6, read against v/2): the code at t[0] and a list of
    (time of the first pin change, code once all pins of that step have moved). Pin changes less than
    SKEW_WINDOW_S after the previous one belong to the same step."""
    if len(pins) != 11:
        raise m.MeasureError(f"expected 11 code pins, got {len(pins)}")

    def code(i):
        bits = [1 if p[i] > 0.5 * v else 0 for p in pins]
        return (sum(b << k for k, b in enumerate(bits[:4])), sum(b << k for k, b in enumerate(bits[4:])))

    start, steps, prev, last_change = code(0), [], code(0), None
    for i in range(1, len(t)):
        c = code(i)
        if c == prev:
            continue
        if last_change is not None and t[i] - last_change <= SKEW_WINDOW_S:
            steps[-1] = (steps[-1][0], c)
        else:
            steps.append((t[i], c))
        prev, last_change = c, t[i]
    return start, steps


def step_periods(t, clk, v, steps, counts):
    """For each step time: counts[k] whole periods from the last rising edge before the step (the period
    that holds the step first). The step must lie within a tenth of a period after that edge, and those
    periods must end before the next step. The periods run between full-swing rising edges; a runt or a
    glitch period of clk among them (gartick.measure.glitches, as every other whole-macro figure takes it)
    fails the step: what a synchroniser would count as an edge is never hidden inside a longer period."""
    r = m.edges(t, clk, v, True)
    out = []
    for k, (ts, n) in enumerate(zip(steps, counts)):
        before = [i for i, x in enumerate(r) if x <= ts]
        if not before:
            raise m.MeasureError(f"no rising edge before the step at {ts * 1e6:.4g} us")
        i0 = before[-1]
        if len(r) < i0 + n + 1:
            raise m.MeasureError(f"fewer than {n} whole periods after the step at {ts * 1e6:.4g} us")
        ps = [r[i0 + i + 1] - r[i0 + i] for i in range(n)]
        if ts - r[i0] > 0.1 * ps[0]:
            raise m.MeasureError(f"the step at {ts * 1e6:.4g} us came {(ts - r[i0]) * 1e6:.3g} us after a "
                                 "rising edge, not just after it")
        if k + 1 < len(steps) and r[i0 + n] > steps[k + 1]:
            raise m.MeasureError(f"the step at {ts * 1e6:.4g} us is followed by the next before {n} periods")
        g = m.glitches(t, clk, v, after=r[i0], before=r[i0 + n])
        if g:
            raise m.MeasureError(f"{g} runt(s) or glitch period(s) on clk within the {n} periods after the "
                                 f"step at {ts * 1e6:.4g} us")
        out.append(ps)
    return out


def step_figures(runs):
    """runs: {latency name: (t, clk, v, pins)}. The sequence on the pins must be STEP_START then the codes
    of STEP_SEQUENCE. Each measured step's first and second periods are held against the settled period of
    its new code: the mean, over every run, of the third period after each step into that code. Returns
    the count errors (positive: long) per step and latency, per step the worse of the latencies, and
    err1_counts/err2_counts: the largest magnitudes of all."""
    periods = {}
    for lat, (t, clk, v, pins) in runs.items():
        start, steps = decode_steps(t, pins, v)
        seen = [c for _, c in steps]
        want = [c for c, _ in STEP_SEQUENCE]
        if start != STEP_START or seen != want:
            raise m.MeasureError(f"run {lat}: codes {start} then {seen}, expected {STEP_START} then {want}")
        counts = [2 if name is None else 3 for _, name in STEP_SEQUENCE]
        periods[lat] = step_periods(t, clk, v, [ts for ts, _ in steps], counts)
    settled = {}
    for lat in runs:
        for (c, name), ps in zip(STEP_SEQUENCE, periods[lat]):
            if name is not None:
                settled.setdefault(c, []).append(ps[2])
    out, e1s, e2s = {}, [], []
    for k, (c, name) in enumerate(STEP_SEQUENCE):
        if name is None:
            continue
        ref = sum(settled[c]) / len(settled[c])
        w1, w2 = [], []
        for lat in runs:
            ps = periods[lat][k]
            e1, e2 = (ps[0] - ref) * m.F_REF_HZ, (ps[1] - ref) * m.F_REF_HZ
            out[f"err1_{name}_{lat}_counts"] = e1
            out[f"err2_{name}_{lat}_counts"] = e2
            w1.append(e1)
            w2.append(e2)
        out[f"err1_{name}_counts"] = m.worst(w1)
        out[f"err2_{name}_counts"] = m.worst(w2)
        e1s += w1
        e2s += w2
    out["err1_counts"] = abs(m.worst(e1s))
    out["err2_counts"] = abs(m.worst(e2s))
    return out


def step():
    runs = {}
    for lat, name in STEP_RUNS.items():
        t, cols = _read(name, 13)
        clk, vdd, pins = cols[0], cols[1], cols[2:]
        runs[lat] = (t, clk, max(vdd), pins)
    return step_figures(runs)


def mc():
    """One sample: started (1/0), glitches, and the frequencies at code (0,0) and (15,127) after each
    step. The low code's window opens at the end of the first whole period (its second full-swing rising
    edge); the high code's 20 us after the step (the second period after a step is settled: step bench)."""
    t, (clk, vdd, pin) = _read("mc.txt", 3)
    v = max(vdd)
    if not m.edges(t, clk, v, True):
        return {"started": 0}     # no clock: the reach figures stay unprinted, so their rows fail
    out = {"started": 1, "glitches": m.glitches(t, clk, v)}
    steps = event_times(t, pin, 0.5 * v, True)
    if len(steps) != 1:
        raise m.MeasureError(f"expected one step to the high code, saw {len(steps)}")
    r = m.rising_edges(t, clk, v, before=steps[0])
    if len(r) < 2:
        raise m.MeasureError("no whole period at the low code before the step")
    n = bisect.bisect_left(t, steps[0])      # the waveform before the step (t is sorted)
    lo = m.frequency(t[:n], clk[:n], v, after=r[1] - 1e-9)
    hi = m.frequency(t, clk, v, after=steps[0] + 20e-6)
    out.update({"f_lo_khz": lo / 1e3, "f_hi_khz": hi / 1e3})
    return out


def reach():
    """The macro at its lowest code from pd release: started (1/0), glitches, f_lo_khz."""
    t, (clk, vdd) = _read("reach.txt", 2)
    if not m.edges(t, clk, max(vdd), True):
        return {"started": 0}     # no clock: the reach figure stays unprinted, so its row fails
    after, v = settled(t, clk, vdd)
    out = {"started": 1, "glitches": m.glitches(t, clk, v)}
    out["f_lo_khz"] = m.frequency(t, clk, v, after=after) / 1e3
    return out


# The cosim bench (benches/cosim.sp): gt_cal's reset code, from which the search starts, and the least
# number of whole periods after done that time the final code.
COSIM_RESET_CODE = DEFAULT_CODE
COSIM_MIN_PERIODS = 4


def pin_code(pins, i, v):
    """The code (coarse, fine) on the 11 pins (c0..c3, f0..f6) at sample i. Every pin must be at a rail
    (under 0.1 v or over 0.9 v): a pin in mid-swing has no logic value."""
    bits = []
    for k, p in enumerate(pins):
        x = p[i]
        if 0.1 * v < x < 0.9 * v:
            raise m.MeasureError(f"code pin {k} at {x:.3g} V, between the rails, at sample {i}")
        bits.append(1 if x >= 0.9 * v else 0)
    return (sum(b << k for k, b in enumerate(bits[:4])), sum(b << k for k, b in enumerate(bits[4:])))


def code_at(t, pins, v, x):
    """The code on the pins at time x (the last sample at or before x)."""
    if not t[0] <= x <= t[-1]:
        raise m.MeasureError(f"no pin sample at {x * 1e6:.4g} us")
    return pin_code(pins, bisect.bisect_right(t, x) - 1, v)


def flag_rises(t, flag, v, name):
    """Rising edges of a logic flag (busy, done) at v/2; the flag must end at a rail."""
    if 0.1 * v < flag[-1] < 0.9 * v:
        raise m.MeasureError(f"{name} ends at {flag[-1]:.3g} V, between the rails")
    return event_times(t, flag, 0.5 * v, rising=True)


def cosim_figures(tc, clk, vdd, tp, pins, busy, done, err):
    """A whole calibration from the cosim bench's waveforms: clk and vdd on the simulator's time points
    (tc); the 11 code pins and gt_cal's busy, done and err on the pins' grid (tp). Returns (figures,
    trials): coarse and fine (the code on the pins at the end), iterations (whole rco periods from the
    first full-swing rising edge of clk after busy rose to done, as the cal bench counts them), err (0/1
    at the end), err_counts = abs(32 MHz / f - 1024) with f the mean over the whole periods after done
    (COSIM_MIN_PERIODS at least; a runt or glitch period among them fails it), glitches (runts and glitch
    periods of clk over the run); and a list of (rising edge, period, code) for every period from the
    first edge after busy rose to the end, the code read at the middle of the period."""
    v = max(vdd)
    if len(pins) != 11:
        raise m.MeasureError(f"expected 11 code pins, got {len(pins)}")
    # linearize ends its grid on the first grid point at or after the stop (one step of the grid at most):
    # further than that, the pins were filled in past the transient's end
    if len(tp) < 2 or tp[-1] > tc[-1] + (tp[-1] - tp[-2]):
        raise m.MeasureError(f"the pins run to {tp[-1] * 1e6:.6g} us, past the simulation's end at "
                             f"{tc[-1] * 1e6:.6g} us")
    b = flag_rises(tp, busy, v, "busy")
    if len(b) != 1:
        raise m.MeasureError(f"busy rose {len(b)} times, expected once (one search)")
    d = [x for x in flag_rises(tp, done, v, "done") if x > b[0]]
    if len(d) != 1:
        raise m.MeasureError(f"done rose {len(d)} times after busy, expected once: the search did not end"
                             if not d else f"done rose {len(d)} times after busy, expected once")
    t_busy, t_done = b[0], d[0]
    if busy[-1] > 0.5 * v:
        raise m.MeasureError("busy still high at the end")
    if 0.1 * v < err[-1] < 0.9 * v:
        raise m.MeasureError(f"err ends at {err[-1]:.3g} V, between the rails")
    start = code_at(tp, pins, v, t_busy)
    if start != COSIM_RESET_CODE:
        raise m.MeasureError(f"code {start} when the search began, not the reset code {COSIM_RESET_CODE}")
    final = pin_code(pins, len(tp) - 1, v)
    # the code register holds its code after done: a change on the pins after done (a step's pins have
    # settled within 1 us) would mix codes in the final code's window
    moved = [x for x in tp if x > t_done + 1e-6 and code_at(tp, pins, v, x) != final]
    if moved:
        raise m.MeasureError(f"the code on the pins moved after done (at {moved[0] * 1e6:.4g} us)")
    r = m.rising_edges(tc, clk, v)
    iterations = calsim.whole_periods(r, t_busy, t_done)
    f = m.frequency(tc, clk, v, after=t_done, min_periods=COSIM_MIN_PERIODS)
    after_busy = [x for x in r if x > t_busy]
    trials = [(a, b_ - a, code_at(tp, pins, v, 0.5 * (a + b_))) for a, b_ in zip(after_busy, after_busy[1:])]
    figs = {"coarse": final[0], "fine": final[1], "iterations": iterations,
            "err": 1 if err[-1] >= 0.9 * v else 0, "err_counts": m.count_error(f),
            "f_khz": f / 1e3, "glitches": m.glitches(tc, clk, v)}
    return figs, trials


def cosim():
    """The cosim bench's figures (cosim_figures); the trial codes period by period go to cosim_trials.txt
    in the run folder."""
    tc, (clk, vdd) = _read("cosim_clk.txt", 2)
    tp, cols = _read("cosim_pins.txt", 14)
    figs, trials = cosim_figures(tc, clk, vdd, tp, cols[:11], cols[11], cols[12], cols[13])
    with open(os.path.join(_dir(), "cosim_trials.txt"), "w") as fh:
        fh.write("# period, its rising edge (us), length (us), count (32 MHz cycles), code on the pins at its middle\n")
        for k, (a, p, code) in enumerate(trials, 1):
            fh.write(f"{k} {a * 1e6:.4f} {p * 1e6:.4f} {p * m.F_REF_HZ:.2f} {code[0]} {code[1]}\n")
    return figs


BENCHES = {"reach": reach, "top": top, "top_model": top_model, "power": power, "startup": startup, "supply": supply, "drift": drift,
           "step": step, "mc": mc, "cosim": cosim, "brownout": brownout}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figs = BENCHES[argv[1]]()
    except m.MeasureError as exc:
        print(f"figures.py {argv[1]}: cannot measure: {exc}", file=sys.stderr)
        return 1
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
