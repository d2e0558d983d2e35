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
