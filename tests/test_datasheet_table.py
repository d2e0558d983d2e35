"""Known-answer tests of tools/datasheet_table.py (the datasheet's table of rows)."""
import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
_spec = importlib.util.spec_from_file_location("datasheet_table", os.path.join(ROOT, "tools", "datasheet_table.py"))
dt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dt)


def setup(tmp_path, monkeypatch, values):
    monkeypatch.setattr(dt, "ROOT", str(tmp_path))
    (tmp_path / "lim.toml").write_text('kind = "models"\n[[spec]]\nname = "drift"\nfigure = "drift.max_pct"\n'
                                       'max = 8\nunit = "%"\n')
    (tmp_path / "cfg.toml").write_text('include = "lim.toml"\n[[spec]]\nname = "agree"\nfigure = "model.agree_pct"\n'
                                       'max = 1.5\nunit = "%"\n[[spec]]\nname = "jit"\nfigure = "noise.j"\n'
                                       'max = 64\nunit = "ns"\nstretch = true\n')
    run = tmp_path / "run" / "spec"
    run.mkdir(parents=True)
    (run / "table.md").write_text("| Row |\n")
    (run / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    return f"cfg.toml:{tmp_path / 'run'}"


def test_rows_limits_corners_and_sources(tmp_path, monkeypatch):
    pair = setup(tmp_path, monkeypatch, ["drift,fast,4.0,%,schematic", "drift,tt,2.5,%,schematic",
                                         "agree,slow,0.2,%,schematic"])
    text = dt.table("a run", [tuple(pair.split(":", 1))])
    lines = text.splitlines()
    # the included file's rows first, corners as tt, slow, fast whatever the order of the values
    assert lines[4].startswith("| drift | at most 8 | % | 2.5 | - | 4 | transistors")
    assert "| agree | at most 1.5 | % | - | 0.2 | - | model from block runs" in lines[5]
    assert "| jit (stretch) | at most 64 | ns | not measured | not measured | not measured |" in lines[6]


def test_into_replaces_between_marks(tmp_path, monkeypatch):
    f = tmp_path / "sheet.md"
    f.write_text(f"head\n{dt.BEGIN}\nold\n{dt.END}\ntail\n")
    dt.into(str(f), "new 1\nnew 2\n")
    assert f.read_text() == f"head\n{dt.BEGIN}\nnew 1\nnew 2\n{dt.END}\ntail\n"
    f.write_text(f"head\n{dt.END}\n{dt.BEGIN}\n")
    with pytest.raises(SystemExit):
        dt.into(str(f), "x")


def test_missing_config_or_run_fails(tmp_path, monkeypatch):
    pair = setup(tmp_path, monkeypatch, ["drift,tt,2.5,%,schematic"])
    with pytest.raises(SystemExit):
        dt.table("a run", [("none.toml", pair.split(":", 1)[1])])
    with pytest.raises(SystemExit):
        dt.table("a run", [("cfg.toml", str(tmp_path / "norun"))])
    assert dt.main(["datasheet_table.py", "label"]) == 2


def test_source_names_the_drawn_blocks(tmp_path, monkeypatch):
    pair = setup(tmp_path, monkeypatch, ["drift,tt,2.5,%,schematic"])
    cfg = tmp_path / "cfg.toml"
    base = cfg.read_text()
    assert "| transistors (schematic) | drift |" in dt.table("a run", [tuple(pair.split(":", 1))])
    cfg.write_text(base + '[[cell]]\nname = "gt_tcap"\nlayout = "a.gds"\n')
    assert "| transistors (gt_tcap extracted, other blocks schematic) | drift |" in \
        dt.table("a run", [tuple(pair.split(":", 1))])
    cfg.write_text(base + '[[cell]]\nname = "gt_tcap"\nlayout = "a.gds"\n[[cell]]\nname = "gt_core"\n'
                   'layout = "b.gds"\n[[cell]]\nname = "gt_x"\nlayout = ""\n[[cell]]\nname = "gt_bias"\n'
                   'layout = "c.gds"\n')
    assert "| transistors (gt_tcap, gt_core and gt_bias extracted, other blocks schematic) | drift |" in \
        dt.table("a run", [tuple(pair.split(":", 1))])
    # an analog configuration's own cell
    assert dt.source({"figure": "core.td_us"}, "gt_core") == "transistors, gt_core extracted"
