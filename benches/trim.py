"""Trim search on transistors: the code nearest 31.25 kHz, its error, and the fine-trim step.

A command bench (signoff runs it once a corner and temperature, with $SIGNOFF_HEADER holding the models,
temperature and vdd of the corner and $SIGNOFF_NETLIST the cells). Every figure comes from ngspice runs of
the kit's transistors that this script writes into $SIGNOFF_DIR:

1. bias: gt_bias + gt_fine + gt_core + gt_coarse, no oscillation, one stepped transient; the fine code
   is stepped through 0, 1 and both sides of every binary carry (coarse 4) and the bias loop's resistance
   R_eff = V(rtop)/I(rtop) read at the end of each step (steps of 30 us: the loop's settling has a slow
   tail); then the coarse code through 0, 1, 2, 4, 8 (fine 64) and the charge current's share of I(rtop),
   q = I(ichg)/I(rtop), read the same way. R_eff ranks the transitions and, by binary superposition,
   gives R at every fine code; q gives the charge current at every coarse code (superposition of its
   bits), in place of the nominal (11 + c)/12, whose error the old two-point fit carried into its
   prediction (0.2 to 1.0 % at the mid coarse codes at slow and tt, 70 C: trim runs, 2026-12-24).
2. span: the whole macro from pd release at (15, 64), one whole period (it feeds only the fit), then the
   worst transition's two codes at coarse 0, two periods each. Fits 1/f = a R/q + b through (15, 64) and
   the upper code at coarse 0, which predicts f at every code. The fine steps: a step's share of f is
   (dR/R)(1 - b f), largest at the slow end of the band, and the worst transition has the largest dR/R;
   coarse 0 is the slowest coarse code, at or below 25 kHz at every corner (tt 22.5, slow 18, fast 26 kHz
   at fine 64), so its transient step bounds the band's from above (the old search timed the same
   transition at the codes nearest 25 and 40 kHz and read the same step at both, 0.19016 and 0.19016 %,
   tt 0 C). fine_step_pct is the larger of that measured step and the largest step of R turned into f
   over the band; the measured step must lie within what the step of R allows (step_check), else the
   run fails: the steps of R would not stand for the steps of f.
3. search: the first code (first_code: of the coarse codes that reach 31.25 kHz, the one whose predicted
   fine code lies nearest 64, where the fit was made and the prediction errs least), run alone from pd
   release; then the prediction, scaled to the measured best code (within one coarse code the
   prediction's error changes by under 0.03 % a fine code in the old search's runs), or a line through
   the measured periods of two or more codes of that coarse code, gives the next code, each run alone
   from pd release, until the scaled prediction's nearest code is one already run and its untried
   neighbours are predicted farther from the target (at most MAX_RUNS). count_err and nearest_pct are the
   found code's own run from pd release, as the function row asks.

That every fine step raises f is shown by run 1: R_eff falls at 0->1 and at every binary carry
(dc_step_min_pct above zero; any other step of a binary code repeats one of these), and f rises as R falls.

Every timed window is whole periods of clk between full-swing rising edges: the first segment of a run
from the end of its first whole period after pd release, the others from SETTLE after their code step
(the second period after a step is settled within a count: step bench). Two periods a code where a figure
resolves 0.1 % (the step pair, the searched codes); at 70 C one period scatters by up to about 40 ns from
the next at the 20 ns time step, so a step from two periods a code scatters by about 0.04 % (STEP_TOL).

Prints: fine_step_pct (the larger of the measured and the predicted largest fine step, in % of f),
fine_step_meas_pct and fine_step_min_pct (the measured step, signed), fine_step_pred_pct, dc_step_min_pct
(the smallest fall of R_eff over 0->1 and the binary carries, in %), nearest_pct (error of the nearest
code, in %), count_err, code (coarse * 128 + fine), and supporting figures. Exits non-zero when a
simulation fails or a figure cannot be measured.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gartick import measure as m  # noqa: E402
from gartick import decks  # noqa: E402
from gartick.decks import bits  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TARGET = 31.25e3
T_RELEASE = 2e-6            # pd released at 2 us
FIRST_LEAD = 50e-6          # pd release (2 us) to the first full-swing edge, at most: the preset holds the
                            # first ramp until the bias has settled (with gt_core's MNR at w=0.75, about
                            # 26 to 29 us at slow, 0 C at code (15,64): 25 us was too short there, CI run
                            # of a clean clone, 2026-12-24)
MARGIN = 0.1                # of a period, to spare at the end of a segment
SETTLE = 20e-6              # after a code step: timing starts at the next rising edge, which ends the
                            # period holding the step (periods are 18 to 60 us), so the second period
                            # after the step is the first timed
N_PERIODS = 2               # whole periods timed per code: the period varies by about one count (30 ns)
                            # from one to the next at the 20 ns step, so two give f within about 0.05 %
MAX_RUNS = 4                # runs from pd release in the search at most. The first code's prediction
                            # erred by 0.04 to 0.21 % (trim runs at tt, slow, fast, 0 and 70 C,
                            # 2026-12-24), one LSB being about 0.17 %: the second run lands on the
                            # nearest code or its neighbour (the scaled prediction errs under 0.03 % a
                            # code), a third settles a target near the middle of two codes, a fourth
                            # is spare; a search that needs more fails
STEP_TOL = 0.08             # % of f: the scatter of a step timed over two periods a code
CARRY_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]
TRANSITIONS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64)]


class TrimError(Exception):
    pass


def env(name):
    return decks.env(name, TrimError)




def pin_driver(pin, points, vdd):
    """A code or pd pin from the always-on logic (gartick.decks.pin_pwl, every point a step)."""
    return decks.pin_pwl(pin, points, vdd, flat_steps=True)


def code_pins(schedule, vdd):
    """schedule: [(t, coarse, fine)], the first at t = 0. Returns the driver lines of the 11 code pins."""
    lines = []
    for i in range(4):
        lines.append(pin_driver(f"c{i}", [(t, bits(c, 4)[i]) for t, c, _ in schedule], vdd))
    for i in range(7):
        lines.append(pin_driver(f"f{i}", [(t, bits(f, 7)[i]) for t, _, f in schedule], vdd))
    return "\n".join(lines)


def run(name, body, control):
    """Write and run one ngspice deck with the control lines given; return its log."""
    d = env("SIGNOFF_DIR")
    deck = os.path.join(d, f"{name}.sp")
    text = "\n".join([
        f"trim search: {name}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'drive.spice')}",
        ".options klu method=gear reltol=1e-4",
        body,
        ".control",
        *control,
        ".endc",
        ".end",
    ])
    with open(deck, "w") as fh:
        fh.write(text + "\n")
    log = os.path.join(d, f"{name}.log")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=d, stdout=fh, stderr=subprocess.STDOUT)
    with open(log) as fh:
        out = fh.read()
    bad = [ln for ln in out.splitlines()
           if ln.lower().startswith("error") or "simulation interrupted" in ln.lower()
           or "no convergence" in ln.lower() or "doanalyses" in ln.lower()]
    if rc != 0 or bad:
        raise TrimError(f"ngspice failed on {name} (exit {rc}): {bad[:2]}; see {log}")
    return out


def run_tran(name, body, tstop, save, outputs):
    """One transient at the 20 ns step; return {output file: (t, cols)}."""
    d = env("SIGNOFF_DIR")
    run(name, body, [f"save {' '.join(save)}", f"tran 20n {tstop:.9g}",
                     *[f"wrdata {fname} {' '.join(vecs)}" for fname, vecs in outputs.items()]])
    return {fname: m.read_wrdata(os.path.join(d, fname), ncols=len(vecs)) for fname, vecs in outputs.items()}


def supply_lines(vdd):
    return "\n".join([f"Vsup vs 0 {vdd}", "Rsup vs vdd 10"])


def drive_lines(vdd, schedule):
    """The supply through 10 Ohm, pd released at T_RELEASE and the code pins following the schedule."""
    return "\n".join([supply_lines(vdd), pin_driver("pd", [(0.0, 1), (T_RELEASE, 0)], vdd),
                      code_pins(schedule, vdd)])


NODESET = ".nodeset v(nref)=0.9 v(vbp)={vdd-0.75} v(rtop)=0.4"   # the loop's conducting state (model/blocks.py)


pin_dc = decks.pin_dc


def parse_op(log, codes):
    """The lines `OP fine V(rtop) I(rtop)` that the bias deck echoes: {fine: R_eff}. Raises on a missing,
    repeated or garbled line, or a code without bias current."""
    rows = {}
    for ln in log.splitlines():
        p = ln.split()
        if not p or p[0] != "OP":
            continue
        try:
            code, v, i = int(p[1]), float(p[2]), float(p[3])
        except (ValueError, IndexError):
            raise TrimError(f"bias: garbled line {ln!r}") from None
        if code in rows:
            raise TrimError(f"bias: fine code {code} read twice")
        if not i > 1e-10 or not v > 0:
            raise TrimError(f"bias: no bias current at fine code {code} ({i:g} A, {v:g} V)")
        rows[code] = v / i
    missing = [c for c in codes if c not in rows]
    if missing:
        raise TrimError(f"bias: no operating point read at fine codes {missing}")
    return rows


def bias_resistance(vdd):
    """R_eff = V(rtop)/I(rtop) at the codes of CARRY_CODES, coarse 4: an operating point a code of the bias
    loop and the blocks that it feeds (no oscillation), the pins' input sources altered between them.
    (Steps of a transient read the same at 30 us a step, where the loop's slow tail had settled, and cost
    about 30 CPU seconds a corner; an operating point has no tail.)"""
    ctl = []
    for code in CARRY_CODES:
        ctl += [f"alter vin_f{i} dc = {(1 - b) * vdd}" for i, b in enumerate(bits(code, 7))]
        ctl += ["op", f"echo \"OP {code} $&v(rtop) $&i(virtop)\""]
    body = "\n".join([
        supply_lines(vdd), pin_dc("pd", 0, vdd),
        *[pin_dc(f"c{i}", b, vdd) for i, b in enumerate(bits(4, 4))],
        *[pin_dc(f"f{i}", 0, vdd) for i in range(7)],
        "xbias vdd 0 pd rtop_b nref vbp gt_bias",
        "Virtop rtop_b rtop 0",
        "xfine rtop 0 vdd f0 f1 f2 f3 f4 f5 f6 gt_fine",
        "xcore vdd 0 pd vbp rtop nref ca cb vclk vclkb gt_core",
        "Rca ca 0 1k",
        "Rcb cb 0 1k",
        "xcoarse vdd 0 pd vbp c0 c1 c2 c3 ichg gt_coarse",
        "Vichg ichg 0 0.3",
        NODESET.replace("{vdd-0.75}", f"{vdd - 0.75:.6g}"),
        ".option itl1=300",
    ])
    return parse_op(run("bias_r", body, ctl), CARRY_CODES)


def smallest_fall_pct(r_meas, transitions=TRANSITIONS):
    """The smallest fall of R_eff over the transitions, signed, in % of the lower code's R_eff: negative
    where a fine step raises R_eff (so that f falls)."""
    return min(100 * (1 - r_meas[b] / r_meas[a]) for a, b in transitions)


def r_of_code(r_meas, fine):
    """R_eff at any fine code by binary superposition of the measured single-bit changes from code 0."""
    r = r_meas[0]
    for i in range(7):
        if (fine >> i) & 1:
            r -= r_meas[0] - r_meas[1 << i]
    return r


def k_of_code(coarse):
    """The charge current's share of I_R at a coarse code, (11 + c)/12 (gt_coarse). A share measured a
    coarse bit at a time in the bias run (I(ichg)/I(rtop), ichg held at 0.3 V) left the prediction's error
    where it was (0.64 % against 0.56 %, tt, 70 C, trim run 2026-12-24): the error is not the coarse
    bank's."""
    if not 0 <= coarse <= 15:
        raise TrimError(f"coarse code {coarse} outside 0 to 15")
    return (11 + coarse) / 12


def segment_frequencies(t, clk, vdd, schedule, tstop, periods=None):
    """f of each code segment of a schedule [(start, coarse, fine)]: the mean over the whole periods from
    SETTLE after its start (for the first segment, run from pd release: from the end of its first whole
    period) to the next start, at least periods[k] of them (default N_PERIODS)."""
    periods = periods or [N_PERIODS] * len(schedule)
    if len(periods) != len(schedule):
        raise TrimError(f"{len(periods)} period counts for {len(schedule)} segments")
    ends = [t0 for t0, _, _ in schedule[1:]] + [tstop]
    fs = []
    for k, (t0, _, _) in enumerate(schedule):
        if k == 0:
            r = m.rising_edges(t, clk, vdd, 0.0, ends[0])
            if len(r) < 2:
                raise TrimError(f"segment 0: {len(r)} full-swing rising edges after pd release")
            a = r[1] - 1e-9
        else:
            a = t0 + SETTLE
        try:
            fs.append(m.frequency(t, clk, vdd, after=a, before=ends[k], min_periods=periods[k]))
        except m.MeasureError as exc:
            raise TrimError(f"segment {k}: {exc}") from None
    return fs


def fit_span(lo, hi):
    """1/f = a R / q + b through two measured points lo and hi, each (f, R_eff, q) with q the charge
    current's share of I_R at its coarse code: a = 2 C' (C' the timing capacitance), b = 2 t_d. The
    points may come in either order; f must rise with R/q falling."""
    pts = sorted([lo, hi], key=lambda p: p[0])
    for f, r, q in pts:
        if not (f > 0 and r > 0 and q > 0):
            raise TrimError(f"span: f = {f:g} Hz, R = {r:g} Ohm, q = {q:g}: not a measured point")
    (f0, r0, q0), (f1, r1, q1) = pts
    if not (f1 > f0 and r1 / q1 < r0 / q0):
        raise TrimError(f"span: f {f0:g} -> {f1:g} Hz while R/q goes {r0 / q0:g} -> {r1 / q1:g} Ohm: "
                        "f must rise as R/q falls")
    a = (1 / f0 - 1 / f1) / (r0 / q0 - r1 / q1)
    b = 1 / f1 - a * r1 / q1
    return a, b


C_ROUGH = 1.05e-12          # timing capacitance at tt (MIM, sense gate, wiring) for segment lengths only
TD_ROUGH = 1.0e-6           # a generous delay a half period, for segment lengths only
CAP_FACTOR = {"high": 1.11, "low": 0.89}    # the kit's MIM at its cap corners
ROUGH_LOW = 0.9             # the model below read 2 to 6 % high against the span run at (15, 64) and
                            # (0, 64) at tt, slow and fast, 0 and 70 C (trim runs, 2026-12-24)


def rough_f(coarse, r_eff, cap=None):
    """A low estimate of f at a coarse code with the bias resistance r_eff, before any macro run: the
    plan's f = k / (2 R C + 2 k t_d) with C at the corner's cap setting and a generous t_d, less 10 %.
    It only sets how long a segment runs (a low estimate runs longer)."""
    cap = os.environ.get("SIGNOFF_CAP", "") if cap is None else cap
    k = (11 + coarse) / 12
    c = C_ROUGH * CAP_FACTOR.get(cap, 1.0)
    return ROUGH_LOW * k / (2 * r_eff * c + 2 * k * TD_ROUGH)


def predict(a, b, r_eff, q):
    """f with the bias resistance r_eff and the charge current's share q, from the span fit."""
    return 1 / (a * r_eff / q + b)


def macro_segments(name, vdd, schedule, f_hint, periods=None, first_lead=None):
    """Whole macro from pd release through a code schedule; f of each segment (segment_frequencies) and
    the time of the first full-swing rising edge. f_hint: the expected frequency of each segment, which
    sets the length of the last one."""
    periods = periods or [N_PERIODS] * len(schedule)
    tstop = schedule[-1][0] + lead(len(schedule) - 1, f_hint[-1], periods[-1], first_lead)
    body = "\n".join([
        drive_lines(vdd, schedule),
        "Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick",
        "Xload clk vdd 0 gt_clkload",
    ])
    res = run_tran(name, body, tstop, ["v(clk)"], {f"{name}.txt": ["v(clk)"]})
    t, (clk,) = res[f"{name}.txt"]
    try:
        fs = segment_frequencies(t, clk, vdd, schedule, tstop, periods)
    except TrimError as exc:
        raise TrimError(f"{name}: {exc}") from None
    return fs, m.rising_edges(t, clk, vdd)[0]


def lead(k, f, n=N_PERIODS, first_lead=None):
    """Length of segment k at frequency f: the wait for its first timed edge, n whole periods and a
    tenth of one to spare. Segment 0 (from pd release): up to FIRST_LEAD to the first full-swing edge, then
    its first whole period (a start-up period, no longer than the settled ones: trim runs); a later
    segment: SETTLE, then up to a period to the next rising edge."""
    return ((first_lead or FIRST_LEAD) if k == 0 else SETTLE) + (n + 1 + MARGIN) / f


def seg_schedule(codes, f_pred, periods=None, first_lead=None):
    """Code schedule: the first from t = 0 (pd release), each next one after its predecessor's periods."""
    periods = periods or [N_PERIODS] * len(codes)
    sched, t = [], 0.0
    for k, (c, f) in enumerate(codes):
        sched.append((t, c, f))
        t += lead(k, f_pred[k], periods[k], first_lead)
    return sched


def step_check(measured_pct, dc_pct, share_lo):
    """The measured frequency step of the worst transition against its bias-loop step: it must lie
    between dc_pct * share_lo (share_lo, the span fit's share of the period that R sets, 1 - b f: a
    delay only dilutes a step of R) and dc_pct (a step of f no larger than the step of R), each widened by
    STEP_TOL for the timing's scatter. Returns the measured step; raises where it falls outside."""
    vals = [measured_pct, dc_pct, share_lo]
    if any(x is None or x != x for x in vals) or not 0 < share_lo <= 1 or not dc_pct > 0:
        raise TrimError(f"fine step check: measured {measured_pct!r} %, R step {dc_pct!r} %, "
                        f"share {share_lo!r}: not measured")
    lo, hi = dc_pct * share_lo - STEP_TOL, dc_pct + STEP_TOL
    if not lo <= measured_pct <= hi:
        raise TrimError(f"fine step: the transient's step {measured_pct:.4f} % lies outside "
                        f"{lo:.4f} to {hi:.4f} % that the bias loop's R step {dc_pct:.4f} % allows: "
                        "the fine steps cannot be read from R_eff")
    return measured_pct


def search(pred, run_code, max_runs=None):
    """The nearest code: each candidate is run alone from pd release (run_code(code) -> f). The first
    candidate is the prediction's nearest code; then the prediction, scaled to the measured best code
    (and within its coarse code, a line through two or more measured periods, secant_fine), gives the
    next, until the scaled prediction's nearest code is one already run. Returns ({code: f}, found)."""
    max_runs = max_runs or MAX_RUNS
    tried, corr = {}, 1.0
    cand = first_code(pred)
    for _ in range(max_runs):
        tried[cand] = run_code(cand, corr * pred(*cand))
        top = min(tried, key=lambda cf: abs(tried[cf] - F_TARGET))
        corr = tried[top] / pred(*top)
        same = {fi: f for (c, fi), f in tried.items() if c == top[0]}
        fi_line = secant_fine(same)
        if fi_line is not None:
            cand = (top[0], fi_line)
        else:
            cand = nearest_code(lambda c, fi: corr * pred(c, fi), coarse=[top[0]])
        if cand in tried:
            nxt = [nb for nb in (neighbour(top, -1), neighbour(top, +1))
                   if nb is not None and nb not in tried
                   and abs(corr * pred(*nb) - F_TARGET) < abs(tried[top] - F_TARGET)]
            if not nxt:
                return tried, top
            cand = nxt[0]
    raise TrimError(f"the search did not settle in {max_runs} runs; measured: "
                    + ", ".join(f"({c},{fi}) {f / 1e3:.4f} kHz" for (c, fi), f in sorted(tried.items())))


def main():
    vdd = float(env("SIGNOFF_VDD"))
    r = bias_resistance(vdd)
    figs = {"r0_mohm": r[0] / 1e6, "r64_mohm": r[64] / 1e6, "r127_mohm": r[127] / 1e6}
    steps = sorted(TRANSITIONS, key=lambda ab: abs(r[ab[1]] / r[ab[0]] - 1), reverse=True)
    worst = steps[0]
    dc_worst = 100 * (1 - r[worst[1]] / r[worst[0]])
    figs["dc_step_pct"] = abs(dc_worst)
    figs["dc_step_min_pct"] = smallest_fall_pct(r)

    # span and fine step, one transient: (15, 64) from pd release (one period: it only feeds the fit),
    # then the worst transition's two codes at coarse 0, the slowest coarse code (at or below 25 kHz)
    lo_codes = [(0, worst[0]), (0, worst[1])]
    codes = [(15, 64)] + lo_codes
    guess = [rough_f(c, r_of_code(r, fi)) for c, fi in codes]
    periods = [1, N_PERIODS, N_PERIODS]
    (f15, fa, fb), edge0 = macro_segments("span", vdd, seg_schedule(codes, guess, periods), guess, periods)
    a, b = fit_span((fb, r_of_code(r, worst[1]), k_of_code(0)), (f15, r_of_code(r, 64), k_of_code(15)))
    figs["td_us"] = b / 2 * 1e6

    def pred(c, fine):
        return predict(a, b, r_of_code(r, fine), k_of_code(c))

    # the fine steps of R turned into steps of f: a step's share of f is (dR/R) (1 - b f), largest at
    # the slow end of the band; the transient's step at the worst transition (coarse 0, at or below the
    # slow end) checks it
    c25 = min(range(16), key=lambda c: abs(pred(c, 64) - 25e3))
    c40 = min(range(16), key=lambda c: abs(pred(c, 64) - 40e3))
    pred_steps = [100 * abs(1 - r[y] / r[x]) * (1 - b * pred(c, 64)) for c in (c25, c40) for x, y in steps]
    measured = 100 * (fb / fa - 1)
    step_check(measured, abs(dc_worst), min(1.0, 1 - b * fb))
    figs["fine_step_pred_pct"] = max(pred_steps)
    figs["fine_step_meas_pct"] = measured
    # the figure: no smaller than the measured step, nor than the largest step of R (a delay only dilutes
    # a step of R: the fit's share 1 - b f is below 1), nor than the fit's prediction over the band
    figs["fine_step_pct"] = abs(m.worst([measured, abs(dc_worst), max(pred_steps)]))
    figs["fine_step_min_pct"] = measured

    runs = []

    # a searched code's first edge after pd release comes later than the span run's (15, 64) by under
    # 3.1 us (2.8 -> 4.3 us at tt, 70 C; 15.7 -> 18.7 us at slow, 0 C: trim runs, 2026-12-24): a quarter
    # period (8 us) to spare
    first_lead = edge0 + 0.25 / F_TARGET

    def run_code(cf, f_hint):
        (f,), _ = macro_segments(f"verify{len(runs)}", vdd, seg_schedule([cf], [f_hint], first_lead=first_lead),
                                 [f_hint], first_lead=first_lead)
        runs.append(cf)
        return f

    first = first_code(pred)
    tried, found = search(pred, run_code)
    figs["verify_runs"] = len(runs)
    figs["nearest_pct"] = abs(tried[found] / F_TARGET - 1) * 100
    figs["count_err"] = m.count_error(tried[found])
    figs["f_khz"] = tried[found] / 1e3
    figs["code"] = found[0] * 128 + found[1]
    figs["pred_err_pct"] = abs(pred(*first) / tried[first] - 1) * 100
    figs["step_code_25k"] = c25
    figs["step_code_40k"] = c40
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")


def first_code(f_of_code, target=F_TARGET, mid=64):
    """The first code to run: of each coarse code's predicted nearest code, the one whose fine code lies
    nearest the fine code of the span fit (64), where the prediction errs least (0.0 to 0.2 % at fine 63
    and 64 against 0.6 to 1.3 % at fine 0 to 40, every coarse code: trim runs, 2026-12-24). Coarse codes
    whose fine range does not reach the target (the nearest code at fine 0 or 127) are passed over unless
    none reaches it."""
    cands = [nearest_code(f_of_code, target, coarse=[c]) for c in range(16)]
    inside = [cf for cf in cands if 0 < cf[1] < 127] or cands
    return min(inside, key=lambda cf: (abs(cf[1] - mid), abs(f_of_code(*cf) - target)))


def nearest_code(f_of_code, target=F_TARGET, coarse=range(16)):
    """The code (coarse, fine), coarse among those given, whose predicted frequency lies nearest the target."""
    return min(((c, fi) for c in coarse for fi in range(128)), key=lambda cf: abs(f_of_code(*cf) - target))


def secant_fine(f_of_fine, target=F_TARGET):
    """The fine code whose period a straight line through the measured periods (least squares over the
    fine codes measured within one coarse code) puts at the target's; None with fewer than two codes or
    a line that does not fall with the code (f must rise with fine)."""
    if len(f_of_fine) < 2:
        return None
    xs = sorted(f_of_fine)
    ys = [1 / f_of_fine[x] for x in xs]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    if not slope < 0:
        return None
    return min(127, max(0, round(mx + (1 / target - my) / slope)))


def neighbour(cf, d):
    """The next code up or down in frequency order within the same coarse code (fine +-1)."""
    c, fi = cf
    fi += d
    if 0 <= fi <= 127:
        return (c, fi)
    return None


if __name__ == "__main__":
    try:
        main()
    except (TrimError, m.MeasureError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
