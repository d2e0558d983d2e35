"""The full-linearity report (model/linearity.py): known answers on round-number parameter sets, the
worst picked in either order, and a missing or garbled parameter set that must fail."""

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import linearity as lin  # noqa: E402
from test_model import simple  # noqa: E402

U = 34e3


def test_binary_segments_are_linear():
    p = simple()
    dnl, inl = lin.dnl_inl(p)
    assert max(abs(x) for x in dnl) < 1e-9 and max(abs(x) for x in inl) < 1e-9
    assert lin.nonmonotonic(lin.table(p)) == []


def test_msb_segment_half_again_too_long():
    # bit 6 is 1.5 x 64 units: the step 63 -> 64 shortens R by 96 - 63 = 33 units; the LSB is
    # (127 + 32) / 127 units, so DNL(63) = 33 * 127 / 159 - 1 = 25.36
    p = simple(r_seg_ohm=[U * 2 ** i for i in range(6)] + [U * 96])
    dnl, inl = lin.dnl_inl(p)
    assert dnl[63] == pytest.approx(33 * 127 / 159 - 1, rel=1e-9)
    assert max(range(127), key=lambda n: abs(dnl[n])) == 63
    assert inl[0] == pytest.approx(0, abs=1e-9) and inl[127] == pytest.approx(0, abs=1e-9)


def test_msb_segment_short_is_not_monotonic():
    # bit 6 is half its weight: 63 -> 64 lengthens R (32 - 63 units), f falls at every coarse code
    p = simple(r_seg_ohm=[U * 2 ** i for i in range(6)] + [U * 32])
    bad = lin.nonmonotonic(lin.table(p))
    assert bad == [(c, 63) for c in range(16)]


def test_worst_step_either_order():
    lo_first = [[1.0, 1.01, 1.012], [1.0, 1.001, 1.002]]
    hi_first = [[1.0, 1.001, 1.002], [1.0, 1.002, 1.022]]
    s, code = lin.worst_step(lo_first)
    assert s == pytest.approx(0.01) and code == (0, 0)
    s, code = lin.worst_step(hi_first)
    assert s == pytest.approx(0.02 / 1.002) and code == (1, 1)
    with pytest.raises(ValueError):
        lin.worst_step(lo_first, 5.0, 6.0)


def test_nearest_worst_on_a_ladder():
    # codes on a geometric ladder of ratio 1.004 from 20 kHz: the worst target lies midway, about
    # 0.2 % (a factor 2 off would read 0.4 or 0.1)
    f = [[20e3 * 1.004 ** (128 * c + n) for n in range(128)] for c in range(2)]
    worst, at = lin.nearest_worst(f, 25e3, 40e3, step=1e-5)
    assert worst == pytest.approx(0.002, rel=0.01)
    assert 25e3 <= at <= 40e3


def test_nearest_worst_needs_the_target_in_reach():
    f = [[40e3 + n for n in range(128)]]
    with pytest.raises(ValueError):
        lin.nearest_worst(f)


def test_overlap_sign():
    f = [[1.0] * 127 + [1.1]] + [[1.05] * 128] + [[1.2] * 128]
    ov = lin.overlaps(f + [[2.0] * 128] * 13)
    assert ov[0] == pytest.approx(1024 * (1.1 / 1.05 - 1))
    assert ov[1] < 0


def test_committed_sets_report():
    paths = [os.path.join(ROOT, "model", "params", f"{c}.json") for c in ("tt", "slow", "fast")]
    text, fig = lin.report(paths)
    assert "| tt (" in text and len(fig) == 3
    assert all(g["nonmonotonic"] == 0 for g in fig)


def test_missing_and_garbled_sets_fail(tmp_path, capsys):
    assert lin.main(["linearity", str(tmp_path / "none.json")]) == 1
    d = json.load(open(os.path.join(ROOT, "model", "params", "tt.json")))
    d["c_f"] = "one picofarad"
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(d))
    assert lin.main(["linearity", str(bad)]) == 1
    assert lin.main(["linearity"]) == 2
