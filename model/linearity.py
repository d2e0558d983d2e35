"""Full linearity of the trim: the model's frequency at all 2,048 codes of one corner.

Usage: python3 model/linearity.py PARAMS.json [PARAMS.json ...] > docs/linearity.md

Reads each committed parameter set (model/params/CORNER.json, made by the model bench's block runs) and
prints, a corner a column, what the whole code range does (the run is the model, not transistors: each
parameter set names the run that made it):

    reach               f(0, 0) and f(15, 127)
    fine monotonic      the fine steps within each coarse code that do not raise f (must be 0)
    fine step           the largest step f(c, n+1) / f(c, n) - 1, over the codes whose f lies in 25-40 kHz,
                        and over all codes (the specification's fine-step row: 0.4 % in 25-40 kHz)
    DNL, INL            of the half period's resistive part against the fine code, in fine LSBs
                        (T - 2 k t_d is linear in R_eff, which falls by R_seg[i] for bit i): DNL_n =
                        step_n / mean step - 1, INL_n = the distance from the end-point line
    nearest code        the worst, over targets every 0.01 % from 25 to 40 kHz (cut to the codes' reach
                        at the corner), of the nearest code's distance from the target (the
                        specification's 0.25 % row asks it at 31.25 kHz only)
    coarse overlap      f(c, 127) / f(c+1, 0) - 1 for c = 0..14, in counts of 1024 at the next coarse's
                        bottom: the fine range must pass the next coarse code's bottom by the search's
                        guard (gt_cal keeps a coarse bit only 20 counts beyond 1024), else a target can
                        fall where the kept coarse code's fine range does not reach
"""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gartick_model as gm  # noqa: E402

F_LO_HZ = 25e3
F_HI_HZ = 40e3
GUARD_COUNTS = 20          # gt_cal's coarse guard (rtl/gt_cal.sv, GUARD)


def table(p):
    """f in Hz at every code: a list of 16 lists of 128."""
    return [[gm.f_hz(p, c, n) for n in range(128)] for c in range(16)]


def fine_steps(f):
    """Each fine step f(c, n+1) / f(c, n) - 1 with its code: a list of (step, (c, n))."""
    return [(row[n + 1] / row[n] - 1, (c, n)) for c, row in enumerate(f) for n in range(len(row) - 1)]


def nonmonotonic(f):
    """The fine steps that do not raise f: a list of codes (c, n) where f(c, n+1) <= f(c, n)."""
    return [code for s, code in fine_steps(f) if s <= 0]


def worst_step(f, lo=None, hi=None):
    """The largest fine step (fraction) and its code, over the steps whose both ends lie in [lo, hi]
    (all steps when lo, hi are None). Fails when no step lies in the band."""
    steps = [(s, code) for s, code in fine_steps(f)
             if lo is None or (lo <= f[code[0]][code[1]] <= hi and lo <= f[code[0]][code[1] + 1] <= hi)]
    if not steps:
        raise ValueError(f"no fine step lies in {lo}..{hi} Hz")
    return max(steps)


def dnl_inl(p, coarse=gm.DEFAULT_CODE[0]):
    """DNL and INL of the fine trim in LSBs, from the half period's resistive part R_eff(n) C / k: a list
    of 127 DNLs (step n to n+1) and 128 INLs (distance from the line through the end points)."""
    k = gm.k_ratio(p, coarse)
    part = [gm.r_eff_ohm(p, n) * p.c_f / k for n in range(128)]
    lsb = (part[0] - part[127]) / 127
    if lsb <= 0:
        raise ValueError("the fine range does not shorten the half period")
    dnl = [(part[n] - part[n + 1]) / lsb - 1 for n in range(127)]
    inl = [(part[0] - part[n]) / lsb - n for n in range(128)]
    return dnl, inl


def nearest_worst(f, lo=F_LO_HZ, hi=F_HI_HZ, step=1e-4):
    """The worst, over targets lo * (1 + step)^j up to hi, of the nearest code's relative distance; with
    that target. The band is cut to the codes' reach; fails when the codes reach none of it or when
    31.25 kHz is outside their reach."""
    codes = sorted(x for row in f for x in row)
    lo, hi = max(lo, codes[0]), min(hi, codes[-1])
    if not lo < 31.25e3 < hi:
        raise ValueError(f"the codes span {codes[0]:.0f}..{codes[-1]:.0f} Hz: 31.25 kHz is not inside")
    worst, at, j, i = 0.0, lo, 0, 0
    while True:
        t = lo * (1 + step) ** j
        if t > hi:
            break
        while i + 1 < len(codes) and codes[i + 1] <= t:
            i += 1
        d = min(abs(codes[i] / t - 1), abs(codes[min(i + 1, len(codes) - 1)] / t - 1))
        if d > worst:
            worst, at = d, t
        j += 1
    return worst, at


def overlaps(f):
    """For c = 0..14: f(c, 127) / f(c+1, 0) - 1, in counts of 1024 at f(c+1, 0) (positive: overlap)."""
    return [1024 * (f[c][-1] / f[c + 1][0] - 1) for c in range(len(f) - 1)]


def figures(p):
    f = table(p)
    step_band, code_band = worst_step(f, F_LO_HZ, F_HI_HZ)
    step_all, code_all = worst_step(f)
    dnl, inl = dnl_inl(p)
    near, near_at = nearest_worst(f)
    band = (max(F_LO_HZ, f[0][0]), min(F_HI_HZ, f[15][127]))
    ov = overlaps(f)
    c_min = min(range(15), key=lambda c: ov[c])
    return {
        "f_min_hz": f[0][0], "f_max_hz": f[15][127],
        "nonmonotonic": len(nonmonotonic(f)),
        "step_band_pct": 100 * step_band, "step_band_code": code_band,
        "step_all_pct": 100 * step_all, "step_all_code": code_all,
        "dnl_max": max(dnl, key=abs), "dnl_at": max(range(127), key=lambda n: abs(dnl[n])),
        "inl_max": max(inl, key=abs), "inl_at": max(range(128), key=lambda n: abs(inl[n])),
        "nearest_pct": 100 * near, "nearest_at_hz": near_at, "band_hz": band,
        "overlap_min_counts": ov[c_min], "overlap_min_at": c_min,
        "overlap_max_counts": max(ov),
    }


def report(paths):
    ps = [gm.Params.from_json(x) for x in paths]
    runs = []
    for x in paths:
        with open(x) as fh:
            g = json.load(fh).get("generated", {})
        runs.append(f"{g.get('generator', '?')}, {g.get('date', '?')} ({g.get('netlist', '?')})")
    fig = [figures(p) for p in ps]
    head = "| | " + " | ".join(f"{p.corner} ({p.vdd_v:g} V, {p.temp_c:g} C)" for p in ps) + " |"
    rows = [
        ("reach, f(0,0) to f(15,127)",
         lambda g: f"{g['f_min_hz'] / 1e3:.2f} to {g['f_max_hz'] / 1e3:.2f} kHz"),
        ("fine steps that do not raise f (of 1,920)", lambda g: f"{g['nonmonotonic']}"),
        ("largest fine step, f in 25-40 kHz (limit 0.4 %)",
         lambda g: f"{g['step_band_pct']:.3f} % at {g['step_band_code']}"),
        ("largest fine step, all codes", lambda g: f"{g['step_all_pct']:.3f} % at {g['step_all_code']}"),
        ("fine DNL, worst (LSB; coarse 4)", lambda g: f"{g['dnl_max']:+.3f} at step {g['dnl_at']}"),
        ("fine INL, worst (LSB; coarse 4)", lambda g: f"{g['inl_max']:+.3f} at code {g['inl_at']}"),
        ("nearest code, worst target in 25-40 kHz (within reach)",
         lambda g: f"{g['nearest_pct']:.3f} % at {g['nearest_at_hz'] / 1e3:.3f} kHz (targets "
                   f"{g['band_hz'][0] / 1e3:.2f} to {g['band_hz'][1] / 1e3:.2f})"),
        (f"coarse overlap, least (counts; guard {GUARD_COUNTS})",
         lambda g: f"{g['overlap_min_counts']:.1f} at coarse {g['overlap_min_at']} to "
                   f"{g['overlap_min_at'] + 1}"),
        ("coarse overlap, most (counts)", lambda g: f"{g['overlap_max_counts']:.1f}"),
    ]
    out = ["# Full linearity of the trim (model, all 2,048 codes)", "",
           "Generated by `make linearity` (model/linearity.py): do not edit. The model "
           "(model/gartick_model.py) at each corner's committed parameter set, made by:", ""]
    out += [f"- {p.corner}: {r}" for p, r in zip(ps, runs)]
    out += ["", "What each row means: the docstring of model/linearity.py. The parameter sets hold the "
            "block runs' figures of one mismatch-free part at the corner's supply and temperature; "
            "mismatch and the other temperatures are not in this table (the trim and mc benches run "
            "them on transistors).", "", head, "|---" * (len(ps) + 1) + "|"]
    out += ["| " + name + " | " + " | ".join(fn(g) for g in fig) + " |" for name, fn in rows]
    return "\n".join(out) + "\n", fig


def main(argv):
    if len(argv) < 2:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        text, _ = report(argv[1:])
    except (gm.ParamsError, ValueError) as exc:
        print(f"linearity: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
