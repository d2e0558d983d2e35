"""Write the committed parameter sets model/params/CORNER.json from a run of the model bench.

Usage: python3 model/write_params.py [--corners C1,C2,..] RUN_FOLDER COMMAND...
  --corners:  the corners to write (default tt,slow,fast); the others' files are left as they are
  RUN_FOLDER: the --out folder of `signoff sim CONFIG model --corner tt,slow,fast --out RUN_FOLDER`
  COMMAND:    the command line that made the run, recorded in each file

Each corner's params.json (written by benches/model.py into its run folder, with the run's record: date,
netlist, the transistors' frequencies at the fit's and the check's codes, agree_pct) is read back through
gartick_model.Params.from_json (a missing or garbled field fails) and written to model/params/CORNER.json
with the generator's record added. A corner whose run left no parameter set fails: nothing is written.
"""

import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import gartick_model as gm  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def collect(run_folder, corners=CORNERS):
    """{corner: (Params, the run's record)} from a model bench run folder; raises on any missing corner."""
    out = {}
    for c in corners:
        path = os.path.join(run_folder, "spec", "model", c, "params.json")
        p = gm.Params.from_json(path)
        if p.corner != c:
            raise gm.ParamsError(f"{path}: holds corner {p.corner!r}, not {c!r}")
        with open(path) as fh:
            rec = json.load(fh).get("generated")
        if not isinstance(rec, dict):
            raise gm.ParamsError(f"{path}: no record of the run that made it")
        out[c] = (p, rec)
    return out


def main(argv):
    argv = list(argv)
    corners = CORNERS
    if len(argv) > 2 and argv[1] == "--corners":
        corners = tuple(c for c in argv[2].split(",") if c)
        del argv[1:3]
        if not corners or any(c not in CORNERS for c in corners):
            print(f"--corners: expected some of {','.join(CORNERS)}", file=sys.stderr)
            return 2
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, command = argv[1], " ".join(argv[2:])
    sets = collect(run, corners)
    os.makedirs(os.path.join(HERE, "params"), exist_ok=True)
    for c, (p, rec) in sets.items():
        record = {"note": "generated: do not edit; made by the model bench's block runs at this corner",
                  "written_by": "model/write_params.py", "command": command, **rec}
        p.to_json(os.path.join(HERE, "params", f"{c}.json"), generated=record)
        print(f"model/params/{c}.json: agree_pct {rec.get('agree_pct')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
