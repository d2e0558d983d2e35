"""The parameter include of the oscillator's behavioural model (rtl/gartick_osc_params.svh), generated.

Usage: python3 tools/osc_params.py [--out rtl/gartick_osc_params.svh] [CORNER ...]   (default: tt slow fast)

Writes, for each corner, the model's parameter set (model/params/CORNER.json, read by the model's own
loader, which refuses a missing, unknown or garbled field), the default code (gt_cal's reset parameters,
gartick/defaults.py) and the start-up figures startup_pd and startup_ramp of the README's results table
(section Results: each corner's column of the rows `gartick | startup_pd` and `gartick | startup_ramp`),
with the run that the table names. A missing file, field, row, corner column, a figure that is not one
number, or a table without its run's sentence fails with the reason, and nothing is written.

Every number is written with Python's repr, so the include holds the JSON's doubles to the last bit.
"""

import argparse
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import gartick_model as gm  # noqa: E402
from gartick import defaults  # noqa: E402

CORNERS = ("tt", "slow", "fast")
OUT = os.path.join("rtl", "gartick_osc_params.svh")
README = "README.md"
START_ROWS = ("startup_pd", "startup_ramp")
# the sentence of the README's Results section that names the run of its table
RUN_RE = re.compile(r"Every figure below comes from one run:\s+`([^`]+)`\s+in a clean clone[^,]*?of\s+commit\s+"
                    r"([0-9a-f]{7,40}),\s+(\d{4}-\d{2}-\d{2})")


class OscParamsError(Exception):
    """An input that cannot give the include."""


def _cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def readme_figures(text, corners, rows=START_ROWS, config="gartick"):
    """({row: {corner: value}}, run) from the README's results table: each row's single number at each
    corner's column, and the run that the table names (command, commit, date)."""
    m = RUN_RE.search(text)
    if not m:
        raise OscParamsError("README: no sentence naming the results table's run")
    run = {"command": m.group(1), "commit": m.group(2), "date": m.group(3)}
    header, found = None, {}
    for line in text.splitlines():
        if not line.startswith("|"):
            continue
        cells = _cells(line)
        if cells[:2] == ["configuration", "row"]:
            header = cells
            continue
        if header is None or len(cells) != len(header) or cells[0] != config or cells[1] not in rows:
            continue
        if cells[1] in found:
            raise OscParamsError(f"README: row {config} | {cells[1]} twice")
        vals = {}
        for c in corners:
            if c not in header:
                raise OscParamsError(f"README: the results table has no column {c!r}")
            s = cells[header.index(c)]
            try:
                v = float(s)
            except ValueError:
                raise OscParamsError(f"README: {config} | {cells[1]} at {c}: not one number: {s!r}") from None
            if not v > 0:
                raise OscParamsError(f"README: {config} | {cells[1]} at {c}: not a positive time: {s!r}")
            vals[c] = v
        found[cells[1]] = vals
    missing = [r for r in rows if r not in found]
    if missing:
        raise OscParamsError(f"README: no row {config} | {', '.join(missing)} in the results table")
    return found, run


def _real(x):
    return repr(float(x))


def _chain(name, values, corners, comment):
    """A localparam real chosen by the corner's index: one line a corner."""
    w = max(len(_real(values[c])) for c in corners)
    lines = [f"localparam real {name} =  // {comment}"]
    for i, c in enumerate(corners):
        v = _real(values[c]).rjust(w)
        if i < len(corners) - 1:
            lines.append(f"    GT_CORNER_I == {i} ? {v} :  // {c}")
        else:
            lines.append(" " * len(f"    GT_CORNER_I == {i} ? ") + f"{v};   // {c}")
    return lines


def include(params, starts, run, code, corners, sources):
    """The text of the include."""
    out = [
        "// gartick_osc_params.svh: the parameter sets of the oscillator's behavioural model (rtl/gartick_osc.sv).",
        "// GENERATED: do not edit. Written by tools/osc_params.py (`make osc-model`) from:",
    ]
    for c in corners:
        out.append(f"//   {c}: {sources[c]}")
    out += [
        f"//   startup_pd and startup_ramp: the README's results table (section Results), the run `{run['command']}`",
        f"//     in a clean clone of commit {run['commit']}, {run['date']} (transistors, at the default code)",
        "//   the default code: gt_cal's reset parameters COARSE_RESET and FINE_RESET (gartick/defaults.py)",
        "// Included inside module gartick_osc, whose parameter CORNER picks a set; units in the names.",
        "",
        "localparam int GT_CORNER_I =",
    ]
    for i, c in enumerate(corners):
        out.append(f"    (CORNER == \"{c}\") ? {i} :")
    out.append("    -1;")
    out += [
        "if (GT_CORNER_I < 0) begin : g_no_corner",
        f"    $error(\"gartick_osc: CORNER names no parameter set ({', '.join(corners)})\");",
        "end",
        "",
        f"localparam int  DEFAULT_COARSE = {code[0]};",
        f"localparam int  DEFAULT_FINE   = {code[1]};",
        "",
    ]
    fields = [
        ("R_FIX_OHM", "r_fix_ohm", None, "R_eff at fine 127"),
        ("N_REF", "n_ref", None, "reference mirror's units"),
        ("UNITS_BASE", "units_base", None, "N0, the coarse bank's base units"),
        ("C_F", "c_f", None, "the capacitance the ramp charges to the trip"),
        ("TD_S", "td_s", None, "t_d,def: the delay a half period at the default code's fine setting"),
        ("V_RTOP_V", "v_rtop_v", None, "V(rtop): I_R = V(rtop) / R_eff"),
        ("TAU_UP_S", "tau_up_s", None, "bias loop's lag time, I_R rising"),
        ("TAU_DOWN_S", "tau_down_s", None, "bias loop's lag time, I_R falling"),
        ("Q_INJ_C", "q_inj_c", None, "charge the ramp loses per unit of ln(I_new / I_old)"),
        ("Q_OFF_C", "q_off_c", None, "charge per fine switch turned off, per unit of k"),
        ("Q_ON_C", "q_on_c", None, "charge per fine switch turned on, per unit of k"),
    ]
    for i in range(gm.N_FINE):
        fields.append((f"R_SEG_OHM_{i}", "r_seg_ohm", i, f"fine segment {i}"))
    for j in range(gm.N_COARSE):
        fields.append((f"UNITS_{j}", "units", j, f"coarse branch {j}'s units"))
    for name, attr, idx, comment in fields:
        vals = {}
        for c in corners:
            v = getattr(params[c], attr)
            vals[c] = v[idx] if idx is not None else v
        out += _chain(name, vals, corners, comment)
    for row in START_ROWS:
        vals = {c: starts[row][c] * 1e-6 for c in corners}
        out += _chain(row.upper() + "_S", vals, corners, f"{row} (README results table), in s")
    out += [
        "",
        "// the list fields by index",
        "function automatic real r_seg_ohm(input int i);",
        "    case (i)",
    ]
    out += [f"        {i}: return R_SEG_OHM_{i};" for i in range(gm.N_FINE)]
    out += ["        default: return 0.0;", "    endcase", "endfunction",
            "function automatic real units(input int j);", "    case (j)"]
    out += [f"        {j}: return UNITS_{j};" for j in range(gm.N_COARSE)]
    out += ["        default: return 0.0;", "    endcase", "endfunction", ""]
    return "\n".join(out)


def source_of(path):
    """A parameter set's origin, from its record: the command and date that made it."""
    with open(path) as fh:
        rec = json.load(fh).get("generated")
    rel = os.path.relpath(path, ROOT)
    if not isinstance(rec, dict):
        return f"{rel} (no generator's record)"
    return f"{rel} ({rec.get('command', 'command not recorded')}, {rec.get('date', 'date not recorded')})"


def generate(corners=CORNERS, root=ROOT):
    params, sources = {}, {}
    for c in corners:
        path = os.path.join(root, "model", "params", f"{c}.json")
        try:
            params[c] = gm.Params.from_json(path)
        except gm.ParamsError as exc:
            raise OscParamsError(str(exc)) from None
        if params[c].corner != c:
            raise OscParamsError(f"{path}: holds corner {params[c].corner!r}, not {c!r}")
        sources[c] = source_of(path)
    try:
        with open(os.path.join(root, README)) as fh:
            text = fh.read()
    except OSError as exc:
        raise OscParamsError(f"no README: {exc}") from None
    starts, run = readme_figures(text, corners)
    return include(params, starts, run, defaults.DEFAULT_CODE, corners, sources)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--out", default=os.path.join(ROOT, OUT))
    a = ap.parse_args(argv)
    try:
        text = generate(a.corners)
    except OscParamsError as exc:
        print(f"osc_params: {exc}", file=sys.stderr)
        return 1
    with open(a.out, "w") as fh:
        fh.write(text)
    print(f"osc_params: wrote {os.path.relpath(a.out)} ({', '.join(a.corners)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
