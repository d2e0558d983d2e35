"""Trim search on transistors: the code nearest 31.25 kHz, its error, and the fine-trim step.

A command bench (signoff runs it once a corner and temperature, with $SIGNOFF_HEADER holding the models,
temperature and vdd of the corner and $SIGNOFF_NETLIST the cells). Every figure comes from ngspice runs of
the kit's transistors that this script writes into $SIGNOFF_DIR:

1. bias: gt_bias + gt_fine + gt_core + gt_coarse, no oscillation; the fine code is stepped through 0, 1
   and both sides of every binary carry, and the bias loop's resistance R_eff = V(rtop)/I(rtop) is read at
   the end of each step (steps of 30 us: the loop's settling has a slow tail). This ranks the transitions.
2. span: the whole macro from pd release at code (15, 64), then (0, 64) stepped on the pins: fits
   1/f = 2 C' R / (11 + c) + 2 t_d, which, with R_eff(fine) from run 1 (binary superposition between the
   measured codes), predicts f(c, fine) at every code.
3. verify: the whole macro at the predicted nearest code (from pd release) and its fine neighbours stepped
   in on the pins; then, within the coarse code of the measured best, the prediction scaled to that code's
   measured frequency (or, with two or more codes measured there, a straight line through their periods
   against the fine code) gives the next code, run with the best code's untried neighbours, until the measured
   best has both neighbours measured (at most MAX_VERIFY runs). If the winner was not the code run from
   pd release, it is run again alone from pd release: `count_err` is that run's error, as the `function`
   row asks.
4. steps: the fine step at the transition with the largest R_eff step (among 0->1 and the binary
   carries: the switch resistance and the segment mismatch meet there) at the coarse codes whose fine
   range holds 25 kHz and 40 kHz (the ends of the band the row names), each step being the change of the
   settled frequency. A fine step's share of f is (dR/R) (1 - 2 k t_d f): largest at the slow end. These
   four codes follow the first verification run's codes in the same transient. That every fine step
   raises f is shown by run 1: R_eff falls at 0->1 and at every binary carry (dc_step_min_pct above zero;
   any other step of a binary code repeats one of these), and f rises as R falls. A frequency step of an
   LSB (about 0.1 %) is near the timing's resolution: the period varies by about one count (30 ns) from
   one to the next at the 20 ns time step, so two periods resolve f to about 0.05 %.

Every segment is timed over N_PERIODS whole periods: the first segment from the end of its first whole
period after pd release, the others from SETTLE after their code step (the second period after a step is
settled within a count: step bench). Several codes go into one transient to save the start-ups.
count_err is the found code's own segment: the macro running at that code.

Prints: fine_step_pct (largest of the measured fine steps, in % of f), fine_step_min_pct (the smaller of the
two, signed), dc_step_min_pct (the smallest fall of R_eff over 0->1 and the binary carries, in %), nearest_pct (error of the nearest code, in %),
count_err, code (coarse * 128 + fine), and supporting figures. Exits non-zero when a simulation fails or a
figure cannot be measured.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gartick import measure as m  # noqa: E402
from gartick import decks  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TARGET = 31.25e3
T_RELEASE = 2e-6            # pd released at 2 us
FIRST_LEAD = 8e-6           # pd release (2 us) and the latch's first edge (a few us after it)
SETTLE = 20e-6              # after a code step: timing starts at the next rising edge, which ends the
                            # period holding the step (periods are 18 to 60 us), so the second period
                            # after the step is the first timed
N_PERIODS = 2               # whole periods timed per code: the period varies by about one count (30 ns)
                            # from one to the next at the 20 ns step, so two give f within about 0.05 %
MAX_VERIFY = 5              # verification runs at most
CARRY_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127]
TRANSITIONS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64)]


class TrimError(Exception):
    pass


def env(name):
    return decks.env(name, TrimError)


bits = decks.bits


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


def run(name, body, tstop, save, outputs):
    """Write and run one ngspice deck; return {output file: (t, cols)}."""
    d = env("SIGNOFF_DIR")
    deck = os.path.join(d, f"{name}.sp")
    text = "\n".join([
        f"trim search: {name}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {os.path.join(ROOT, 'spice', 'gartick.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'drive.spice')}",
        ".options klu method=gear reltol=1e-4",
        body,
        ".control",
        f"save {' '.join(save)}",
        f"tran 20n {tstop:.9g}",
        *[f"wrdata {fname} {' '.join(vecs)}" for fname, vecs in outputs.items()],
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
    bad = [ln for ln in out.splitlines() if ln.lower().startswith("error") or "simulation interrupted" in ln.lower()]
    if rc != 0 or bad:
        raise TrimError(f"ngspice failed on {name} (exit {rc}): {bad[:2]}; see {log}")
    return {fname: m.read_wrdata(os.path.join(d, fname), ncols=len(vecs)) for fname, vecs in outputs.items()}


def supply_lines(vdd):
    return "\n".join([f"Vsup vs 0 {vdd}", "Rsup vs vdd 10"])


def drive_lines(vdd, schedule):
    """The supply through 10 Ohm, pd released at T_RELEASE and the code pins following the schedule."""
    return "\n".join([supply_lines(vdd), pin_driver("pd", [(0.0, 1), (T_RELEASE, 0)], vdd),
                      code_pins(schedule, vdd)])


def bias_resistance(vdd):
    """R_eff = V(rtop)/I(rtop) at the codes of CARRY_CODES, coarse 4, by one stepped transient."""
    step = 30e-6      # the loop's settling has a slow tail: at slow, 70 C, steps of 12 / 20 / 30 / 40 us
                      # read the 63->64 fall as -0.121 / 0.218 / 0.195 / 0.195 % (2026-12-23)
    t0 = 30e-6        # the bias has started (bias_startup under 15 us) and settled
    sched = [(0.0, 4, CARRY_CODES[0])] + [(t0 + k * step, 4, c) for k, c in enumerate(CARRY_CODES[1:])]
    tstop = t0 + len(CARRY_CODES[1:]) * step
    body = "\n".join([
        drive_lines(vdd, sched),
        "xbias vdd 0 pd rtop_b nref vbp gt_bias",
        "Virtop rtop_b rtop 0",
        "xfine rtop 0 vdd f0 f1 f2 f3 f4 f5 f6 gt_fine",
        "xcore vdd 0 pd vbp rtop nref ca cb vclk vclkb gt_core",
        "Rca ca 0 1k",
        "Rcb cb 0 1k",
        "xcoarse vdd 0 pd vbp c0 c1 c2 c3 ichg gt_coarse",
        "Vichg ichg 0 0.3",
    ])
    res = run("bias_r", body, tstop, ["v(rtop)", "i(virtop)"], {"bias_r.txt": ["v(rtop)", "i(virtop)"]})
    t, (vr, ir) = res["bias_r.txt"]
    out = {}
    for k, code in enumerate(CARRY_CODES):
        tend = (t0 if k == 0 else t0 + k * step) - 0.5e-6
        tbeg = tend - 2e-6
        v = m.average(t, vr, tbeg, tend)
        i = m.average(t, ir, tbeg, tend)
        if not i > 1e-10:
            raise TrimError(f"no bias current at fine code {code} ({i:g} A)")
        out[code] = v / i
    return out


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


def segment_frequencies(t, clk, vdd, schedule, tstop):
    """f of each code segment of a schedule [(start, coarse, fine)]: the mean over the whole periods from
    SETTLE after its start (for the first segment, run from pd release: from the end of its first whole
    period) to the next start."""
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
            fs.append(m.frequency(t, clk, vdd, after=a, before=ends[k], min_periods=2))
        except m.MeasureError as exc:
            raise TrimError(f"segment {k}: {exc}") from None
    return fs


def fit_span(f0, f15, r64):
    """1/f = a R / (11 + c) + b through f at coarse 0 and coarse 15 (both at fine 64, R = r64):
    a = 2 C' (C' the timing capacitance over the reference current's unit share), b = 2 t_d."""
    if not (f0 > 0 and f15 > f0 and r64 > 0):
        raise TrimError(f"span: f(0, 64) = {f0:g} Hz, f(15, 64) = {f15:g} Hz, R = {r64:g} Ohm: "
                        "f must rise with the coarse code")
    a = (1 / f0 - 1 / f15) / (r64 / 11 - r64 / 26)
    b = 1 / f0 - a * r64 / 11
    return a, b


C_ROUGH = 1.05e-12          # timing capacitance at tt (MIM, sense gate, wiring) for segment lengths only
TD_ROUGH = 1.0e-6           # a generous delay a half period, for segment lengths only
CAP_FACTOR = {"high": 1.11, "low": 0.89}    # the kit's MIM at its cap corners


def rough_f(coarse, r_eff, cap=None):
    """A low estimate of f at a coarse code with the bias resistance r_eff, before any macro run: the
    plan's f = k / (2 R C + 2 k t_d) with C at the corner's cap setting and a generous t_d, less 15 %.
    It only sets how long a segment runs (a low estimate runs longer)."""
    cap = os.environ.get("SIGNOFF_CAP", "") if cap is None else cap
    k = (11 + coarse) / 12
    c = C_ROUGH * CAP_FACTOR.get(cap, 1.0)
    return 0.85 * k / (2 * r_eff * c + 2 * k * TD_ROUGH)


def predict(a, b, r_eff, coarse):
    """f at a coarse code with the bias resistance r_eff, from the span fit."""
    return 1 / (a * r_eff / (11 + coarse) + b)


def macro_segments(name, vdd, schedule, f_hint):
    """Whole macro from pd release through a code schedule; f of each segment (segment_frequencies).
    f_hint: the expected frequency of each segment, which sets the length of the last one."""
    tstop = schedule[-1][0] + lead(len(schedule) - 1, f_hint[-1])
    body = "\n".join([
        drive_lines(vdd, schedule),
        "Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick",
        "Xload clk vdd 0 gt_clkload",
    ])
    res = run(name, body, tstop, ["v(clk)"], {f"{name}.txt": ["v(clk)"]})
    t, (clk,) = res[f"{name}.txt"]
    try:
        return segment_frequencies(t, clk, vdd, schedule, tstop), (t, clk)
    except TrimError as exc:
        raise TrimError(f"{name}: {exc}") from None


def lead(k, f):
    """Length of segment k at frequency f: N_PERIODS whole periods and a fifth of one to spare, after the
    settling (SETTLE after a step; for the first segment the time to the first edge and the first whole
    period)."""
    return (FIRST_LEAD + 1 / f if k == 0 else SETTLE) + (N_PERIODS + 1.2) / f


def seg_schedule(codes, f_pred):
    """Code schedule: the first from t = 0 (pd release), each next one after its predecessor's periods."""
    sched, t = [], 0.0
    for k, (c, f) in enumerate(codes):
        sched.append((t, c, f))
        t += lead(k, f_pred[k])
    return sched


def main():
    vdd = float(env("SIGNOFF_VDD"))
    r = bias_resistance(vdd)
    figs = {"r0_mohm": r[0] / 1e6, "r64_mohm": r[64] / 1e6, "r127_mohm": r[127] / 1e6}
    # rank the transitions by their R_eff step
    steps = sorted(TRANSITIONS, key=lambda ab: abs(r[ab[1]] / r[ab[0]] - 1), reverse=True)
    figs["dc_step_pct"] = 100 * abs(r[steps[0][1]] / r[steps[0][0]] - 1)
    figs["dc_step_min_pct"] = smallest_fall_pct(r)

    # span: (15, 64) from pd release (the fast code: its first whole period ends sooner), then (0, 64);
    # the segments' lengths from a rough f (rough_f), never from the typical corner's
    guess = [rough_f(15, r_of_code(r, 64)), rough_f(0, r_of_code(r, 64))]
    (f15, f0), _ = macro_segments("span", vdd, seg_schedule([(15, 64), (0, 64)], guess), guess)
    a, b = fit_span(f0, f15, r_of_code(r, 64))
    figs["td_us"] = b / 2 * 1e6

    def pred(c, fine):
        return predict(a, b, r_of_code(r, fine), c)

    # the fine steps: the largest R_eff transition at the coarse codes nearest 25 kHz and 40 kHz. A fine
    # step's share of f is (dR/R) (1 - 2 k t_d f): the largest step of the band is at its slow end.
    c25 = min(range(16), key=lambda c: abs(pred(c, 64) - 25e3))
    c40 = min(range(16), key=lambda c: abs(pred(c, 64) - 40e3))
    step_codes = [(c, x) for c in (c25, c40) for x in steps[0]]

    # verify around the prediction: the first run times the predicted nearest code and its fine
    # neighbours, then the step codes; from then on the prediction is scaled to the measured best code
    # (the fit's error is nearly constant over a few fine codes, not over the coarse codes) and the search
    # stays in that code's coarse range, taking the new predicted code and the best code's untried
    # neighbours, until the measured best has both neighbours measured
    tried = {}
    for attempt in range(MAX_VERIFY):
        if tried:
            top = min(tried, key=lambda cf: abs(tried[cf] - F_TARGET))
            corr = tried[top] / pred(*top)
            same = {fi: f for (c, fi), f in tried.items() if c == top[0]}
            fi_line = secant_fine(same)
            if fi_line is not None:
                cand = (top[0], fi_line)
            else:
                cand = nearest_code(lambda c, fi: corr * pred(c, fi), coarse=[top[0]])
            window = [cand, neighbour(cand, -1), neighbour(cand, +1), neighbour(top, -1), neighbour(top, +1)]
        else:
            corr = 1.0
            cand = nearest_code(pred)
            window = [cand, neighbour(cand, -1), neighbour(cand, +1)]
        todo = list(dict.fromkeys(cf for cf in window if cf is not None and cf not in tried))
        if not todo:
            break
        extra = step_codes if attempt == 0 else []
        f_hint = [corr * pred(*cf) for cf in todo + extra]
        fs, _ = macro_segments(f"verify{attempt}", vdd, seg_schedule(todo + extra, f_hint), f_hint)
        tried.update(zip(todo, fs))
        if extra:
            fx = fs[len(todo):]
            measured = [100 * (fx[1] / fx[0] - 1), 100 * (fx[3] / fx[2] - 1)]
        top = min(tried, key=lambda cf: abs(tried[cf] - F_TARGET))
        if all(x is None or x in tried for x in (neighbour(top, -1), neighbour(top, +1))):
            break
    else:
        raise TrimError(f"the verification did not settle in {MAX_VERIFY} runs; measured: "
                        + ", ".join(f"({c},{fi}) {f / 1e3:.4f} kHz" for (c, fi), f in sorted(tried.items())))
    figs["verify_runs"] = attempt + 1
    found = min(tried, key=lambda cf: abs(tried[cf] - F_TARGET))
    # the found code's own segment: the macro running at that code, timed from its second period
    figs["nearest_pct"] = abs(tried[found] / F_TARGET - 1) * 100
    figs["count_err"] = m.count_error(tried[found])
    figs["f_khz"] = tried[found] / 1e3
    figs["code"] = found[0] * 128 + found[1]
    figs["pred_err_pct"] = abs(pred(*found) / tried[found] - 1) * 100
    figs["fine_step_pct"] = abs(m.worst(measured))
    figs["fine_step_min_pct"] = min(measured)
    figs["step_code_25k"] = c25
    figs["step_code_40k"] = c40
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")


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
