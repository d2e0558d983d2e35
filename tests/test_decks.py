"""gartick.decks: the pin driver's PWL (levels inverted by the kit gate, edges, flat steps) and bits."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from gartick import decks  # noqa: E402


def test_bits_lsb_first():
    assert decks.bits(6, 4) == [0, 1, 1, 0]
    assert decks.bits(127, 7) == [1] * 7


def test_pin_pwl_inverts_and_times_edges():
    line = decks.pin_pwl("pd", [(0, 1), (2e-6, 0)], 1.8).splitlines()[0]
    assert line == "Vin_pd in_pd 0 PWL(0 0.0 2e-06 0.0 2.01e-06 1.8)"


def test_pin_pwl_flat_steps_only_when_asked():
    pts = [(0, 0), (1e-6, 0), (3e-6, 1)]
    assert decks.pin_pwl("c0", pts, 1.0).splitlines()[0] == "Vin_c0 in_c0 0 PWL(0 1.0 3e-06 1.0 3.01e-06 0.0)"
    assert "1e-06 1.0 1.01e-06 1.0" in decks.pin_pwl("c0", pts, 1.0, flat_steps=True)


def test_env_missing_raises_given_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NOPE", raising=False)
    with pytest.raises(KeyError):
        decks.env("SIGNOFF_NOPE", KeyError)


def test_pin_dc_drives_the_inverse_through_the_kit_gate():
    from gartick import decks
    one = decks.pin_dc("c0", 1, 1.8).splitlines()
    zero = decks.pin_dc("f3", 0, 2.0).splitlines()
    assert one[0] == "Vin_c0 in_c0 0 DC 0.0"          # a 1 on the pin: the gate's input at vss
    assert zero[0] == "Vin_f3 in_f3 0 DC 2.0"         # a 0: the input at vdd
    assert len(one) == 5 and one[2].startswith("XP_c0 c0 g_c0 vdd vdd sky130_fd_pr__pfet_01v8")
