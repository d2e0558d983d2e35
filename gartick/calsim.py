"""gt_cal in Icarus through cocotb, for the logic and cal benches: the build and the runs, and the reading
of their result records into figures.

A run writes one JSON object a line (tests/logic/drive.py, Results): first a plan that names every case
and reset check it will record, then one record each ("case": passed or not, with its reason and figures;
"reset": output bits unknown at a check), then an end record. read_results() checks all of it: a missing
file, a garbled line, a record that was not planned, a planned one that is missing or doubled, or no end
record (the simulation died) raises CalSimError. A figure is never made from a partial run.
"""

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC_DIR = os.path.join(ROOT, "tests", "logic")
RTL = os.path.join(ROOT, "rtl", "gt_cal.sv")
HARNESS = os.path.join(LOGIC_DIR, "tb_gt_cal.sv")
TOP = "tb_gt_cal"
F_REF_HZ = 32e6                  # the 32 MHz system reference
TARGET_COUNTS = 1024             # reference cycles in one period at 31.25 kHz


class CalSimError(Exception):
    """A run could not give its figures."""


# ---- records --------------------------------------------------------------------------------------------

def parse_results(text, source="results"):
    """The records of one run, checked: {'cases': [case records], 'resets': [reset records]}."""
    plan, cases, resets, ended = None, [], [], False
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rec = json.loads(line)
        except ValueError as exc:
            raise CalSimError(f"{source}:{n}: not a JSON record: {line[:60]!r}") from exc
        if not isinstance(rec, dict) or "kind" not in rec:
            raise CalSimError(f"{source}:{n}: a record without a kind")
        if ended:
            raise CalSimError(f"{source}:{n}: a record after the end record")
        kind = rec["kind"]
        if kind == "plan":
            if plan is not None:
                raise CalSimError(f"{source}:{n}: a second plan")
            names = rec.get("cases")
            if not isinstance(names, list) or not names or not all(isinstance(x, str) for x in names):
                raise CalSimError(f"{source}:{n}: the plan names no cases")
            if len(set(names)) != len(names):
                raise CalSimError(f"{source}:{n}: the plan names a case twice")
            plan = names
        elif kind in ("case", "reset"):
            if plan is None:
                raise CalSimError(f"{source}:{n}: a {kind} record before the plan")
            name = rec.get("name")
            if name not in plan:
                raise CalSimError(f"{source}:{n}: {name!r} is not in the plan")
            if kind == "case":
                if not isinstance(rec.get("ok"), bool) or not isinstance(rec.get("why"), str):
                    raise CalSimError(f"{source}:{n}: case {name} without a verdict")
                if not rec["ok"] and not rec["why"]:
                    raise CalSimError(f"{source}:{n}: failed case {name} without a reason")
                cases.append(rec)
            else:
                u = rec.get("unknown")
                if not isinstance(u, int) or isinstance(u, bool) or u < 0:
                    raise CalSimError(f"{source}:{n}: reset check {name} without a count of unknown bits")
                resets.append(rec)
        elif kind == "end":
            if plan is None:
                raise CalSimError(f"{source}:{n}: an end record before the plan")
            ended = True
        else:
            raise CalSimError(f"{source}:{n}: unknown kind {kind!r}")
    if plan is None:
        raise CalSimError(f"{source}: no plan record (the run did not start)")
    if not ended:
        raise CalSimError(f"{source}: no end record (the run stopped early)")
    seen = [r["name"] for r in cases + resets]
    doubled = sorted({x for x in seen if seen.count(x) > 1})
    if doubled:
        raise CalSimError(f"{source}: recorded twice: {', '.join(doubled)}")
    missing = [x for x in plan if x not in seen]
    if missing:
        raise CalSimError(f"{source}: planned and not recorded: {', '.join(missing)}")
    return {"cases": cases, "resets": resets}


def read_results(path):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise CalSimError(f"cannot read {path}: {exc}") from exc
    return parse_results(text, path)


def logic_figures(runs):
    """failures (cases that failed) and reset_x (output bits unknown at the reset checks, added up) over
    the runs' records; and a line for every case and check, the failed ones first."""
    cases = [c for r in runs for c in r["cases"]]
    resets = [c for r in runs for c in r["resets"]]
    if not cases:
        raise CalSimError("no case was recorded")
    if not resets:
        raise CalSimError("no reset check was recorded")
    failed = [c for c in cases if not c["ok"]]
    lines = [f"FAIL {c['name']}: {c['why']}" for c in failed]
    lines += [f"pass {c['name']}" for c in cases if c["ok"]]
    lines += [f"reset check {r['name']}: {r['unknown']} output bits unknown" for r in resets]
    return len(failed), sum(r["unknown"] for r in resets), lines


def cal_figures(run):
    """err_counts (the largest absolute true error of a final code) and iterations (the most rco periods
    of a search) over the cases of a cal run, and a line for each case. A case that did not end with done
    and without err has no figure: it raises, naming the case."""
    cases = run["cases"]
    if not cases:
        raise CalSimError("no case was recorded")
    worst_e, worst_n, lines = None, None, []
    for c in cases:
        e, n = c.get("err_counts"), c.get("iterations")
        ok_nums = all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in (e, n))
        if not c.get("finished") or not ok_nums:
            raise CalSimError(f"case {c['name']}: the search gave no result ({c['why'] or 'no figures'})")
        lines.append(f"case {c['name']}: scale {c.get('scale', 1.0):.5f}, code {tuple(c.get('final') or ())}, "
                     f"error {e:+.2f} counts, {n} periods" + ("" if c["ok"] else f"  MISS: {c['why']}"))
        if worst_e is None or abs(e) > worst_e[0]:
            worst_e = (abs(e), c["name"])
        if worst_n is None or n > worst_n[0]:
            worst_n = (n, c["name"])
    return worst_e, worst_n, lines


# ---- the cal bench's cases -----------------------------------------------------------------------------

def boundary_scale(model, params, coarse, count):
    """The scale of the part's frequency that puts its settled count at (coarse, 0) on `count`."""
    if not 0 < count:
        raise CalSimError(f"count {count} is not positive")
    return F_REF_HZ * model.period_s(params, coarse, 0) / count


def cal_cases(model, params, guard=20, span=(-24, 12), step=2, seed0=1):
    """The cal bench's cases: the corner's own part (scale 1), and for every coarse boundary c = 1..15
    parts whose count at (c, 0) runs from 1024 + guard + span[0] to 1024 + guard + span[1] in `step`
    counts: across the search's keep threshold for coarse c and across the point where the target
    leaves c's fine range (count 1024 at fine 0). Each with its own fixed seed."""
    cases = [{"name": "corner", "scale": 1.0}]
    for c in range(1, 16):
        for delta in range(span[0], span[1] + 1, step):
            count = TARGET_COUNTS + guard + delta
            cases.append({"name": f"c{c}_at{count}", "scale": boundary_scale(model, params, c, count)})
    for k, case in enumerate(cases):
        case["seed"] = seed0 + k
    return cases



DRAW_STRIDE = 10_000             # a drawn case's seeds: its first-pass seed times this, plus the draw's index


def pick_worst(run, k):
    """The names of the k cases of a run whose final codes lie farthest from 1024 counts (absolute error),
    worst first; of equal errors, the one recorded first. A case without a finished search raises (as in
    cal_figures)."""
    if not isinstance(k, int) or isinstance(k, bool) or k < 1:
        raise CalSimError(f"cases to pick: {k!r} is not a positive count")
    cal_figures(run)                       # every case finished, with its figures
    order = sorted(range(len(run["cases"])), key=lambda i: (-abs(run["cases"][i]["err_counts"]), i))
    return [run["cases"][i]["name"] for i in order[:k]]


def draw_cases(cases, names, draws, stride=DRAW_STRIDE):
    """For each case named (in that order), `draws` searches of the same part, each with its own seed:
    named NAME/dJ, J = 0 .. draws - 1, seed = the case's seed x stride + J (the first draws of a longer run
    are those of a shorter one)."""
    if not isinstance(draws, int) or isinstance(draws, bool) or not 1 <= draws <= stride:
        raise CalSimError(f"draws: {draws!r} is not a count from 1 to {stride}")
    by_name = {c["name"]: c for c in cases}
    out = []
    for n in names:
        if n not in by_name:
            raise CalSimError(f"no case {n!r} to draw")
        c = by_name[n]
        out += [{"name": f"{n}/d{j}", "scale": c["scale"], "seed": c["seed"] * stride + j} for j in range(draws)]
    return out


def draw_summary(run):
    """The drawn cases of a run grouped by the case they repeat (the name before /d): for each, in the order
    first met, (name, draws, worst absolute error, [(final code, error, how many draws)] by error). The
    error steps by whole codes: each final code has its one error. Raises on a record whose name is not a
    draw's or whose search did not finish."""
    cal_figures(run)
    groups = {}
    for c in run["cases"]:
        base, sep, j = c["name"].rpartition("/d")
        if not sep or not base or not j.isdigit():
            raise CalSimError(f"case {c['name']!r} is not a draw (NAME/dJ)")
        g = groups.setdefault(base, {})
        key = (tuple(c["final"]), c["err_counts"])
        g[key] = g.get(key, 0) + 1
    out = []
    for base, g in groups.items():
        codes = sorted(((code, e, n) for (code, e), n in g.items()), key=lambda x: x[1])
        out.append((base, sum(n for _, _, n in codes), max(abs(e) for _, e, _ in codes), codes))
    return out


# ---- the parts and the records of the cocotb side ----------------------------------------------------

T_REF_PS = 31250                 # one reference cycle of 32 MHz, ps
LATE_CYCLES = 4                  # gt_cal changes the code 2 to 3 reference cycles after an rco rising edge


class Part:
    """One part: the corner's model with its frequency scaled by `scale`. The settled period is the model's
    divided by the scale; the first period's extra time after a step (the model's first period less its
    settled period) is the model's own at the corner, in seconds. (The step bench measures nearly the same
    first-period error in counts at tt, slow and fast, whose periods differ: the error follows the bias
    loop, not the part's frequency.) The rms period jitter is the model's at the code in force, scaled
    with the part's period (divided by the scale): its comparator and reset terms go as 1 / slope, and a
    part whose periods are longer by a factor has a ramp that slow."""

    def __init__(self, model, params, scale=1.0):
        self.model, self.p, self.scale = model, params, scale

    def period_s(self, code):
        return self.model.period_s(self.p, *code) / self.scale

    def first_period_s(self, old, new, t_after_s):
        m, p = self.model, self.p
        extra = m.first_period_s(p, tuple(old), tuple(new), t_after_s) - m.period_s(p, *new)
        return self.period_s(new) + extra

    def jitter_s(self, code):
        """rms period jitter, s, of a period run at `code` (coarse, fine)."""
        return self.model.jitter_rms_s(self.p, *code) / self.scale

    def count(self, code):
        """Settled period at `code` in reference counts (1024 at 31.25 kHz)."""
        return F_REF_HZ * self.period_s(code)

    def count_error(self, code):
        """True error of `code` from 1024 counts, signed (positive: slow)."""
        return self.count(code) - TARGET_COUNTS

    def best(self):
        """The code nearest 1024 counts over all 2048, and its absolute error."""
        return min(((abs(self.count_error((c, f))), (c, f)) for c in range(16) for f in range(128)))[::-1]

    @staticmethod
    def scale_for(model, params, code, count):
        """The scale that puts the part's settled count at `code` on `count`."""
        return F_REF_HZ * model.period_s(params, *code) / count


class Results:
    """The writer of a run's records (the simulation's side): a plan of the names, a record per case and
    reset check, an end record; read_results() reads and checks them."""

    def __init__(self, path, names):
        self.path = path
        self.fh = open(path, "w")
        self._write({"kind": "plan", "cases": list(names)})

    def _write(self, rec):
        self.fh.write(json.dumps(rec) + "\n")
        self.fh.flush()

    def case(self, name, ok, why="", **data):
        self._write({"kind": "case", "name": name, "ok": bool(ok), "why": why, **data})

    def reset(self, name, unknown):
        self._write({"kind": "reset", "name": name, "unknown": int(unknown)})

    def end(self):
        self._write({"kind": "end"})
        self.fh.close()


def whole_periods(rises, t_start, t_done):
    """rco periods from the first rising edge after t_start to t_done: the edges in (t_start, t_done] less
    one (the first edge begins the first timed period)."""
    n = sum(1 for r in rises if t_start < r <= t_done)
    return max(n - 1, 0)


def period_trace(events, rises, t_start, t_done):
    """The search period by period: for each whole period from the first rco rising edge after t_start
    to done, [coarse, fine, counts]: the code in force over the period (the last code that events, a
    list of (time ps, code, ...) in time order, gives before the period's end; gt_cal sets it just after
    the period's first edge) and the period's length in reference cycles (32 MHz). Fails on events out of
    order or a period with no code."""
    times = [e[0] for e in events]
    if times != sorted(times):
        raise CalSimError("period_trace: events out of time order")
    edges = [r for r in rises if t_start < r <= t_done]
    out = []
    for a, b in zip(edges, edges[1:]):
        code = None
        for e in events:
            if e[0] < b:
                code = e[1]
        if code is None:
            raise CalSimError(f"period_trace: no code in force over the period from {a} ps")
        out.append([code[0], code[1], round((b - a) / T_REF_PS, 3)])
    return out


def away_from_edges(changes, rises, window_ps):
    """The (time, code) changes that did not come within window_ps after a rising edge (0 < t - r <=
    window_ps): gt_cal changes its code only on the clock edge that takes an rco edge."""
    return [(t, code) for t, code in changes if not any(0 < t - r <= window_ps for r in rises)]


# ---- the simulator --------------------------------------------------------------------------------------

def build(build_dir, rtl=RTL):
    """Compile gt_cal and its harness with Icarus (cocotb's runner)."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[rtl, HARNESS], hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True)
    return runner


def run(runner, build_dir, module, testcase, results, env):
    """One simulation of `testcase` from `module` (in tests/logic); its records go to `results`."""
    if os.path.exists(results):
        os.remove(results)
    if LOGIC_DIR not in sys.path:
        sys.path.insert(0, LOGIC_DIR)     # the runner hands the simulator this process's path
    log = results + ".log"
    runner.test(hdl_toplevel=TOP, test_module=module, testcase=testcase, build_dir=build_dir,
                test_dir=build_dir, extra_env={"GT_RESULTS": results, **env},
                results_xml=os.path.abspath(results + ".xml"), log_file=log, timescale=("1ns", "1ps"))
    return read_results(results)
