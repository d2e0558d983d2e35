"""The datasheet's curves: generates the PNGs of docs/datasheet/ from the run folder of one
`signoff run signoff/gartick.toml` (or a folder that gathers the spec/BENCH/ folders of `signoff sim
signoff/gartick.toml BENCH --corner C` runs), and from the model with its committed parameter sets.

    python3 tools/datasheet_plots.py RUN_FOLDER OUT_DIR [--label TEXT]
    make datasheet-plots [RUN=build/signoff/gartick] [LABEL="..."]

RUN_FOLDER is the folder that the run leaves (report.json, and spec/BENCH/CORNER/ with each bench's deck,
log and wrdata text); signoff empties it on every run, so draw from a copy. TEXT names the run in every
figure's footer and in each PNG's Description (sources commit, start time); without it the footer names
the folder, the configuration and its verdict. Generated files, each drawn here and nowhere else:

  f_vs_code.png         frequency against code (coarse * 128 + fine): the model at tt, slow and fast
                        (lines), the macro on transistors (points: the model bench's check codes at each
                        corner, the top bench at the default code, the trim search's nearest code at each
                        corner and temperature), 31.25 kHz
  f_vs_temp_supply.png  the macro on transistors at the default code: frequency against temperature (drift
                        bench, 0, 27 and 70 C) and against supply (supply bench, 1.6, 1.8 and 2.0 V)
  startup.png           the start-up bench's waveforms (clk, supply, pd) at tt, slow and fast: two pd
                        releases, and a fresh supply ramp with a ramp after a supply loss
  cal_searches.png      the cal bench (gt_cal in Icarus around the model): the final code's error and the
                        periods of every search at each corner, both passes (every case once; the draws
                        of its three worst cases), the 5-count band and the 16-period limit
  cal_trace.png         the cal bench's search of each corner's own part, period by period: the code in
                        force and the period's count of reference cycles (with its jitter), and the final
                        code's true count

Every input is read and measured before anything is drawn, with the benches' own readers
(benches/figures.py, gartick/measure.py, gartick/calsim.py): a missing or garbled file stops the script
with its reason on stderr and exit 1, and no PNG is written.
"""

import argparse
import contextlib
import dataclasses
import json
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib.backends.backend_agg import FigureCanvasAgg  # noqa: E402
from matplotlib.figure import Figure  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from gartick import calsim  # noqa: E402
from gartick import measure as m  # noqa: E402
from gartick.modules import load  # noqa: E402
import gartick_model as gm  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TRIM_TEMPS = (0, 70)                 # the trim bench's temperatures at each corner
F_TARGET_KHZ = 31.25
CAL_BAND_COUNTS = 5.0                # the specification's row 7: at most 5 counts
CAL_PERIODS_MAX = 16                 # within 16 one-period iterations
COLOURS = {"tt": "#1f77b4", "slow": "#2ca02c", "fast": "#d62728"}
DPI = 100
PNG_COLOURS = 64                     # palette of the written PNGs: about a quarter of the RGBA file's size
WAVE_POINTS = 1500                   # min/max pairs a waveform keeps for drawing (edges stay vertical)


class PlotError(Exception):
    """An input that cannot give its curve."""


figures = load(os.path.join(ROOT, "benches", "figures.py"), "gartick_bench_figures")
model_bench = load(os.path.join(ROOT, "benches", "model.py"), "gartick_model_bench")


# ---- readers --------------------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_figures(path):
    """A bench's printed figures: every non-empty line `NAME = number`. Raises on a missing file, a line of
    another form, a name given twice or a value that is not a finite number."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc}") from exc
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        hit = FIGURE_LINE.match(line.strip())
        if not hit:
            raise PlotError(f"{path}:{n}: not a `NAME = number` line: {line[:60]!r}")
        name, val = hit.groups()
        try:
            x = float(val)
        except ValueError:
            raise PlotError(f"{path}:{n}: {name} = {val!r} is not a number") from None
        if not math.isfinite(x):
            raise PlotError(f"{path}:{n}: {name} = {val}: not finite")
        if name in out:
            raise PlotError(f"{path}:{n}: {name} given twice")
        out[name] = x
    if not out:
        raise PlotError(f"{path}: no figures")
    return out


def need(figs, names, where):
    missing = [x for x in names if x not in figs]
    if missing:
        raise PlotError(f"{where}: no figure {', '.join(missing)}")
    return [figs[x] for x in names]


def read_header(path):
    """(vdd in V, temperature in C) of a corner: the `.param vdd=X` and `.temp T` lines of a command bench's
    corner header (header.spice)."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc}") from exc
    vdd = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M)
    temp = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if len(vdd) != 1 or len(temp) != 1:
        raise PlotError(f"{path}: expected one `.param vdd=` and one `.temp` line, "
                        f"found {len(vdd)} and {len(temp)}")
    try:
        return float(vdd[0]), float(temp[0])
    except ValueError:
        raise PlotError(f"{path}: vdd {vdd[0]!r} or temperature {temp[0]!r} is not a number") from None


def folder(run, *parts):
    d = os.path.join(run, "spec", *parts)
    if not os.path.isdir(d):
        raise PlotError(f"no bench folder {d}")
    return d


@contextlib.contextmanager
def _signoff_dir(path):
    old = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = path
    try:
        yield
    finally:
        if old is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = old


def bench_figures(name, path):
    """The figures of a deck bench measured from the wrdata files in `path` by benches/figures.py's own
    function for that bench (as its post script measures them)."""
    with _signoff_dir(path):
        try:
            return figures.BENCHES[name]()
        except m.MeasureError as exc:
            raise PlotError(f"{path}: {name}: {exc}") from None


def check_points(path):
    """The model bench's check codes at one corner: [((coarse, fine), f in Hz)], measured from check.txt
    with the bench's own schedule (benches/model.py check_schedule, from the parameter set the run wrote,
    params.json) as the bench measures them: each code's mean over N_PERIODS whole periods, from the end of
    the first whole period after pd release or from the first rising edge after a step. Each must agree
    with the frequency that the bench recorded in params.json (within 1e-6): a schedule that is not the
    run's, or a waveform that is not, fails. Also returns the record's netlist, the Params and the corner's
    (vdd, temperature) from its header."""
    pj = os.path.join(path, "params.json")
    try:
        p = gm.Params.from_json(pj)
        with open(pj) as fh:
            record = json.load(fh).get("generated")
    except (gm.ParamsError, OSError, ValueError) as exc:
        raise PlotError(f"{pj}: {exc}") from None
    if not isinstance(record, dict) or not isinstance(record.get("check"), dict) \
            or not isinstance(record.get("netlist"), str):
        raise PlotError(f"{pj}: no record of the check codes and the netlist")
    vdd, temp = read_header(os.path.join(path, "header.spice"))
    sched, t_stop = model_bench.check_schedule(p)
    ends = [s[0] for s in sched[1:]] + [t_stop]
    out = []
    try:
        t, (clk,) = m.read_wrdata(os.path.join(path, "check.txt"), ncols=1)
    except m.MeasureError as exc:
        raise PlotError(str(exc)) from None
    for k, (t0, c, f) in enumerate(sched):
        r = m.rising_edges(t, clk, vdd, max(t0, model_bench.T_RELEASE), ends[k])
        n = 2 if k == 0 else 1
        if len(r) < n:
            raise PlotError(f"{path}: check ({c},{f}): {len(r)} full-swing rising edges in its segment")
        try:
            fr = m.frequency(t, clk, vdd, after=r[n - 1] - 1e-9, before=ends[k],
                             min_periods=model_bench.N_PERIODS)
        except m.MeasureError as exc:
            raise PlotError(f"{path}: check ({c},{f}): {exc}") from None
        rec = record["check"].get(f"{c},{f}")
        if not isinstance(rec, (int, float)) or abs(fr / rec - 1) > 1e-6:
            raise PlotError(f"{path}: check ({c},{f}): {fr:.7g} Hz from check.txt, {rec!r} in params.json")
        out.append(((c, f), fr))
    return out, record["netlist"], p, (vdd, temp)


def trim_point(path):
    """The trim search's nearest code and its frequency (Hz): the bench's `code` (coarse * 128 + fine) and
    `f_khz`."""
    code, f_khz = need(read_figures(os.path.join(path, "command.log")), ("code", "f_khz"), path)
    if code != int(code) or not 0 <= code < 2048:
        raise PlotError(f"{path}: code = {code:g} is not a code of 0..2047")
    return (int(code) // 128, int(code) % 128), f_khz * 1e3


def read_printed(path, names):
    """Some figures of a bench that prints other lines too (the cal bench's case lines): each of `names`
    from its one line `NAME = number`. Raises on a missing file, a name on no line or on two, or a line
    `NAME = ...` whose value is not a finite number; lines that begin with no name of `names` are the bench's
    own text and are not read."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc}") from exc
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        head = line.split("=", 1)[0].strip()
        if "=" not in line or head not in names:
            continue
        hit = FIGURE_LINE.match(line.strip())
        if not hit:
            raise PlotError(f"{path}:{n}: not a `NAME = number` line: {line[:60]!r}")
        try:
            x = float(hit.group(2))
        except ValueError:
            raise PlotError(f"{path}:{n}: {head} = {hit.group(2)!r} is not a number") from None
        if not math.isfinite(x):
            raise PlotError(f"{path}:{n}: {head} = {hit.group(2)}: not finite")
        if head in out:
            raise PlotError(f"{path}:{n}: {head} given twice")
        out[head] = x
    return need(out, names, path)


def _searches(path):
    """The searches of one record of the cal bench (a JSONL file, read and checked by gartick.calsim):
    [{name, scale, final, err_counts, iterations, ok, trace}] in the record's order. A search that gave no
    result fails: it has no point to draw."""
    try:
        run = calsim.read_results(path)
    except calsim.CalSimError as exc:
        raise PlotError(str(exc)) from None
    out = []
    for c in run["cases"]:
        e, n, fin = c.get("err_counts"), c.get("iterations"), c.get("final")
        nums = all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in (e, n))
        if not c.get("finished") or not nums or not (isinstance(fin, list) and len(fin) == 2):
            raise PlotError(f"{path}: case {c['name']}: the search gave no result ({c['why'] or 'no figures'})")
        out.append({"name": c["name"], "scale": c.get("scale"), "final": tuple(fin), "err_counts": float(e),
                    "iterations": int(n), "ok": c["ok"], "trace": c.get("trace")})
    return out


CAL_PASS1, CAL_PASS2 = "cal_pass1.jsonl", "cal_pass2.jsonl"


def cal_searches(path):
    """The cal bench's searches at one corner, from its folder (benches/cal.py): pass 1, every case once
    (cal_pass1.jsonl), the corner's own part (name `corner`) first, with its period trace; pass 2, the draws
    NAME/dJ of the cases that pass 1 left worst (cal_pass2.jsonl), grouped by NAME in the order first met.
    Returns {"cases": [search], "draws": {NAME: [search]}, "err_counts", "iterations", "draws_each"}: the
    figures that the bench printed (command.log), which must be the worst over both records (the error
    to its printed 3 decimals, the periods exactly) and the draws of each drawn case: a record that is not
    the run's, or one cut short, fails."""
    cases = _searches(os.path.join(path, CAL_PASS1))
    own = [c for c in cases if c["name"] == "corner"]
    if len(own) != 1:
        raise PlotError(f"{path}: no search of the corner's own part (case `corner`)")
    tr = own[0]["trace"]
    if not (isinstance(tr, list) and len(tr) == own[0]["iterations"] and all(
            isinstance(x, list) and len(x) == 3 and all(isinstance(v, (int, float)) for v in x) for x in tr)):
        raise PlotError(f"{path}: the corner's own search has no period trace of {own[0]['iterations']} periods")
    names = {c["name"] for c in cases}
    draws = {}
    for c in _searches(os.path.join(path, CAL_PASS2)):
        base, sep, j = c["name"].rpartition("/d")
        if not sep or not j.isdigit() or base not in names:
            raise PlotError(f"{path}: pass 2: {c['name']!r} is not a draw NAME/dJ of a case of pass 1")
        draws.setdefault(base, []).append(c)
    err, n, each = read_printed(os.path.join(path, "command.log"), ("err_counts", "iterations", "draws"))
    every = cases + [c for g in draws.values() for c in g]
    worst_e = max(abs(c["err_counts"]) for c in every)
    worst_n = max(c["iterations"] for c in every)
    if abs(worst_e - err) > 0.0006 or worst_n != n:
        raise PlotError(f"{path}: the records' worst, {worst_e:.3f} counts and {worst_n} periods, are not the "
                        f"bench's printed {err:g} counts and {n:g} periods")
    if not draws or any(len(g) != each for g in draws.values()):
        raise PlotError(f"{path}: pass 2 holds {', '.join(f'{k} x {len(g)}' for k, g in draws.items()) or 'no draw'}"
                        f", the bench printed {each:g} draws of each")
    return {"cases": own + [c for c in cases if c["name"] != "corner"], "draws": draws, "err_counts": err,
            "iterations": int(n), "draws_each": int(each)}


BOUNDARY_CASE = re.compile(r"^c(\d+)_at(\d+)$")


def case_position(name):
    """Where a cal case sits on the figure's x axis: 0 for the corner's own part; c + (count - 1038) / 40
    for a part scaled so that its count at (c, 0) is `count` (1020 to 1056: c - 0.45 to c + 0.45)."""
    if name == "corner":
        return 0.0
    hit = BOUNDARY_CASE.match(name)
    if not hit:
        raise PlotError(f"cal case {name!r}: not the corner's part nor a boundary case cC_atCOUNT")
    c, count = int(hit.group(1)), int(hit.group(2))
    return c + (count - 1038) / 40


def decimate(t, ys, n=WAVE_POINTS):
    """A waveform cut to at most 2 n points for drawing: in each of n equal time slices, the samples where
    the first of ys is least and greatest (in time order), so that every edge and level is kept. Returns
    (t, [y, ...])."""
    if len(t) <= 2 * n:
        return list(t), [list(y) for y in ys]
    t0, span = t[0], t[-1] - t[0]
    keep, bucket, lo, hi = [], None, None, None
    for i, x in enumerate(t):
        b = min(int((x - t0) / span * n), n - 1)
        if b != bucket:
            if bucket is not None:
                keep += sorted({lo, hi})
            bucket, lo, hi = b, i, i
        else:
            if ys[0][i] < ys[0][lo]:
                lo = i
            if ys[0][i] > ys[0][hi]:
                hi = i
    keep += sorted({lo, hi})
    return [t[i] for i in keep], [[y[i] for i in keep] for y in ys]


# ---- the run's data -------------------------------------------------------------------------------------

@dataclasses.dataclass
class RunData:
    label: str
    netlist: str
    model: dict            # corner: committed Params
    model_same: dict       # corner: True when the run's block runs gave the committed set
    check: dict            # corner: [((c, f), Hz)]
    top: tuple             # ((c, f), Hz) at tt
    trim: dict             # (corner, temp): ((c, f), Hz)
    drift: dict            # corner: (the corner's vdd, {temp: kHz}, max_pct)
    supply: dict           # corner: (the corner's temperature, {vdd: kHz}, sens_pct_per_v)
    startup: dict          # corner: {pd: (t, [clk, vdd, pd]), ramp: (t, [clk, vdd]), figs, releases, ramps}
    cal: dict              # corner: cal_searches()


def default_label(run):
    rp = os.path.join(run, "report.json")
    try:
        with open(rp) as fh:
            rep = json.load(fh)
        name, verdict = rep["name"], rep["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise PlotError(f"{rp}: no configuration name and verdict: {exc}") from None
    return f"signoff run of {name} (verdict {verdict}), folder {os.path.basename(os.path.normpath(run))}"


def collect(run, label=None):
    """Read and measure every input; raises PlotError (nothing drawn yet) on the first that fails."""
    if not os.path.isdir(run):
        raise PlotError(f"no run folder {run}")
    label = label or default_label(run)
    model, same, check, netlists, setting = {}, {}, {}, set(), {}
    for c in CORNERS:
        try:
            model[c] = gm.Params.from_json(os.path.join(ROOT, "model", "params", f"{c}.json"))
        except gm.ParamsError as exc:
            raise PlotError(str(exc)) from None
        pts, nl, p_run, setting[c] = check_points(folder(run, "model", c))
        check[c] = pts
        netlists.add(nl)
        same[c] = dataclasses.asdict(p_run) == dataclasses.asdict(model[c])
    if len(netlists) != 1:
        raise PlotError(f"the model bench's corners ran on different netlists: {sorted(netlists)}")
    top_dir = folder(run, "top", "tt")
    (f_top,) = need(bench_figures("top", top_dir), ("f_khz",), top_dir)
    trim = {(c, tc): trim_point(folder(run, "trim", f"{c}_temp_{tc}")) for c in CORNERS for tc in TRIM_TEMPS}
    drift, supply, startup, cal = {}, {}, {}, {}
    for c in CORNERS:
        d = folder(run, "drift", c)
        *fd, mx = need(bench_figures("drift", d), ("f_0c_khz", "f_27c_khz", "f_70c_khz", "max_pct"), d)
        drift[c] = (setting[c][0], dict(zip((0, 27, 70), fd)), mx)
        s = folder(run, "supply", c)
        *fs, sens = need(bench_figures("supply", s), ("f_16v_khz", "f_18v_khz", "f_20v_khz", "sens_pct_per_v"), s)
        supply[c] = (setting[c][1], dict(zip((1.6, 1.8, 2.0), fs)), sens)
        startup[c] = startup_data(folder(run, "startup", c))
        cal[c] = cal_searches(folder(run, "cal", c))
    return RunData(label=label, netlist=netlists.pop(), model=model, model_same=same, check=check,
                   top=(gm.DEFAULT_CODE, f_top * 1e3), trim=trim, drift=drift, supply=supply,
                   startup=startup, cal=cal)


def startup_data(path):
    """The start-up bench's two waveforms at one corner (cut for drawing), its figures (benches/figures.py
    startup) and the events: the pd releases and the supply ramps' starts."""
    figs = bench_figures("startup", path)      # reads and checks both waveforms first
    ta, (clk_a, vdd_a, pd_a, _) = m.read_wrdata(os.path.join(path, "startup_pd.txt"), ncols=4)
    tb, (clk_b, vdd_b) = m.read_wrdata(os.path.join(path, "startup_ramp.txt"), ncols=2)
    v = max(vdd_a)
    releases = figures.event_times(ta, pd_a, 0.5 * v, rising=False)
    ramps = figures.event_times(tb, vdd_b, 0.02 * max(vdd_b), rising=True)
    return {"pd": decimate(ta, [clk_a, vdd_a, pd_a]), "ramp": decimate(tb, [clk_b, vdd_b]), "figs": figs,
            "releases": releases, "ramps": ramps}


# ---- figures --------------------------------------------------------------------------------------------
# Each drawer returns (Figure, title); the title is the figure's heading and its PNG's Title.

def _footer(fig, d, extra):
    fig.text(0.01, 0.005, f"Drawn by tools/datasheet_plots.py from {d.label}. {extra}", fontsize=6.5,
             ha="left", va="bottom", wrap=True)


def _corner_name(c, p):
    return f"{c} ({p.vdd_v:.1f} V, {p.temp_c:.0f} C)"


def _grid(ax):
    ax.grid(True, lw=0.3, color="0.85")


def draw_f_vs_code(d):
    title = "Frequency against trim code: model (lines) and macro on transistors (points)"
    fig = Figure(figsize=(7.6, 4.6))
    ax = fig.add_subplot(1, 1, 1)
    for c in CORNERS:
        p = d.model[c]
        xs, ys = [], []
        for co in range(16):          # one line a coarse code: the fall from (c, 127) to (c + 1, 0) is no curve
            xs += [co * 128 + fi for fi in range(128)] + [math.nan]
            ys += [gm.f_hz(p, co, fi) / 1e3 for fi in range(128)] + [math.nan]
        ax.plot(xs, ys, color=COLOURS[c], lw=0.9)
        ax.plot([cf[0] * 128 + cf[1] for cf, _ in d.check[c]], [f / 1e3 for _, f in d.check[c]], "o", ms=6,
                mfc="none", mec=COLOURS[c], mew=1.4)
        for tc in TRIM_TEMPS:
            (co, fi), f = d.trim[(c, tc)]
            ax.plot([co * 128 + fi], [f / 1e3], "^", ms=6, mfc="none", mec=COLOURS[c], mew=1.2)
    (co, fi), f = d.top
    ax.plot([co * 128 + fi], [f / 1e3], "s", ms=7, mfc="none", mec=COLOURS["tt"], mew=1.4)
    ax.axhline(F_TARGET_KHZ, color="0.3", lw=0.8, ls="--")
    ax.text(2047, F_TARGET_KHZ, " 31.25 kHz", va="center", ha="left", fontsize=7, color="0.3")
    ax.set_xlim(0, 2047)
    ax.set_xticks(range(0, 2049, 256))
    ax.set_xlabel("code = coarse x 128 + fine")
    ax.set_ylabel("frequency (kHz)")
    _grid(ax)
    handles = [Line2D([], [], color=COLOURS[c], lw=1.2, label="model, " + _corner_name(c, d.model[c]))
               for c in CORNERS]
    for marker, what in (("o", "model bench's check codes"), ("s", f"top bench, default code {gm.DEFAULT_CODE}"),
                         ("^", "trim search's nearest code, at 0 and 70 C")):
        handles.append(Line2D([], [], ls="", marker=marker, mfc="none", mec="k",
                              label=f"transistors: {what}"))
    ax.legend(handles=handles, fontsize=7, loc="upper left", frameon=False)
    fig.suptitle(title, fontsize=10)
    same = "equal to" if all(d.model_same.values()) else "NOT equal to"
    _footer(fig, d, f"Model: the committed parameter sets ({same} this run's block runs). Transistor points: the "
                    f"whole macro in ngspice, {d.netlist}, at each corner's process, supply and temperature "
                    "(the trim search at the corner's process and supply, 0 and 70 C). Colour: corner.")
    fig.subplots_adjust(left=0.08, right=0.91, top=0.92, bottom=0.2)
    return fig, title


def draw_f_vs_temp_supply(d):
    title = f"Frequency at the default code {gm.DEFAULT_CODE} against temperature and supply: macro on transistors"
    fig = Figure(figsize=(7.6, 3.8))
    a1, a2 = fig.add_subplot(1, 2, 1), fig.add_subplot(1, 2, 2)
    for c in CORNERS:
        vdd, fs, mx = d.drift[c]
        a1.plot(sorted(fs), [fs[x] for x in sorted(fs)], "o-", color=COLOURS[c], ms=4, lw=1,
                label=f"{c}, {vdd:.1f} V: {mx:.2f} % at most from 27 C")
        temp, fv, sens = d.supply[c]
        a2.plot(sorted(fv), [fv[x] for x in sorted(fv)], "o-", color=COLOURS[c], ms=4, lw=1,
                label=f"{c}, {temp:.0f} C: {sens:.2f} %/V at most")
    for ax in (a1, a2):
        ax.axhline(F_TARGET_KHZ, color="0.3", lw=0.8, ls="--")
        ax.set_ylabel("frequency (kHz)")
        ax.set_ylim(14, 44)
        _grid(ax)
        ax.legend(fontsize=6.5, frameon=False, loc="lower right")
    a1.set_xlabel("temperature (C)")
    a1.set_xticks([0, 27, 70])
    a1.set_title("drift bench: 0, 27, 70 C at the corner's supply", fontsize=8.5)
    a2.set_xlabel("supply (V)")
    a2.set_xticks([1.6, 1.8, 2.0])
    a2.set_title("supply bench: 1.6, 1.8, 2.0 V at the corner's temp.", fontsize=8.5)
    fig.suptitle(title, fontsize=10)
    _footer(fig, d, f"The whole macro in ngspice, {d.netlist}, at each corner's process; f is the mean from the "
                    "end of the first whole period to the end of the run (the benches' figures). Dashed: 31.25 kHz.")
    fig.subplots_adjust(left=0.08, right=0.98, top=0.85, bottom=0.25, wspace=0.28)
    return fig, title


def _events(ax, times, delays, top):
    """A triangle at the end of the first whole period after each event, with its delay in us."""
    for t0, dt in zip(times, delays):
        x = t0 * 1e6 + dt
        ax.plot([x], [top + 0.12], "v", color="k", ms=4)
        ax.text(x, top + 0.25, f"{dt:.1f} us", ha="center", va="bottom", fontsize=6.5)


def draw_startup(d):
    title = "Start-up on transistors: clk, supply and pd against time (start-up bench)"
    fig = Figure(figsize=(7.6, 6.2))
    axes = fig.subplots(3, 2, sharex=True, sharey=True)
    for row, c in enumerate(CORNERS):
        s, p = d.startup[c], d.model[c]
        f = s["figs"]
        ax = axes[row][0]
        t, (clk, vdd, pd) = s["pd"]
        tu = [x * 1e6 for x in t]
        ax.plot(tu, vdd, color="0.6", lw=1.8, label="supply")
        ax.plot(tu, pd, color="#ff7f0e", lw=1.0, ls="--", label="pd")
        ax.plot(tu, clk, color=COLOURS[c], lw=0.7, label="clk")
        _events(ax, s["releases"], (f["pd1_us"], f["pd2_us"]), max(vdd))
        ax.set_ylabel(f"{_corner_name(c, p)}\nV", fontsize=7.5)
        ax = axes[row][1]
        t, (clk, vdd) = s["ramp"]
        tu = [x * 1e6 for x in t]
        ax.plot(tu, vdd, color="0.6", lw=1.8, label="supply")
        ax.plot(tu, clk, color=COLOURS[c], lw=0.7, label="clk")
        _events(ax, s["ramps"], (f["ramp1_us"], f["ramp2_us"]), max(vdd))
    tt = d.startup[CORNERS[0]]
    axes[0][0].set_title("supply on; pd released at {:.0f} us, pulsed, released at {:.0f} us".format(
        *(x * 1e6 for x in tt["releases"])), fontsize=8)
    axes[0][1].set_title("pd low; supply ramps at {:.0f} us, lost, ramps again at {:.0f} us".format(
        *(x * 1e6 for x in tt["ramps"])), fontsize=8)
    for row in axes:
        for ax in row:
            ax.set_ylim(-0.15, 2.75)
            ax.set_xlim(0, 250)
            _grid(ax)
    axes[0][0].legend(fontsize=7, frameon=False, loc="lower right", ncol=3, bbox_to_anchor=(2.06, 1.25))
    for ax in axes[-1]:
        ax.set_xlabel("time (us)")
    fig.suptitle(title, fontsize=10, x=0.01, ha="left")
    _footer(fig, d, f"The whole macro in ngspice at its default code, {d.netlist}, at each corner's process, "
                    "supply and temperature. A triangle marks the end of the first whole full-swing period "
                    "after each event, with its delay (the bench's figures).")
    fig.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.14, hspace=0.15, wspace=0.06)
    return fig, title


def draw_cal(d):
    title = "Calibration on the model: each search's final error and periods (cal bench, every corner)"
    fig = Figure(figsize=(7.6, 5.6))
    a1, a2 = fig.subplots(2, 1, sharex=True, height_ratios=(3, 2))
    a1.axhspan(-CAL_BAND_COUNTS, CAL_BAND_COUNTS, color="0.92", lw=0)
    handles, periods = [], []
    for k, c in enumerate(CORNERS):
        r = d.cal[c]
        cases, own = r["cases"], r["cases"][0]
        xs = [case_position(s["name"]) + (k - 1) * 0.06 for s in cases]
        a1.plot(xs[1:], [s["err_counts"] for s in cases[1:]], ".", ms=3, color=COLOURS[c])
        a1.plot([xs[0]], [own["err_counts"]], "o", ms=6, color=COLOURS[c])
        a2.plot(xs[1:], [s["iterations"] for s in cases[1:]], ".", ms=3, color=COLOURS[c])
        a2.plot([xs[0]], [own["iterations"]], "o", ms=6, color=COLOURS[c])
        for name, g in r["draws"].items():       # pass 2: each draw a short bar beside its case
            x = case_position(name) + (k - 1) * 0.06 + 0.12
            a1.plot([x] * len(g), [s["err_counts"] for s in g], "_", ms=5, mew=0.8, color=COLOURS[c])
            a2.plot([x] * len(g), [s["iterations"] for s in g], "_", ms=5, mew=0.8, color=COLOURS[c])
        every = cases + [s for g in r["draws"].values() for s in g]
        periods += [s["iterations"] for s in every]
        worst = max(every, key=lambda s: abs(s["err_counts"]))
        handles.append(Line2D([], [], ls="", marker="o", color=COLOURS[c], label=(
            f"{c}: own part {own['final']}, {own['err_counts']:+.2f} counts, {own['iterations']} periods; "
            f"largest of {len(every)} searches {worst['err_counts']:+.2f} counts ({worst['name']}), "
            f"most periods {r['iterations']}")))
    handles.append(Line2D([], [], ls="", marker="_", color="k", mew=0.8, label=(
        "pass 2: each of the " + str(d.cal[CORNERS[0]]["draws_each"]) + " draws of the pass's three worst "
        "cases at each corner (beside its case)")))
    for y in (-CAL_BAND_COUNTS, CAL_BAND_COUNTS):
        a1.axhline(y, color="0.3", lw=0.8, ls="--")
    a2.axhline(CAL_PERIODS_MAX, color="0.3", lw=0.8, ls="--")
    a1.set_ylabel("final error (counts)")
    a2.set_ylabel("periods to done")
    a2.set_ylim(min(periods + [CAL_PERIODS_MAX]) - 0.5, max(periods + [CAL_PERIODS_MAX]) + 0.5)
    a2.set_xticks(range(16))
    a2.set_xticklabels(["own"] + [str(x) for x in range(1, 16)])
    a2.set_xlabel("case: the corner's own part (own), or coarse boundary c (parts whose count at (c, 0) runs "
                  "1020 to 1056, left to right)", fontsize=7.5)
    for ax in (a1, a2):
        _grid(ax)
    fig.legend(handles=handles, fontsize=6.5, frameon=False, loc="upper center", bbox_to_anchor=(0.53, 0.955))
    fig.suptitle(title, fontsize=10)
    _footer(fig, d, "gt_cal (RTL) in Icarus around the model at each corner's block-run parameters, every search "
                    f"from reset (code {gm.DEFAULT_CODE}); pass 1 (dots): every case once; error: the model's "
                    "count at the final code less 1024; band: 5 counts; limit: 16 periods.")
    fig.subplots_adjust(left=0.09, right=0.99, top=0.8, bottom=0.17, hspace=0.08)
    return fig, title


def draw_cal_trace(d):
    title = "A calibration, period by period: gt_cal around the model, each corner's own part"
    fig = Figure(figsize=(7.6, 5.0))
    a1, a2 = fig.subplots(2, 1, sharex=True)
    a1.axhspan(1024 - CAL_BAND_COUNTS, 1024 + CAL_BAND_COUNTS, color="0.92", lw=0)
    for c in CORNERS:
        own = d.cal[c]["cases"][0]
        tr = own["trace"]
        n = list(range(1, len(tr) + 1))
        a1.plot(n, [x[2] for x in tr], "o-", ms=3, lw=0.8, color=COLOURS[c],
                label=f"{c}: final {own['final']}, true error {own['err_counts']:+.2f} counts")
        a1.plot([len(tr) + 1], [1024 + own["err_counts"]], "*", ms=9, color=COLOURS[c])
        a2.step(n + [len(tr) + 1], [x[0] * 128 + x[1] for x in tr] + [own["final"][0] * 128 + own["final"][1]],
                where="post", lw=1.0, color=COLOURS[c])
    a1.axhline(1024, color="0.3", lw=0.8, ls="--")
    a1.set_ylim(900, 1160)
    a1.set_ylabel("period (reference cycles)")
    a2.set_ylabel("code in force (c*128 + f)")
    a2.set_xlabel("period of the search (1-4 coarse bits, 5 settling, 6-11 fine bits 6..1, 12-16 walk); "
                  "star: the final code's true count", fontsize=7.5)
    a2.set_xticks(range(1, max(len(d.cal[c]["cases"][0]["trace"]) for c in CORNERS) + 2))
    for ax in (a1, a2):
        _grid(ax)
    a1.legend(fontsize=7, frameon=False, loc="upper right")
    fig.suptitle(title, fontsize=10)
    _footer(fig, d, "gt_cal (RTL) in Icarus around the model at each corner's block-run parameters, from reset "
                    f"(code {gm.DEFAULT_CODE}); each period's count carries the model's jitter (fixed seed) and "
                    "first-period error; counts outside 900-1160 are off the plot (coarse trials).")
    fig.subplots_adjust(left=0.1, right=0.99, top=0.9, bottom=0.17, hspace=0.08)
    return fig, title


DRAWERS = {"f_vs_code.png": draw_f_vs_code, "f_vs_temp_supply.png": draw_f_vs_temp_supply,
           "startup.png": draw_startup, "cal_searches.png": draw_cal, "cal_trace.png": draw_cal_trace}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw the datasheet's PNGs from a signoff run folder.")
    ap.add_argument("run", help="the run folder of signoff run signoff/gartick.toml (or a copy)")
    ap.add_argument("out", help="where the PNGs go (docs/datasheet)")
    ap.add_argument("--label", default=None, help="the run's name for the figures (sources commit, start time)")
    a = ap.parse_args(argv)
    try:
        d = collect(a.run, a.label)
        figs = {name: draw(d) for name, draw in DRAWERS.items()}
    except (PlotError, m.MeasureError) as exc:
        print(f"datasheet_plots: {exc}", file=sys.stderr)
        return 1
    os.makedirs(a.out, exist_ok=True)
    for name, (fig, title) in figs.items():
        path = os.path.join(a.out, name)
        write_png(fig, path, {"Title": title, "Description": f"Generated by tools/datasheet_plots.py from {d.label}",
                              "Software": f"tools/datasheet_plots.py (matplotlib {matplotlib.__version__})"})
        print(f"{path}: {os.path.getsize(path)} bytes")
    return 0


def write_png(fig, path, text):
    """The figure rendered at DPI, cut to a palette of PNG_COLOURS and written with its text chunks."""
    fig.set_dpi(DPI)
    canvas = FigureCanvasAgg(fig)
    canvas.draw()
    w, h = canvas.get_width_height()
    img = Image.frombuffer("RGBA", (w, h), canvas.buffer_rgba(), "raw", "RGBA", 0, 1).convert("RGB")
    info = PngImagePlugin.PngInfo()
    for k, v in text.items():
        info.add_text(k, v)
    img.quantize(colors=PNG_COLOURS).save(path, format="PNG", optimize=True, pnginfo=info)


if __name__ == "__main__":
    sys.exit(main())
