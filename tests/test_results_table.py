"""Known-answer tests of tools/results_table.py (the results table of README.md)."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("results_table", os.path.join(ROOT, "tools", "results_table.py"))
rt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rt)


def write(tmp_path, rows):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row |\n")
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")


def test_corners_apart_and_several_values_as_a_span(tmp_path, capsys):
    write(tmp_path, ["drift,tt,2.5,%,schematic", "drift,fast,4.0,%,schematic", "drift,slow,3.0,%,schematic",
                     "fine_step,tt temp=70,0.2,%,schematic", "fine_step,tt temp=0,0.1,%,schematic",
                     'reach,"x, 3sigma of 10 samples",30.9,kHz,schematic'])
    rows, order = rt.read(str(tmp_path))
    assert order == ["drift", "fine_step", "reach"]
    assert rows["drift"]["by"] == {"tt": [2.5], "fast": [4.0], "slow": [3.0]}
    assert rt.span(rows["fine_step"]["by"]["tt"]) == "0.1 to 0.2 (2)"      # least first, either order
    assert rt.main(["results_table.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| drift | % | 2.5 | 3 | 4 | - |" in out                      # tt, slow, fast in that order


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(SystemExit):
        rt.read(str(tmp_path / "none"))
    write(tmp_path, ["drift,tt,lots,%,schematic"])
    with pytest.raises(SystemExit):
        rt.read(str(tmp_path))


_spec2 = importlib.util.spec_from_file_location("samples_table", os.path.join(ROOT, "tools", "samples_table.py"))
st = importlib.util.module_from_spec(_spec2)
_spec2.loader.exec_module(st)


def test_samples_table_lines_up_each_sample(tmp_path, capsys):
    write(tmp_path, ["mc_reach_low,tt temp=70 vdd=1.6 sample 70002,20.5,kHz,schematic",
                     "mc_reach_low,tt temp=70 vdd=1.6 sample 70001,21.5,kHz,schematic",
                     "mc_reach_high,tt temp=70 vdd=1.6 sample 70001,55.0,kHz,schematic",
                     "mc_reach_low,slow temp=70 vdd=1.6 sample 70001,16.0,kHz,schematic"])
    t = st.samples(str(tmp_path), ["mc_reach_low", "mc_reach_high"])
    assert t[("tt", 70001)] == {"mc_reach_low": 21.5, "mc_reach_high": 55.0}
    assert t[("tt", 70002)] == {"mc_reach_low": 20.5}
    assert st.main(["samples_table.py", str(tmp_path), "mc_reach_low", "mc_reach_high"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[2] == "| slow | 70001 | 16 | - |"          # sorted by corner, then sample
    assert out[3] == "| tt | 70001 | 21.5 | 55 |"
    assert out[4] == "| tt | 70002 | 20.5 | - |"


def test_samples_table_fails_without_samples(tmp_path):
    write(tmp_path, ["drift,tt,2.5,%,schematic"])
    with pytest.raises(SystemExit):
        st.samples(str(tmp_path), ["drift"])


def test_a_layout_figure_goes_to_other(tmp_path, capsys):
    write(tmp_path, ["macro_area,the bounding box of gartick,34350.97,um2,layout"])
    assert rt.main(["results_table.py", str(tmp_path)]) == 0
    assert "| macro_area | um2 | - | - | - | layout: 3.435e+04 |" in capsys.readouterr().out
