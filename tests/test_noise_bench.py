"""The noise bench's script (benches/noise.py): the corner's code, the deck it writes, the figures it reads,
the check of the committed parameter set against the deck; and the model's nearest code."""

import importlib.util
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, ROOT)

import gartick_model as gm  # noqa: E402

_spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
nb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(nb)


from test_model import simple  # noqa: E402  (the model tests' round-number parameter set)


def test_nearest_code_known_answer():
    p = simple()
    code = gm.nearest_code(p)
    dist = abs(gm.f_hz(p, *code) - 31250.0)
    # no code lies nearer, and a target at a code's own frequency gives that code
    assert all(abs(gm.f_hz(p, c, f) - 31250.0) >= dist for c in range(16) for f in range(128))
    assert gm.nearest_code(p, gm.f_hz(p, 9, 17)) == (9, 17)
    assert gm.nearest_code(p, 1.0) == (0, 0) and gm.nearest_code(p, 1e9) == (15, 127)
    for bad in (0, -5.0, True, "31250"):
        with pytest.raises(ValueError):
            gm.nearest_code(p, bad)


def write(tmp_path, p, name):
    p.to_json(str(tmp_path / name))
    return str(tmp_path)


def test_corner_code_takes_the_corners_set(tmp_path):
    p = simple(corner="slow", vdd_v=1.6, temp_c=0.0)
    d = write(tmp_path, p, "slow.json")
    got, code = nb.corner_code(d, "slow", 1.6, 0)
    assert code == gm.nearest_code(p) and got.corner == "slow"


def test_corner_code_refuses_a_missing_foreign_or_garbled_set(tmp_path):
    d = write(tmp_path, simple(corner="tt"), "fast.json")          # the file of fast holds tt
    with pytest.raises(nb.NoiseError):
        nb.corner_code(d, "fast", 1.8, 27)
    with pytest.raises(nb.NoiseError):
        nb.corner_code(d, "slow", 1.6, 0)                            # no file
    write(tmp_path, simple(), "tt.json")
    with pytest.raises(nb.NoiseError):
        nb.corner_code(d, "tt", 2.0, 70)                             # made at another supply
    with open(tmp_path / "tt.json") as fh:
        rec = json.load(fh)
    del rec["c_f"]
    with open(tmp_path / "tt.json", "w") as fh:
        json.dump(rec, fh)
    with pytest.raises(gm.ParamsError):
        nb.corner_code(d, "tt", 1.8, 27)


def test_committed_sets_give_a_code_near_the_target():
    for c in ("tt", "slow", "fast"):
        p = gm.Params.from_json(os.path.join(ROOT, "model", "params", f"{c}.json"))
        code = gm.nearest_code(p)
        assert abs(gm.f_hz(p, *code) / 31250 - 1) < 0.002, c          # within a fine LSB or so


def test_deck_text_puts_the_code_header_and_root():
    tpl = "Title line\n.include $ROOT/benches/lib/drive.spice\nX1 a b gt_code ca={code_c} fa={code_f}\n.end\n"
    out = nb.deck_text(tpl, (3, 77), "/h/header.spice", "/n/cells.spice", "/r").splitlines()
    assert out[0] == "Title line"
    assert out[1:4] == [".include /h/header.spice", ".include /n/cells.spice", ".param code_c=3 code_f=77"]
    assert out[4] == ".include /r/benches/lib/drive.spice"
    assert "{code_c}" in out[5]


def test_deck_text_refuses_a_template_without_title_or_code():
    with pytest.raises(nb.NoiseError):
        nb.deck_text("* comment first\nX1 ca={code_c} fa={code_f}\n", (1, 1), "h", "n", "r")
    with pytest.raises(nb.NoiseError):
        nb.deck_text("Title\nX1 ca={coarse_def} fa={fine_def}\n", (1, 1), "h", "n", "r")
    with pytest.raises(nb.NoiseError):
        nb.deck_text("", (1, 1), "h", "n", "r")


def test_the_projects_deck_takes_the_code():
    with open(nb.DECK) as fh:
        text = fh.read()
    nb.deck_text(text, (4, 91), "h", "n", "r")
    assert "coarse_def" not in text and "fine_def" not in text


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
fc_method = 1
jitter_ns = 27.5
comp_ns = 23.5
ramp_ns = 13.9
reset_ns = 3.26
ichg_na = 29.18
ceff_pf = 1.0886
"""


def test_read_figures_known_answer():
    figs = nb.read_figures(LOG)
    assert figs["jitter_ns"] == 27.5 and figs["fc_method"] == 1 and figs["ceff_pf"] == 1.0886
    assert "TEMP" not in figs


def test_read_figures_fails_on_an_error_or_a_missing_figure():
    with pytest.raises(nb.NoiseError):
        nb.read_figures(LOG + "error: no trip point within 40 runs\n")
    with pytest.raises(nb.NoiseError):
        nb.read_figures(LOG.replace("jitter_ns = 27.5\n", ""))
    with pytest.raises(nb.NoiseError):
        nb.read_figures("")


def test_gaps_known_answer():
    p = simple()
    code = (4, 91)
    slope = gm.i_chg_a(p, *code) / p.c_node_f
    jit = gm.jitter_rms_s(p, *code)
    figs = {"ichg_na": slope * 1.02 * 1e-12 * 1e9, "ceff_pf": 1.0, "jitter_ns": jit * 0.9 * 1e9}
    sg, jg = nb.gaps_pct(p, code, figs)
    assert sg == pytest.approx(2.0, abs=1e-9) and jg == pytest.approx(-10.0, abs=1e-9)
