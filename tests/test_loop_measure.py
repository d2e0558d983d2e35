"""Known-answer tests of the loop bench's measurement (benches/loop.sp): its return-ratio lines, taken from the
bench as they stand, run by ngspice on loops of known return ratio, cut and probed as the bench cuts the
bias loop (Vz from b to a, Iz into b; a the driving side, b the load)."""
import cmath
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "loop.sp")

# The measurement: from the voltage injection's first line up to (not including) the printed unity gain
FIRST, LAST = "* run 1: voltage injection", "let ugfk"


def measurement_lines(bench=BENCH):
    lines = open(bench).read().splitlines()
    i = [k for k, x in enumerate(lines) if x.strip() == FIRST]
    j = [k for k, x in enumerate(lines) if x.strip().startswith(LAST)]
    if len(i) != 1 or len(j) != 1 or j[0] <= i[0]:
        raise ValueError(f"{bench}: the lines from '{FIRST}' to '{LAST}' are not found once, in order")
    return lines[i[0]:j[0]]


def loop_deck(gm, rx, gx, cx, ro, rl, cl):
    """An inverting transconductor gm (S) from node in into x (rx, cx to ground, and a conductance gx of
    its own from x back into x: negative gx puts the open loop's pole in the right half plane), an ideal
    buffer with output resistance ro, cut there (a), then rl and cl back to the transconductor's input."""
    return "\n".join([
        "* known loop",
        f"Gm x 0 in 0 {gm}",
        f"Rx x 0 {rx}",
        f"Gx x 0 x 0 {gx}",
        f"Cx x 0 {cx}",
        "Ebuf y 0 x 0 1",
        f"Ro y a {ro}",
        "Vz b a DC 0 AC 1",
        "Iz 0 b DC 0 AC 0",
        f"Rl b in {rl}",
        f"Cl in 0 {cl}",
        ".control",
        *measurement_lines(),
        'echo "pm_deg = $&pm"',
        ".endc",
        ".end",
    ])


def run(tmp_path, **loop):
    """ngspice's output for the known loop's deck."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "known_loop.sp"
    deck.write_text(loop_deck(**loop) + "\n")
    return subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=60,
                          cwd=tmp_path).stdout


def figure(out, name):
    """The one printed `name = value` as a number; None where it is missing, repeated or not a number."""
    hits = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", out, re.M)
    if len(hits) != 1:
        return None
    try:
        return float(hits[0])
    except ValueError:
        return None


def run_pm(tmp_path, **loop):
    return figure(run(tmp_path, **loop), "pm_deg")


def exact_pm(gm, rx, gx, cx, ro, rl, cl):
    """The same loop on paper: T(s) = gm / (1/rx + gx + s cx) / (1 + s (ro + rl) cl); the phase margin is the
    distance of T's phase at |T| = 1 from -180 degrees, in (-180, 180]."""
    def t(f):
        s = 2j * math.pi * f
        return gm / (1 / rx + gx + s * cx) / (1 + s * (ro + rl) * cl)
    lo, hi = 1.0, 1e8
    assert abs(t(lo)) > 1 > abs(t(hi))
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t(mid)) > 1 else (lo, mid)
    pm = 180 + math.degrees(cmath.phase(t(lo)))
    return (pm + 180) % 360 - 180


KNOWN = dict(gm=1e-6, rx=10e6, gx=0, cx=1e-12, ro=1e6, rl=10e6, cl=1e-12)   # T = 10/((1 + s 10us)(1 + s 11us))


def test_known_loop_margin(tmp_path):
    assert exact_pm(**KNOWN) == pytest.approx(36.9, abs=0.05)
    assert run_pm(tmp_path, **KNOWN) == pytest.approx(36.9, abs=0.5)


def test_twice_the_gain_has_less_margin(tmp_path):
    loop = dict(KNOWN, gm=2e-6)                       # T(0) = 20
    want = exact_pm(**loop)
    assert want == pytest.approx(25.9, abs=0.1)
    assert run_pm(tmp_path, **loop) == pytest.approx(want, abs=0.5)


def test_negative_dc_return_ratio_with_a_right_half_plane_pole(tmp_path):
    # as in the bias loop: T(0) = -10 (x's own conductance -0.2 uS against rx's 0.1 uS), one open-loop pole
    # in the right half plane at 1/(10 us), the other at 1/(2 us): the closed loop is stable
    loop = dict(KNOWN, gx=-0.2e-6, ro=1e6, rl=1e6)
    want = exact_pm(**loop)
    assert want == pytest.approx(29.7, abs=0.1)
    assert run_pm(tmp_path, **loop) == pytest.approx(want, abs=0.5)


def test_no_unity_gain_gives_no_margin(tmp_path):
    # T(0) = 0.5: the return ratio is read (t0), |T| never crosses 1, and no margin may be printed
    out = run(tmp_path, **dict(KNOWN, gm=0.05e-6))
    assert figure(out, "t0") == pytest.approx(0.5, rel=1e-3)
    assert figure(out, "pm_deg") is None


def test_measurement_lines_must_be_found(tmp_path):
    garbled = tmp_path / "loop.sp"
    garbled.write_text(open(BENCH).read().replace(FIRST, "* run one"))
    with pytest.raises(ValueError):
        measurement_lines(str(garbled))
