"""Logic bench: gt_cal (rtl/gt_cal.sv) in Icarus, self-checking through cocotb around the model.

A command bench with no corners: the logic simulates no analog corner, and the model's parameters are the
typical corner's (model/params/tt.json). Four simulations, each from power-up (tests/logic/logic_cases.py):
the reset test with clk_ref stopped, with it running, and with rst_n low from time zero; then every case
(frequency errors across the whole reach, each end of the code range and every coarse boundary; the clock
stuck low and high; pd during a search; a clock too slow for the counter; start while busy and held high;
reset during a search with the clock running and stopped; a double edge on every period; a second search
after a drift; clk_ref stopped with ref_ok low in each state of a search for 1 us, 100 us and 10 ms, then
restarted and a fresh search started; ref_ok with no clock at all, a start while it is low, and a start on
the second and third clk_ref edges of its release).

Prints a line for every case (failed ones first) and every reset check, then
    failures = N    cases that failed
    reset_x = N     output bits unknown (x or z) at the reset checks, added up
Exits non-zero when a simulation cannot run or its records are missing or garbled (never a figure from a
partial run).

    python3 benches/logic.py [--model model/gartick_model.py] [--params model/params/tt.json] [--out DIR]
"""

import argparse
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gartick import calsim  # noqa: E402

RESET_TESTS = ("reset_clk_stopped", "reset_clk_running", "reset_low_from_power_up")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", default=os.path.join(ROOT, "model", "gartick_model.py"))
    ap.add_argument("--params", default=os.path.join(ROOT, "model", "params", "tt.json"))
    ap.add_argument("--rtl", default=calsim.RTL)
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    a = ap.parse_args(argv)
    for what, path in (("model", a.model), ("parameter set", a.params), ("design", a.rtl)):
        if not os.path.isfile(path):
            print(f"logic bench: no {what} at {path}", file=sys.stderr)
            return 2
    out = os.path.abspath(a.out or tempfile.mkdtemp(prefix="logic_"))
    os.makedirs(out, exist_ok=True)
    build_dir = os.path.join(out, "sim_build")
    env = {"GT_MODEL": os.path.abspath(a.model), "GT_PARAMS": os.path.abspath(a.params)}
    try:
        runner = calsim.build(build_dir, os.path.abspath(a.rtl))
        runs = [calsim.run(runner, build_dir, "logic_cases", name, os.path.join(out, f"{name}.jsonl"), env)
                for name in RESET_TESTS + ("cases",)]
        failures, reset_x, lines = calsim.logic_figures(runs)
    except calsim.CalSimError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_x = {reset_x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
