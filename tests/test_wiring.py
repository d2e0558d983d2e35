"""The power bench wires the macro's blocks itself (to sense the restorer's supply apart): its wiring must
stay that of the top, spice/gartick.spice, under the bench's renaming of the top's ports and nets, with the
drawn routes' loads (gartick_wires) on the same nets, where the top has them drawn."""

import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# top's port or net -> the power bench's net
RENAME = {"vdd": "vddm", "vss": "0", "c1": "n_c1", "c2": "n_c2",
          **{f"coarse{i}": f"c{i}" for i in range(4)}, **{f"fine{i}": f"f{i}" for i in range(7)}}
# the one intended difference: the restorer's supply pin is on its own ammeter
OWN_SUPPLY = {"xrest": "vddr"}


def instances(text, subckt=None):
    """{instance name: (nets..., cell)} of the x lines, inside subckt if given, else at the top level."""
    out, inside = {}, subckt is None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        low = line.lower()
        if not line or line.startswith("*"):
            continue
        if low.startswith(".subckt"):
            inside = subckt is not None and line.split()[1] == subckt
            continue
        if low.startswith(".ends"):
            inside = subckt is None
            continue
        if inside and low.startswith("x"):
            words = line.split()
            if words[0].lower() in out:
                raise ValueError(f"instance {words[0]} twice")
            out[words[0].lower()] = tuple(words[1:])
    return out


def top_as_power(top):
    """The top's instances renamed to the power bench's nets, the restorer on its own supply."""
    out = {}
    for name, words in top.items():
        nets, cell = list(words[:-1]), words[-1]
        nets = [RENAME.get(n, n) for n in nets]
        if name in OWN_SUPPLY:
            nets[0] = OWN_SUPPLY[name]
        out[name] = tuple(nets) + (cell,)
    return out


def blocks(text):
    """The power bench's instances of the macro's blocks (its drivers and load are left out)."""
    return {k: v for k, v in instances(text).items()
            if v[-1].startswith("gt_") and v[-1] not in ("gt_pin", "gt_code", "gt_clkload")}


# gartick_wires' ports -> the top's nets (the routes' loads sit on these nets)
WIRES = ("vss c1 c2 rtop nref vbp vclk vclkb ichg q qb "
         "fine0 fine1 fine2 fine3 fine4 fine5 fine6").split()


def route_loads(text):
    """The nets of the bench's gartick_wires instances (one expected)."""
    return [v[:-1] for v in instances(text).values() if v[-1] == "gartick_wires"]


def read(path):
    with open(os.path.join(ROOT, path)) as fh:
        return fh.read()


def test_power_bench_wires_the_macro_as_the_top():
    top = instances(read("spice/gartick.spice"), "gartick")
    assert len(top) == 6          # the six blocks; the routes are drawn (layout/gartick.tcl)
    power = read("benches/power.sp")
    assert blocks(power) == top_as_power(top)
    # the routes' loads once, on the top's nets renamed
    assert route_loads(power) == [tuple(RENAME.get(n, n) for n in WIRES)]


def test_route_loads_on_a_wrong_net_are_seen():
    power = read("benches/power.sp").replace("vclk vclkb ichg q qb f0", "vclk vclkb ichg qb q f0")
    assert route_loads(power) != [tuple(RENAME.get(n, n) for n in WIRES)]


def test_a_swapped_net_is_seen():
    power = read("benches/power.sp").replace("xtcap  vddm 0 ichg q qb n_c1 n_c2", "xtcap  vddm 0 ichg qb q n_c1 n_c2")
    assert "ichg qb q" in power
    top = instances(read("spice/gartick.spice"), "gartick")
    assert blocks(power) != top_as_power(top)


def test_a_missing_block_is_seen():
    power = "\n".join(ln for ln in read("benches/power.sp").splitlines() if not ln.startswith("xcoarse"))
    top = instances(read("spice/gartick.spice"), "gartick")
    assert blocks(power) != top_as_power(top)


def test_an_instance_twice_fails():
    with pytest.raises(ValueError):
        instances("x1 a b c\nX1 a b d\n")
