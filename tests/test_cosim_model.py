"""The cosim run against the model (tools/cosim_model.py): known answers on the committed tt parameter set,
and a missing or garbled trials file, which must fail."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("cosim_model", os.path.join(ROOT, "tools", "cosim_model.py"))
cm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cm)
model = cm.load_model(os.path.join(ROOT, "model", "gartick_model.py"))
P = model.Params.from_json(os.path.join(ROOT, "model", "params", "tt.json"))


def write(tmp_path, lines):
    head = "# period, its rising edge (us), length (us), count (32 MHz cycles), code on the pins at its middle\n"
    (tmp_path / "cosim_trials.txt").write_text(head + "\n".join(lines) + "\n")


def test_known_answer_first_and_settled_periods(tmp_path, capsys):
    settled = model.period_s(P, 6, 14) * 32e6
    first = model.first_period_s(P, cm.RESET_CODE, (8, 0), 0.1e-6) * 32e6
    write(tmp_path, [f"1 70.0 29.0 {first + 2.0:.4f} 8 0", f"2 99.0 36.0 {model.period_s(P, 8, 0) * 32e6:.4f} 8 0",
                     f"3 135.0 32.0 {model.first_period_s(P, (8, 0), (6, 14), 0.1e-6) * 32e6:.4f} 6 14",
                     f"4 167.0 32.0 {settled - 1.5:.4f} 6 14"])
    rows = cm.compare(model, P, cm.read_trials(tmp_path / "cosim_trials.txt"))
    assert [r[4] for r in rows] == [True, False, True, False]          # a step at the first and third edges
    assert rows[0][2] - rows[0][3] == pytest.approx(2.0, abs=1e-3)     # transistors 2 counts long
    assert rows[1][2] - rows[1][3] == pytest.approx(0.0, abs=1e-3)
    assert rows[3][2] - rows[3][3] == pytest.approx(-1.5, abs=1e-3)    # and 1.5 short: the sign kept
    assert cm.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| 4 | (6,14) |" in out and "+2.00 |" in out and "-1.50 |" in out
    assert f"final code (6, 14): model's error {model.count_error(P, 6, 14):+.2f}" in out


def test_nearest_is_the_least_error_over_all_codes():
    c, f = cm.nearest(model, P)
    e = abs(model.count_error(P, c, f))
    assert all(e <= abs(model.count_error(P, cc, ff)) for cc in range(16) for ff in range(128))


def test_missing_or_garbled_trials_fail(tmp_path, capsys):
    assert cm.main([str(tmp_path)]) == 1                                # no file
    write(tmp_path, ["1 70.0 29.0 925.0 8 0", "2 99.0 36.0 garbled 4 0"])
    assert cm.main([str(tmp_path)]) == 1
    write(tmp_path, ["1 70.0 29.0 925.0 8 0", "3 99.0 36.0 1175.0 4 0"])     # a period missing
    assert cm.main([str(tmp_path)]) == 1
    write(tmp_path, ["1 70.0 29.0 925.0 16 0"])                          # no such code
    assert cm.main([str(tmp_path)]) == 1
    write(tmp_path, [])
    assert cm.main([str(tmp_path)]) == 1
    assert "cosim_model:" in capsys.readouterr().err
