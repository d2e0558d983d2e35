"""Cal bench: the calibration on the model with the logic (the specification's row 7).

A command bench, run at each corner. The corner's model parameters come from the model's block runs at the
corner (model/blocks.py, measure(), in $SIGNOFF_DIR), or from a parameter file given with --params. gt_cal
(rtl/gt_cal.sv) runs in Icarus through cocotb (tests/logic/cal_cases.py) around the model: the clock at
gt_cal's code from the model's period, its first period after each code step (first_period_s, at the
delay after the edge at which gt_cal changed the code) and its jitter from a fixed seed. Every search
starts from reset, so from the default code.

Cases: the corner's own part; and, for every coarse boundary c = 1..15, the part's frequency scaled so
that its count at (c, 0) runs from 1020 to 1056 in steps of 2 counts (across the search's keep threshold
of 1044 and across the point where the target leaves c's fine range), design review C1.

Noise: the part's period jitter is the model's at the code in force, scaled with the part's period
(calsim.Part.jitter_s), one gaussian draw a period. A search's final code is one of a few: its error steps
by whole codes (about 2 counts a fine LSB at the target), and which code a search ends on depends on the
draws. So the bench runs two passes:
  1. every case above once, each with its own fixed seed (286 searches);
  2. the PICK cases of pass 1 whose final codes lay farthest from 1024 counts, each DRAWS times more with
     seeds of their own (calsim.draw_cases; 100 in CI, 3 x 100 = 300 searches). Each is printed with the
     final codes that its draws reached, their errors and how many draws ended on each.
The error of a calibration is the worst over every search of both passes. Pass 1 picks the cases at the
edges of the code grid and of the coarse decisions; a case that one draw left near its best code can still
miss by a code in other draws, so the pick is a sample of the worst cases, not a proof; `make cal-long`
draws 1000 a case (docs/cal-long.md).

Prints a line for each case of pass 1 and one for each drawn case, then the worst over all searches:
    err_counts = X    the largest true error of a final code from 1024 counts (the model's period at the
                      code gt_cal ended on, not gt_cal's own count), absolute
    iterations = N    the most rco periods of a search: whole periods from the first rco edge after start
                      to done (the wait for that first edge, under one period, is not timed and not counted)
    draws = D         draws of each picked case in pass 2
Exits non-zero when the simulation cannot run, its records are missing or garbled, or a search did not end
with done and without err (no figure for it).

    python3 benches/cal.py [--params FILE] [--model model/gartick_model.py] [--out DIR] [--pick K] [--draws D]
"""

import argparse
import json
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gartick import calsim  # noqa: E402
from gartick.modules import load  # noqa: E402

PICK = 3           # cases of pass 1 drawn again in pass 2
DRAWS = 100        # draws of each in pass 2 (CI); make cal-long: 1000


def corner_params(model, params_path, workdir):
    """The corner's parameters: from the file given, or from the model's block runs at the corner."""
    if params_path:
        return model.Params.from_json(params_path)
    blocks_path = os.path.join(ROOT, "model", "blocks.py")
    if not os.path.isfile(blocks_path):
        raise FileNotFoundError(f"no {blocks_path} for the block runs, and no --params")
    sys.path.insert(0, os.path.join(ROOT, "model"))
    blocks = load(blocks_path, "gartick_blocks")
    return blocks.measure(workdir)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", default=os.path.join(ROOT, "model", "gartick_model.py"))
    ap.add_argument("--params", default=None)
    ap.add_argument("--rtl", default=calsim.RTL)
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--pick", type=int, default=PICK)
    ap.add_argument("--draws", type=int, default=DRAWS)
    a = ap.parse_args(argv)
    out = os.path.abspath(a.out or tempfile.mkdtemp(prefix="cal_"))
    os.makedirs(out, exist_ok=True)
    try:
        model = load(os.path.abspath(a.model), "gartick_model_for_cal")
        p = corner_params(model, a.params, out)
    except Exception as exc:  # a model or block run that cannot give the parameters: no figure
        print(f"cal bench: no model parameters: {exc}", file=sys.stderr)
        return 2
    params_path = os.path.join(out, "cal_params.json")
    p.to_json(params_path)
    build_dir = os.path.join(out, "sim_build")
    env = {"GT_MODEL": os.path.abspath(a.model), "GT_PARAMS": params_path}
    try:
        cases = calsim.cal_cases(model, p)
        runner = calsim.build(build_dir, os.path.abspath(a.rtl))
        run1 = simulate(runner, build_dir, out, "pass1", cases, env)
        (err1, case1), (n1, ncase1), lines = calsim.cal_figures(run1)
        picked = calsim.pick_worst(run1, a.pick)
        drawn = calsim.draw_cases(cases, picked, a.draws)
        run2 = simulate(runner, build_dir, out, "pass2", drawn, env)
        (err2, case2), (n2, ncase2), _ = calsim.cal_figures(run2)
        summary = calsim.draw_summary(run2)
    except calsim.CalSimError as exc:
        print(f"cal bench: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, n, worst, codes in summary:
        reached = ", ".join(f"{code} {e:+.2f} x {k}" for code, e, k in codes)
        print(f"draws of case {name}: {n}, worst {worst:.3f} counts; final code, error, draws: {reached}")
    err, err_case = max((err1, case1), (err2, case2), key=lambda x: x[0])
    n, n_case = max((n1, ncase1), (n2, ncase2), key=lambda x: x[0])
    print(f"worst error in case {err_case}, most periods in case {n_case} (pass 1: {len(lines)} cases, worst "
          f"{err1:.3f}; pass 2: {len(summary)} cases x {a.draws} draws, worst {err2:.3f}; corner {p.corner})")
    print(f"err_counts = {err:.3f}")
    print(f"iterations = {n}")
    print(f"draws = {a.draws}")
    return 0


def simulate(runner, build_dir, out, tag, cases, env):
    """One Icarus run of the cases (tests/logic/cal_cases.py); its records, checked."""
    cases_path = os.path.join(out, f"cal_cases_{tag}.json")
    with open(cases_path, "w") as fh:
        json.dump(cases, fh, indent=0)
    return calsim.run(runner, build_dir, "cal_cases", "cal", os.path.join(out, f"cal_{tag}.jsonl"),
                      {**env, "GT_CASES": cases_path})


if __name__ == "__main__":
    sys.exit(main())
