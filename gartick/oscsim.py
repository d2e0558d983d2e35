"""The oscillator's behavioural model (rtl/gartick_osc.sv) in Icarus: the build and the run of its bench
(tests/logic/tb_gartick_osc.sv), the reading of the bench's record, and the measurements made on it.

The record is one line a change, "<kind> <time in fs> <values>", ending in "end <time>" (the bench's header
lists the kinds). read_events() checks all of it: a missing or empty file, a garbled line, an unknown kind,
times that go back, a record after the end, no end record (the simulation died) or a kind that the bench
always writes and that is missing raise OscSimError. A figure is never made from a partial record.

Measurements (times in integer fs, as recorded):
    rising_edges(changes)        the times where a clock goes from a known 0 to a known 1; a clock that
                                 records a level twice in a row (an edge lost or swapped) raises
    periods(rises, t1, t2)       rising edge to the next, both edges in [t1, t2]
    count_error(period_fs)       32 MHz reference cycles in one period less 1024 (positive: slow)
    first_period_end(rises, t0)  from t0 to the end of the first whole period after it (the second rising
                                 edge after t0): the start-up bench's figure
    level_over(changes, t1, t2)  the one level a signal holds over [t1, t2] (None where it changes)
"""

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL_DIR = os.path.join(ROOT, "rtl")
MODEL = os.path.join(RTL_DIR, "gartick_osc.sv")
CAL = os.path.join(RTL_DIR, "gt_cal.sv")
BENCH = os.path.join(ROOT, "tests", "logic", "tb_gartick_osc.sv")
TOP = "tb_gartick_osc"
F_REF_HZ = 32e6                   # the 32 MHz system reference
TARGET_COUNTS = 1024              # reference cycles in one period at 31.25 kHz
FS = 1e-15                        # the record's time unit, in s

# kinds of record: the number of values after the time, and whether the bench always writes one
KINDS = {"clk": (1, True), "clkc": (1, True), "pd": (1, True), "pdc": (1, True), "code": (2, True),
         "codec": (2, True), "cal": (3, True), "start": (0, False), "tmo": (None, False), "vdd": (1, False)}


class OscSimError(Exception):
    """A run that could not give its figures, or a record that cannot be measured."""


# ---- the simulator -------------------------------------------------------------------------------------

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise OscSimError(f"{name} is not on the PATH: the model's bench cannot run")
    return path


def build(build_dir, corner, defines=()):
    """Compile the bench, the model and gt_cal with Icarus (-g2012) at a corner's parameter set (and the
    macros `defines`, e.g. USE_POWER_PINS); the compiled file's path. A compile error raises with Icarus's
    message."""
    os.makedirs(build_dir, exist_ok=True)
    out = os.path.join(build_dir, "_".join(["tb_gartick_osc", corner, *defines]).lower() + ".vvp")
    cmd = [_tool("iverilog"), "-g2012", "-I", RTL_DIR, "-s", TOP, f'-P{TOP}.CORNER="{corner}"',
           *[f"-D{d}" for d in defines], "-o", out, BENCH, MODEL, CAL]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(out):
        raise OscSimError(f"iverilog failed ({r.returncode}) at corner {corner}: {(r.stdout + r.stderr).strip()}")
    return out


def run(vvp_file, events_path, timeout_s=300):
    """Run a compiled bench; the checked record (read_events)."""
    if os.path.exists(events_path):
        os.remove(events_path)
    try:
        r = subprocess.run([_tool("vvp"), "-n", vvp_file, f"+events={events_path}"], capture_output=True,
                           text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise OscSimError(f"vvp ran over {timeout_s} s") from None
    if r.returncode != 0:
        raise OscSimError(f"vvp failed ({r.returncode}): {(r.stdout + r.stderr).strip()}")
    return read_events(events_path)


# ---- the record ----------------------------------------------------------------------------------------

def _value(s, kind, where):
    if kind in ("clk", "clkc", "pd", "pdc", "cal", "vdd"):
        if s not in ("0", "1", "x", "z"):
            raise OscSimError(f"{where}: {kind}: not a logic level: {s!r}")
        return s
    if s == "x":
        return None
    try:
        return int(s)
    except ValueError:
        raise OscSimError(f"{where}: {kind}: not a number: {s!r}") from None


def parse_events(text, source="record"):
    """{kind: [(time fs, values...), ...]} of a record, checked."""
    out = {k: [] for k in KINDS}
    last, ended = -1, False
    for n, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{n}"
        f = line.split()
        if not f:
            continue
        if ended:
            raise OscSimError(f"{where}: a record after the end")
        kind = f[0]
        if kind != "end" and kind not in KINDS:
            raise OscSimError(f"{where}: unknown kind {kind!r}")
        if len(f) < 2:
            raise OscSimError(f"{where}: no time")
        try:
            t = int(f[1])
        except ValueError:
            raise OscSimError(f"{where}: not a time: {f[1]!r}") from None
        if t < last:
            raise OscSimError(f"{where}: time {t} before {last}: the record goes back")
        last = t
        if kind == "end":
            if len(f) != 2:
                raise OscSimError(f"{where}: a garbled end record")
            ended = True
            continue
        nvals = KINDS[kind][0]
        if kind == "tmo":
            out[kind].append((t, " ".join(f[2:])))
            continue
        if len(f) != 2 + nvals:
            raise OscSimError(f"{where}: {kind} takes {nvals} values, got {len(f) - 2}")
        vals = tuple(_value(s, kind, where) for s in f[2:])
        if kind in ("code", "codec") and (vals[0] is None) != (vals[1] is None):
            raise OscSimError(f"{where}: {kind}: half a code")
        out[kind].append((t, *vals))
    if not ended:
        raise OscSimError(f"{source}: no end record (the simulation stopped early)")
    missing = [k for k, (_, always) in KINDS.items() if always and not out[k]]
    if missing:
        raise OscSimError(f"{source}: no record of {', '.join(missing)}")
    return out


def read_events(path):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise OscSimError(f"no record: {exc}") from None
    if not text.strip():
        raise OscSimError(f"{path}: empty record")
    return parse_events(text, path)


# ---- measurements ----------------------------------------------------------------------------------------

def rising_edges(changes):
    """Times of the rising edges (a known 0 to a known 1) of a clock's recorded changes [(t, level), ...].
    Raises on no changes, times out of order, or a level recorded twice in a row (an edge lost or swapped)."""
    if not changes:
        raise OscSimError("no changes of the clock recorded")
    out, prev, tprev = [], None, None
    for t, level in changes:
        if tprev is not None and t < tprev:
            raise OscSimError(f"clock changes out of time order at {t} fs")
        if level == prev:
            raise OscSimError(f"the clock recorded {level} twice in a row (at {tprev} and {t} fs)")
        if prev == "0" and level == "1":
            out.append(t)
        prev, tprev = level, t
    return out


def periods(rises, t1=0, t2=None):
    """Periods (fs) between successive rising edges, both in [t1, t2]."""
    r = [x for x in rises if x >= t1 and (t2 is None or x <= t2)]
    if any(b <= a for a, b in zip(r, r[1:])):
        raise OscSimError("rising edges out of order")
    return [b - a for a, b in zip(r, r[1:])]


def count_error(period_fs, f_ref=F_REF_HZ, target=TARGET_COUNTS):
    """Reference cycles in one period less the target (positive: slow)."""
    if isinstance(period_fs, bool) or not isinstance(period_fs, (int, float)) or not period_fs > 0:
        raise OscSimError(f"no period to count ({period_fs!r})")
    return period_fs * FS * f_ref - target


def first_period_end(rises, t0):
    """From t0 to the second rising edge after it (the end of the first whole period), fs."""
    r = [x for x in rises if x > t0]
    if len(r) < 2:
        raise OscSimError(f"no whole period after {t0} fs")
    return r[1] - t0


def level_over(changes, t1, t2):
    """The level that a signal holds from t1 to t2 (its last change at or before t1, no change inside
    (t1, t2]); None where it changes inside or has no value at t1."""
    if t2 < t1:
        raise OscSimError(f"an empty window ({t1} to {t2} fs)")
    before = [v for t, v in changes if t <= t1]
    inside = [v for t, v in changes if t1 < t <= t2]
    if not before:
        return None
    level = before[-1]
    return level if all(v == level for v in inside) else None


def value_at(changes, t):
    """The values of a record's kind in force at t (the last record at or before t), or None."""
    before = [c[1:] for c in changes if c[0] <= t]
    return before[-1] if before else None


# ---- the bench's figures ---------------------------------------------------------------------------------

def _intervals(changes, level, t_end):
    """[(t1, t2), ...] over which a recorded signal holds `level` (to t_end for the last)."""
    out = []
    for i, (t, v) in enumerate(changes):
        if v == level:
            out.append((t, changes[i + 1][0] if i + 1 < len(changes) else t_end))
    return out


def _code_steps(changes):
    """[(t, old, new), ...]: the code before each recorded time and the code after it (records at one time
    make one step); old or new is None where a bit is unknown."""
    out, i = [], 0
    while i < len(changes):
        t = changes[i][0]
        j = i
        while j + 1 < len(changes) and changes[j + 1][0] == t:
            j += 1
        old = None if i == 0 or changes[i - 1][1] is None else tuple(changes[i - 1][1:])
        new = None if changes[j][1] is None else tuple(changes[j][1:])
        out.append((t, old, new))
        i = j + 1
    return out


def figures(ev, model, p, startup_pd_s, startup_ramp_s=None, codes=None, default_code=None):
    """The figures of one corner's record, against the Python model (module, Params) and the start-up
    bench's figure. Returns a dict:
      periods    {code: (settled periods measured (s), the model's period (s))} at each of `codes`: every
                 period of a window that holds the code, from the second rising edge after the code was
                 set (or after a release) to the window's end, pd low throughout
      steps      [(old, new, t_e (s), first period (s), model's first_period_s, second period (s), model's
                 period_s(new))] for every step with pd low that lands inside the first half period's ramp
      steps_in_delay  the same for a step inside the first half period's t_d, the first period against
                 the behavioural model's rule (that half period as it was, the model's terms on the next)
      vdd_low    [(t1, t2, level)] clk's level while vdd is low (with power pins)
      pd_low     [(t1, t2, level)] clk's level over each pd-high window
      starts     [(t0, what, first period's end (s), the figure (s), clk's level from t0 to the first
                 edge)] after each release at the default code and after the code was known again
      unknown    [(t1, t2, level)] clk's level while a code bit was unknown (pd low)
      cal        {final, flags, iterations, err_model, err_measured, periods_after}
      timeouts   the bench's waits that timed out
    codes defaults to (0, 0), (15, 127) and the default code (the codes that the bench holds), default_code
    to the model's (gt_cal's reset value).
    """
    if default_code is None:
        default_code = model.DEFAULT_CODE
    if codes is None:
        codes = ((0, 0), (15, 127), tuple(default_code))
    t_end = max(c[0] for k in ("clk", "pd", "code") for c in ev[k])
    rises = rising_edges([(t, v) for t, v in ev["clk"]])
    pd = [(t, v) for t, v in ev["pd"]]
    runs = _intervals(pd, "0", t_end)
    steps = _code_steps(ev["code"])
    out = {"periods": {}, "steps": [], "steps_in_delay": [], "pd_low": [], "vdd_low": [], "starts": [], "unknown": [], "timeouts": ev["tmo"]}

    # settled periods at each code
    for code in codes:
        got = []
        for k, (t, old, new) in enumerate(steps):
            if new != tuple(code):
                continue
            t_next = steps[k + 1][0] if k + 1 < len(steps) else t_end
            for a, b in runs:
                lo, hi = max(t, a), min(t_next, b)
                r = [x for x in rises if lo < x <= hi]
                got += [x * FS for x in periods(r[1:])]
        out["periods"][tuple(code)] = (got, model.period_s(p, *code))

    # the first period after each step that lands inside the first half period (the model's domain)
    for t, old, new in steps:
        if old is None or new is None or old == new or value_at(pd, t) != ("0",):
            continue
        before = [x for x in rises if x <= t]
        after = [x for x in rises if x > t]
        if not before or len(after) < 2:
            continue
        r0, r1, r2 = before[-1], after[0], after[1]
        if any(a <= r0 < b for a, b in runs) is False or level_over(pd, r0, r2) != "0":
            continue
        t_e = (t - r0) * FS
        if not t_e < model.half_period_s(p, *old):
            continue
        if any(s[0] != t and r0 < s[0] <= r2 for s in steps):
            continue                      # another step inside the same two periods
        first, second = (r1 - r0) * FS, (r2 - r1) * FS
        if t_e < model.half_period_s(p, *old) - model.td_s(p, old[1]):
            # inside the ramp: the model's first period after a step
            out["steps"].append((old, new, t_e, first, model.first_period_s(p, old, new, t_e), second,
                                 model.period_s(p, *new)))
        else:
            # after the trip, in t_d: that half period as it was, the step's terms on the next ramp (the
            # behavioural model's rule; the model's terms with no lateness)
            terms = model.first_period_s(p, old, new, 0.0) - model.period_s(p, *new)
            want = model.half_period_s(p, *old) + model.half_period_s(p, *new) + terms
            out["steps_in_delay"].append((old, new, t_e, first, want, second, model.period_s(p, *new)))

    # pd high: clk low; each release (and each return of a known code): the start
    clk = [(t, v) for t, v in ev["clk"]]
    for a, b in _intervals(pd, "1", t_end):
        out["pd_low"].append((a, b, level_over(clk, a, b)))
    for a, _ in runs:
        if a == 0 or value_at(pd, a - 1) != ("1",):
            continue
        code = value_at(ev["code"], a)
        if code != tuple(default_code):
            continue
        first = [x for x in rises if x > a]
        lvl = level_over(clk, a, first[0] - 1) if first else None
        out["starts"].append((a * FS, "pd release", first_period_end(rises, a) * FS, startup_pd_s, lvl))
    for k, (t, old, new) in enumerate(steps):
        if new is not None or value_at(pd, t) != ("0",):
            continue
        t_back = steps[k + 1][0] if k + 1 < len(steps) else t_end
        out["unknown"].append((t, t_back, level_over(clk, t, t_back - 1)))
        if k + 1 < len(steps) and steps[k + 1][2] == tuple(default_code):
            first = [x for x in rises if x > t_back]
            lvl = level_over(clk, t_back, first[0] - 1) if first else None
            out["starts"].append((t_back * FS, "code known again", first_period_end(rises, t_back) * FS,
                                  startup_pd_s, lvl))

    # with power pins: clk low while vdd is low; after it returns (pd low, the default code) the start
    vdd = [(t, v) for t, v in ev["vdd"]]
    for a, b in _intervals(vdd, "0", t_end):
        out["vdd_low"].append((a, b, level_over(clk, a, b)))
        back = [t for t, v in vdd if t > a and v == "1"]
        if back and value_at(pd, back[0]) == ("0",) and value_at(ev["code"], back[0]) == tuple(default_code):
            first = [x for x in rises if x > back[0]]
            lvl = level_over(clk, back[0], first[0] - 1) if first else None
            out["starts"].append((back[0] * FS, "supply back", first_period_end(rises, back[0]) * FS,
                                  startup_ramp_s, lvl))

    # the search
    cal = [c for c in ev["cal"]]
    if not ev["start"]:
        raise OscSimError("no start of the search recorded")
    t_go = ev["start"][0][0]
    busy_up = [c[0] for c in cal if c[0] >= t_go and c[1] == "1"]
    if not busy_up:
        raise OscSimError("busy never rose after start")
    t_start = busy_up[0]
    done_up = [c[0] for c in cal if c[0] > t_start and c[2] == "1"]
    res = {"final": None, "flags": None, "iterations": None, "err_model": None, "err_measured": None,
           "periods_after": []}
    if done_up:
        t_done = done_up[0]
        final = value_at(ev["codec"], t_done)
        res["flags"] = tuple(value_at(cal, t_done))
        rises_c = rising_edges([(t, v) for t, v in ev["clkc"]])
        res["iterations"] = max(sum(1 for r in rises_c if t_start < r <= t_done) - 1, 0)
        if final is not None and None not in final:
            res["final"] = tuple(final)
            res["err_model"] = model.count_error(p, *final)
            after = [r for r in rises_c if r > t_done]
            pa = periods(after)
            res["periods_after"] = [x * FS for x in pa]
            if pa:
                res["err_measured"] = count_error(sum(pa) / len(pa))
    out["cal"] = res
    return out


# ---- the figures of every corner, printed ---------------------------------------------------------------

def corner_figures(corner, build_dir, defines=()):
    """Build and run the bench at a corner; (figures, Params) against the model and the README's start
    figures (the generator's reader, tools/osc_params.py)."""
    import importlib.util
    import sys
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import gartick_model as gm
    spec = importlib.util.spec_from_file_location("osc_params_tool", os.path.join(ROOT, "tools", "osc_params.py"))
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)
    p = gm.Params.from_json(os.path.join(ROOT, "model", "params", f"{corner}.json"))
    with open(os.path.join(ROOT, "README.md")) as fh:
        starts, _ = tool.readme_figures(fh.read(), [corner])
    vvp = build(build_dir, corner, defines)
    ev = run(vvp, os.path.join(build_dir, "_".join(["events", corner, *defines]).lower() + ".txt"))
    return figures(ev, gm, p, starts["startup_pd"][corner] * 1e-6, starts["startup_ramp"][corner] * 1e-6,
                   default_code=gm.DEFAULT_CODE), p


def report(corner, f):
    """Lines of a corner's figures."""
    out = [f"corner {corner}"]
    for code, (got, want) in f["periods"].items():
        dev = max(abs(g / want - 1) for g in got) if got else float("nan")
        out.append(f"  period at {code}: {want * 1e6:.6f} us (Python model), {len(got)} periods measured, "
                   f"largest deviation {dev * 100:.2e} %")
    for old, new, t_e, first, want, second, settled in f["steps"] + f["steps_in_delay"]:
        where = "ramp" if (old, new, t_e, first, want, second, settled) in f["steps"] else "t_d"
        out.append(f"  step {old} -> {new} at {t_e * 1e6:.2f} us ({where}): first period {first * 1e6:.6f} us against "
                   f"{want * 1e6:.6f} us ({(first / want - 1) * 100:+.1e} %), second {(second / settled - 1) * 100:+.1e} %")
    for t0, what, end, fig, lvl in f["starts"]:
        out.append(f"  {what} at {t0 * 1e6:.3f} us: first whole period ends {end * 1e6:.4f} us after "
                   f"(figure {fig * 1e6:.4f} us), clk {lvl} before the first edge")
    for a, b, lvl in f["pd_low"] + f["vdd_low"]:
        out.append(f"  pd or vdd off {a * FS * 1e6:.3f} to {b * FS * 1e6:.3f} us: clk {lvl}")
    c = f["cal"]
    out.append(f"  gt_cal: final code {c['final']}, busy done err {c['flags']}, {c['iterations']} periods, "
               f"error {c['err_model']:+.4f} counts (Python model), {c['err_measured']:+.4f} counts (edges)")
    if f["timeouts"]:
        out.append(f"  TIMED OUT: {f['timeouts']}")
    return out


def main(argv=None):
    import sys
    import tempfile
    corners = (argv if argv is not None else sys.argv[1:]) or ["tt", "slow", "fast"]
    with tempfile.TemporaryDirectory(prefix="osc_") as d:
        for corner in corners:
            try:
                f, _ = corner_figures(corner, d)
            except OscSimError as exc:
                print(f"oscsim: {corner}: {exc}", file=sys.stderr)
                return 1
            print("\n".join(report(corner, f)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
