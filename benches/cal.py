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

Prints a line for each case, then the worst over all cases:
    err_counts = X    the largest true error of a final code from 1024 counts (the model's period at the
                      code gt_cal ended on, not gt_cal's own count), absolute
    iterations = N    the most rco periods of a search: whole periods from the first rco edge after start
                      to done (the wait for that first edge, under one period, is not timed and not counted)
Exits non-zero when the simulation cannot run, its records are missing or garbled, or a search did not end
with done and without err (no figure for it).

    python3 benches/cal.py [--params FILE] [--model model/gartick_model.py] [--out DIR]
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
    cases = calsim.cal_cases(model, p)
    cases_path = os.path.join(out, "cal_cases.json")
    with open(cases_path, "w") as fh:
        json.dump(cases, fh, indent=0)
    build_dir = os.path.join(out, "sim_build")
    env = {"GT_MODEL": os.path.abspath(a.model), "GT_PARAMS": params_path, "GT_CASES": cases_path}
    try:
        runner = calsim.build(build_dir, os.path.abspath(a.rtl))
        run = calsim.run(runner, build_dir, "cal_cases", "cal", os.path.join(out, "cal.jsonl"), env)
        (err, err_case), (n, n_case), lines = calsim.cal_figures(run)
    except calsim.CalSimError as exc:
        print(f"cal bench: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"worst error in case {err_case}, most periods in case {n_case} ({len(lines)} cases, corner {p.corner})")
    print(f"err_counts = {err:.3f}")
    print(f"iterations = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
