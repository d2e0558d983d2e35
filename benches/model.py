"""The model bench: the model's parameters from block runs at the corner, then the macro on transistors at
three codes that the fit did not use, and the largest frequency difference between them.

A command bench (signoff runs it once a corner, with $SIGNOFF_HEADER holding the corner's models,
temperature and vdd and $SIGNOFF_NETLIST the cells; it works in $SIGNOFF_DIR):

1. model/blocks.py measure_all: the block runs (dc, loop, lag, noise decks; see there) give the
   parameters of model/gartick_model.py: R_eff per fine bit, each coarse branch's units, C and t_d, the
   first period's lag and injection terms, the jitter's noise terms.
2. check: the macro (the listed cell gartick, extracted whole, as the top bench instantiates it: pins from the always-on logic
   through benches/lib/drive.spice's gate, the clk load) from pd release at CHECK_CODES[0], the other
   codes stepped on the pins in mid-run. Each code's f is the mean over 3 whole periods (gartick/measure.py
   frequency: full-swing rising edges, no runt or glitch period), from the end of the first whole period
   after pd release, or from the first rising edge after a step (the period after the one that holds the
   step is settled within a count: step bench). The codes are not those of the fit (coarse 0 and 15 at fine
   64); among them fine 0 and fine 127, and together they turn every coarse bit on once.

Prints (NAME = number): agree_pct (largest |f_model - f_tran| / f_tran over the three codes, in %),
units_err_pct (largest |measured / planned - 1| of the coarse bank's base and branch units against the
plan's 11 and 1, 2, 4, 8, in %), coarse_step_min_pct (the model's smallest rise of f over a step of the
coarse code, in %: the plan's code sense, which the calibration's search relies on), each code's frequencies and difference, every parameter, the model's
figures at the default code (f, jitter, first-period terms of the step bench's steps) and the block runs'
supporting figures. Writes params.json (the parameter set, with the run's record) into $SIGNOFF_DIR.
Exits non-zero when a simulation fails or a figure cannot be measured.
"""

import dataclasses
import datetime
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from gartick import measure as m  # noqa: E402
import blocks  # noqa: E402
import gartick_model as gm  # noqa: E402

CHECK_CODES = [(2, 0), (8, 127), (13, 40)]
T_RELEASE = 2e-6
FIRST_LEAD = 10e-6          # pd release to the first rising edge of clk, at most (bias start, preset)
N_PERIODS = 3               # whole periods timed a code
MARGIN = 0.6                # periods to spare at the end of each segment (the model is within a few %)


class BenchError(Exception):
    pass


def check_schedule(p):
    """[(t_start, coarse, fine, t_timing_after)]: segment lengths from the model's period: the first from
    pd release (its first whole period, then N_PERIODS), each next one from the step (the period holding
    it, then N_PERIODS)."""
    sched, t = [], 0.0
    for k, (c, f) in enumerate(CHECK_CODES):
        per = gm.period_s(p, c, f)
        sched.append((t, c, f))
        t += (T_RELEASE + FIRST_LEAD + (2 + N_PERIODS + MARGIN) * per) if k == 0 else (1 + N_PERIODS + MARGIN) * per
    return sched, t


def check_run(workdir, vdd, p):
    sched, t_stop = check_schedule(p)
    body = "\n".join([
        "Vsup vs 0 {vdd}", "Rsup vs vdd 10",
        blocks.pin_pwl("pd", [(0.0, 1), (T_RELEASE, 0)], vdd),
        blocks.code_pwl(sched, vdd, coarse="c"),
        "Xdut vdd 0 pd c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 clk gartick",
        "Xload clk vdd 0 gt_clkload",
    ])
    ctl = "\n".join(["save v(clk)", f"tran 20n {t_stop:.9g}", "wrdata check.txt v(clk)"])
    blocks.run_deck(workdir, "check", body, ctl)
    t, (clk,) = m.read_wrdata(os.path.join(workdir, "check.txt"), ncols=1)
    ends = [s[0] for s in sched[1:]] + [t_stop]
    fs = []
    for k, (t0, c, f) in enumerate(sched):
        r = m.rising_edges(t, clk, vdd, max(t0, T_RELEASE), ends[k])
        need = 2 if k == 0 else 1
        if len(r) < need:
            raise BenchError(f"check ({c},{f}): {len(r)} full-swing rising edges in its segment")
        after = r[need - 1] - 1e-9
        fs.append(m.frequency(t, clk, vdd, after=after, before=ends[k], min_periods=N_PERIODS))
    return fs


def units_err_pct(p):
    meas = [p.units_base] + list(p.units)
    plan = [gm.DESIGN_BASE] + list(gm.DESIGN_UNITS)
    return max(abs(a / b - 1) * 100 for a, b in zip(meas, plan))


def coarse_step_min_pct(p):
    """The model's smallest rise of f over the 15 steps of the coarse code (c to c + 1, at every fine
    code), in %: negative where f falls (the plan's code sense: f rises with both codes)."""
    return min(100 * (gm.f_hz(p, c + 1, f) / gm.f_hz(p, c, f) - 1) for c in range(15) for f in range(128))


PARAMS_DIR = os.path.join(ROOT, "model", "params")


def committed_dev_pct(p, q):
    """The largest relative difference, in %, of any parameter of set q from set p, |q - p| / |p| (two
    Params of one corner): the committed set (model/params, which the cal and logic benches and the behavioural view
    read) against this run's block runs. 0 where every value is equal."""
    if p.corner != q.corner:
        raise BenchError(f"parameter sets of corners {p.corner} and {q.corner}")
    worst = 0.0
    for field in dataclasses.fields(p):
        if field.name == "corner":
            continue
        a, b = getattr(p, field.name), getattr(q, field.name)
        xs, ys = (a, b) if isinstance(a, list) else ([a], [b])
        if not isinstance(ys, list) or len(xs) != len(ys):
            raise BenchError(f"parameter {field.name}: {a!r} against {b!r}")
        for x, y in zip(xs, ys):
            if x != y:
                worst = max(worst, float("inf") if x == 0 else abs(y - x) / abs(x) * 100)
    return worst


def committed_params(corner):
    path = os.path.join(PARAMS_DIR, f"{corner}.json")
    try:
        return gm.Params.from_json(path)
    except gm.ParamsError as exc:
        raise BenchError(f"the committed parameter set: {exc}")


def agreement_pct(f_model, f_tran):
    if len(f_model) != len(f_tran) or not f_tran:
        raise BenchError("the model's and the transistors' frequencies do not pair up")
    return max(abs(a - b) / b * 100 for a, b in zip(f_model, f_tran))


STEPS = [("coarse", (0, 0), (8, 0)), ("fineup", (4, 0), (4, 64)), ("finedn", (4, 64), (4, 32)),
         ("carry", (4, 63), (4, 64))]


def figures(p, fig, f_tran):
    out = {}
    f_mod = [gm.f_hz(p, c, f) for c, f in CHECK_CODES]
    out["agree_pct"] = agreement_pct(f_mod, f_tran)
    out["units_err_pct"] = units_err_pct(p)
    out["coarse_step_min_pct"] = coarse_step_min_pct(p)
    for (c, f), a, b in zip(CHECK_CODES, f_mod, f_tran):
        out[f"f_{c}_{f}_tran_khz"] = b / 1e3
        out[f"f_{c}_{f}_model_khz"] = a / 1e3
        out[f"err_{c}_{f}_pct"] = (a / b - 1) * 100
    out["f_default_khz"] = gm.f_hz(p, *gm.DEFAULT_CODE) / 1e3
    out["r_fix_mohm"] = p.r_fix_ohm / 1e6
    for i, r in enumerate(p.r_seg_ohm):
        out[f"r_seg{i}_kohm"] = r / 1e3
    out["units_base"] = p.units_base
    for j, u in enumerate(p.units):
        out[f"units{j}"] = u
    out["c_pf"] = p.c_f * 1e12
    out["td_us"] = p.td_s * 1e6
    out["c_node_pf"] = p.c_node_f * 1e12
    out["v_rtop_mv"] = p.v_rtop_v * 1e3
    out["tau_up_us"] = p.tau_up_s * 1e6
    out["tau_down_us"] = p.tau_down_s * 1e6
    out["q_inj_fc"] = p.q_inj_c * 1e15
    out["q_off_fc"] = p.q_off_c * 1e15
    out["q_on_fc"] = p.q_on_c * 1e15
    out["vn_comp_mv"] = p.vn_comp_v * 1e3
    out["in_chg_fa_rthz"] = p.s_i_a2hz ** 0.5 * 1e15
    comp, ramp, reset = gm.jitter_terms_s(p)
    out["jitter_ns"] = gm.jitter_rms_s(p) * 1e9
    out["jitter_comp_ns"] = comp * 1e9
    out["jitter_ramp_ns"] = ramp * 1e9
    out["jitter_reset_ns"] = reset * 1e9
    for name, old, new in STEPS:
        for lat in (0.1e-6, 0.3e-6):
            e = (gm.first_period_s(p, old, new, lat) - gm.period_s(p, *new)) * gm.F_REF_HZ
            out[f"err1_{name}_{int(round(lat * 1e9))}ns_counts"] = e
    out.update(fig)
    return out


def main():
    workdir = blocks.env("SIGNOFF_DIR")
    vdd = float(blocks.env("SIGNOFF_VDD"))
    p, fig = blocks.measure_all(workdir)
    cpu_blocks = children_cpu()
    f_tran = check_run(workdir, vdd, p)
    cpu_all = children_cpu()
    out = figures(p, fig, f_tran)
    out["committed_dev_pct"] = committed_dev_pct(p, committed_params(p.corner))
    out["cpu_blocks_s"] = cpu_blocks
    out["cpu_check_s"] = cpu_all - cpu_blocks
    record = {"generator": "benches/model.py (model/blocks.py block runs)",
              "corner": p.corner, "date": datetime.date.today().isoformat(),
              "netlist": netlist_kind(),
              "check": {f"{c},{f}": ft for (c, f), ft in zip(CHECK_CODES, f_tran)},
              "fit": {f"{c},{f}": 1 / (2 * h) for (c, f), h in zip(blocks.LOOP_FIT,
                                                                    (fig["half_a_us"] * 1e-6, fig["half_b_us"] * 1e-6))},
              "agree_pct": out["agree_pct"]}
    p.to_json(os.path.join(workdir, "params.json"), generated=record)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


def children_cpu():
    r = os.times()
    return r.children_user + r.children_system


def netlist_kind():
    """What the cells of this run are: the header of $SIGNOFF_NETLIST names each extracted cell."""
    try:
        with open(blocks.env("SIGNOFF_NETLIST")) as fh:
            text = fh.read(200000)
    except OSError as exc:
        raise BenchError(f"cannot read the netlist: {exc}") from exc
    drawn = sorted(set(ln.split()[1].rstrip(",") for ln in text.splitlines()
                       if ln.startswith("* ") and "extracted" in ln and len(ln.split()) > 1))
    return "schematic, extracted: " + ", ".join(drawn) if drawn else "schematic"


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, m.MeasureError, gm.ParamsError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
