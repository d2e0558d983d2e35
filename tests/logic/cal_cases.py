"""The cal bench's simulation: gt_cal in Icarus around the corner's model (cocotb), one search per case
from reset (the default code). The cases, each a name and a scale of the part's frequency, come from
$GT_CASES (written by benches/cal.py); the records go to $GT_RESULTS (drive.Results). Each record holds
the final code, its true error from 1024 counts (the model's period at that code, not gt_cal's count),
and the whole rco periods from the first edge after start to done; the corner's own part's record also
holds the search period by period (code in force, period in reference cycles: calsim.period_trace).
"""

import json
import os

import cocotb

import drive as d

ERR_MAX = 5.0
PERIODS_MAX = 16


@cocotb.test()
async def cal(dut):
    model, p = d.model_from_env()
    with open(os.environ["GT_CASES"]) as fh:
        cases = json.load(fh)
    res = d.Results(os.environ["GT_RESULTS"], [c["name"] for c in cases])
    dut.start.value = 0
    dut.rco.value = 0
    dut.rst_n.value = 1
    dut.ref_ok.value = 1      # tied high: this bench's clk_ref never stops
    await d.clock_on(dut)
    for c in cases:
        part = d.Part(model, p, c["scale"])
        s = await d.run_search(dut, part, c["seed"])
        why = s.problems()
        finished = s.t_done is not None and s.flags == (0, 1, 0) and s.final is not None
        if s.t_done is not None and s.flags != (0, 1, 0):
            why.append(f"busy, done, err = {s.flags} at done")
        e = part.count_error(s.final) if finished else None
        if finished and abs(e) > ERR_MAX:
            why.append(f"error {e:+.2f} counts (best code {part.best()[0]})")
        if finished and s.iterations > PERIODS_MAX:
            why.append(f"{s.iterations} periods")
        res.case(c["name"], finished and not why, "; ".join(why), finished=finished, scale=c["scale"],
                 final=list(s.final) if s.final else None, iterations=s.iterations,
                 err_counts=None if e is None else round(e, 4),
                 trace=s.trace if c["name"] == "corner" else None)
    res.end()
