"""The default code has one source (gt_cal's reset parameters); the SPICE benches' literal and every Python
user agree with it, and the reader fails on a file without the parameters."""

import os
import re

import pytest

from gartick import defaults

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_reads_the_rtl_parameters(tmp_path):
    f = tmp_path / "x.sv"
    f.write_text("module x #(\n  parameter logic [3:0]  COARSE_RESET = 4'd9,\n"
                 "  parameter logic [6:0]  FINE_RESET   = 7'd3\n) ();\nendmodule\n")
    assert defaults.default_code(str(f)) == (9, 3)


def test_missing_parameter_fails(tmp_path):
    f = tmp_path / "x.sv"
    f.write_text("module x #(parameter logic [3:0] COARSE_RESET = 4'd9) ();\nendmodule\n")
    with pytest.raises(defaults.DefaultsError):
        defaults.default_code(str(f))


def test_spice_literal_agrees():
    text = open(os.path.join(ROOT, "benches", "lib", "drive.spice")).read()
    m = re.search(r"^\.param coarse_def=(\d+) fine_def=(\d+)", text, re.M)
    assert m, "drive.spice has no .param coarse_def fine_def line"
    assert (int(m.group(1)), int(m.group(2))) == defaults.DEFAULT_CODE


def test_python_users_agree():
    import importlib.util
    import sys
    sys.path.insert(0, ROOT)
    for path, name in (("model/gartick_model.py", "DEFAULT_CODE"), ("tools/cosim_model.py", "RESET_CODE"),
                       ("benches/figures.py", "COSIM_RESET_CODE")):
        spec = importlib.util.spec_from_file_location("m_" + name.lower(), os.path.join(ROOT, path))
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        assert getattr(mod, name) == defaults.DEFAULT_CODE, path
    text = open(os.path.join(ROOT, "tests", "logic", "drive.py")).read()
    assert "RESET_CODE = DEFAULT_CODE" in text


def _step_states_tool():
    import importlib.util
    spec = importlib.util.spec_from_file_location("step_states", os.path.join(ROOT, "tools", "step_states.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_step_table_is_its_generators_output():
    # the step bench's table starts at the default code: it is regenerated when that moves
    committed = open(os.path.join(ROOT, "benches", "lib", "step.states")).read()
    assert committed == _step_states_tool().table(), \
        "benches/lib/step.states differs from tools/step_states.py's output: regenerate it"

