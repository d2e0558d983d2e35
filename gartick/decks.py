"""Pieces of the command benches' ngspice decks (benches/trim.py, model/blocks.py): signoff's environment,
a code's bits, and a pin driven as the chip's always-on logic drives it."""

import os


def env(name, error=RuntimeError):
    """A variable of signoff's environment; raises `error` when it is unset or empty."""
    v = os.environ.get(name)
    if not v:
        raise error(f"{name} is not set: run this through signoff")
    return v


def bits(code, n):
    """The n low bits of code, LSB first."""
    return [(code >> i) & 1 for i in range(n)]


def pin_pwl(pin, points, vdd, edge=10e-9, flat_steps=False):
    """A pin from the always-on logic: a kit CMOS gate on the macro's supply whose input is a PWL through
    1 kOhm with `edge` edges. points: [(time, logic value)], the first at t = 0. The gate inverts, so the
    input sits at vdd for a 0. A point that keeps the level writes a flat step only with flat_steps
    (the trim search's decks keep them: their PWL breakpoints steer the time step)."""
    pwl = []
    for k, (t, val) in enumerate(points):
        level = (1 - val) * vdd
        if k == 0:
            pwl.append(f"0 {level}")
        else:
            prev = (1 - points[k - 1][1]) * vdd
            if flat_steps or prev != level:
                pwl.append(f"{t:.9g} {prev} {t + edge:.9g} {level}")
    return "\n".join([
        f"Vin_{pin} in_{pin} 0 PWL({' '.join(pwl)})",
        f"Rin_{pin} in_{pin} g_{pin} 1k",
        f"XP_{pin} {pin} g_{pin} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"XN_{pin} {pin} g_{pin} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"Cw_{pin} {pin} 0 5f",
    ])


def pin_dc(pin, value, vdd):
    """A code or pd pin from the always-on logic at a DC logic value, as pin_pwl draws it; its input source
    Vin_<pin> is altered between operating points (the kit gate inverts: the input is at vdd for a 0)."""
    return "\n".join([
        f"Vin_{pin} in_{pin} 0 DC {(1 - value) * vdd}",
        f"Rin_{pin} in_{pin} g_{pin} 1k",
        f"XP_{pin} {pin} g_{pin} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"XN_{pin} {pin} g_{pin} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"Cw_{pin} {pin} 0 5f",
    ])
