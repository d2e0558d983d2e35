"""The Gartick model: frequency against trim code, the first period after a code step, period jitter.

Plain Python 3.11 (no package beyond the standard library). Every parameter comes from a block run at one
corner (model/blocks.py); the equations (Gartick architecture, Principle):

    half period     T_half(c, f) = R_eff(f) C / k(c) + t_d(f)
    frequency       f_hz(c, f)  = 1 / (2 T_half) = k / (2 R_eff C + 2 k t_d)
    delay           t_d(f)      = t_d,def R_eff(f) / R_eff(f_def)
    fine trim       R_eff(f)    = R_fix + sum over bits i of (1 - b_i) R_seg[i]
                    (a bit at 1 shorts its segment; R_seg[i] is the segment less its on switch, as measured)
    coarse trim     k(c)        = (N0 + sum over bits j of b_j N_j) / N_ref
                    (N0 the base's units, N_j branch j's units, N_ref the reference mirror's 12 units)

R_eff = V(rtop) / I_R is the bias loop's resistance, k = I_chg / I_R the charge current over the bias
current, C the capacitance that the ramp charges to the trip (the timing node's, with the trip's offset
from V(rtop) folded in: that offset moves with the slope as the ramp time does), t_d what stays of a half
period at every slope (comparator, latch, restorer and switches). The delay is charge moved by currents
mirrored from I_R (the comparator's references, the restorer's tails), so it scales with 1 / I_R, i.e.
with R_eff: t_d,def is its value at the default code's fine setting. (Block runs at tt: a delay fixed over
the fine codes put the model 0.7 % fast at fine 0 and 0.95 % slow at fine 127; a least-squares fit of
t_0 + R_eff c_d to five transistor periods gave t_0 = 48 ns of a 1.12 us delay.)

First period after a code step (the step bench's figure: the period from the rising edge of clk before
the step to the next, against the settled period of the new code), three terms, each in seconds, added
to the new code's settled period:

    lateness        (1 - I_old / I_new) t_e          the ramp ran t_e at the old charge current
    bias-loop lag   (1 - I_R,old / I_R,new) tau      the charge current follows a fine step with the bias
                                                     loop's lag time tau (rising and falling apart)
    charge inject.  q_inj ln(I_new / I_old) / I_new  the charge path's node moves with the current, and
                                                     takes its charge from the ramp
    switch kick     (n_off q_off + n_on q_on) / I_R,new   each fine switch that turns off (on) kicks the
                                                     bias loop, and the charge current carries the kick
                                                     (k times a charge per switch; measured with the
                                                     bits skewed 3 ns apart, as the step bench's routes)

with I = k I_R the charge current and I_R = V(rtop) / R_eff (V(rtop) taken as constant: it moves by about
1 % over the whole fine range). The step lands t_e after a rising edge, inside the first half period.

Period jitter (the noise bench's method: each term for a period, two half periods, added in power):

    comparator      sqrt(2) v_n / slope              v_n: the comparator's rms noise at its trip,
                                                     referred to the sense gate; slope = I_chg / C_node
    charge current  sqrt(S_i T / 2) / I_chg          S_i: the charge current's noise density (one-sided,
                                                     white over the period's band), T the period
    reset           sqrt(2 k T_K / C_node) / slope   kT/C left as each discharge switch opens
"""

import dataclasses
import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gartick import defaults  # noqa: E402

K_BOLTZMANN = 1.380649e-23
F_REF_HZ = 32e6
N_FINE = 7
N_COARSE = 4
DEFAULT_CODE = defaults.DEFAULT_CODE   # the reset value of the code register (its source: rtl/gt_cal.sv)
DESIGN_UNITS = (1.0, 2.0, 4.0, 8.0)   # the plan's coarse branches (gt_coarse)
DESIGN_BASE = 11.0                    # the plan's base units (N0)


class ParamsError(ValueError):
    """A parameter set that is missing a field, or holds a garbled one."""


@dataclasses.dataclass
class Params:
    """One corner's parameters (units in the names: ohm, farad, second, ampere, volt)."""
    corner: str
    vdd_v: float
    temp_c: float
    r_fix_ohm: float             # R_eff at fine 127: the fixed string and every switch on
    r_seg_ohm: list              # 7 segments, bit 0 first: R_eff(0) - R_eff(2^i)
    n_ref: float                 # reference mirror's units (12)
    units_base: float            # base units, measured (about 11)
    units: list                  # 4 branches, bit 0 first, measured (about 1, 2, 4, 8)
    c_f: float                   # capacitance the ramp charges to the trip (loop run)
    td_s: float                  # delay a half period at the default code's fine setting (loop run)
    c_node_f: float              # the timing node's capacitance over the ramp (.ac, the dc deck)
    v_rtop_v: float              # V(rtop) at the default code
    tau_up_s: float              # bias loop's lag time, I_R rising (lag run)
    tau_down_s: float            # bias loop's lag time, I_R falling
    q_inj_c: float               # charge the ramp loses per unit of ln(I_new / I_old) (lag run)
    q_off_c: float               # charge the ramp loses per fine switch turned off, per unit of k
    q_on_c: float                # charge the ramp loses per fine switch turned on, per unit of k
    vn_comp_v: float             # comparator's rms noise at its trip, referred to the sense gate
    s_i_a2hz: float              # charge current's noise density, one-sided

    def __post_init__(self):
        check(self)

    @classmethod
    def from_json(cls, path) -> "Params":
        """Read a parameter set; raises ParamsError on a missing, unknown or garbled field."""
        try:
            with open(path) as fh:
                d = json.load(fh)
        except (OSError, ValueError) as exc:
            raise ParamsError(f"{path}: cannot read a parameter set: {exc}") from exc
        if not isinstance(d, dict):
            raise ParamsError(f"{path}: not a JSON object")
        d = dict(d)
        d.pop("generated", None)            # the generator's record: what made the file, and when
        names = [f.name for f in dataclasses.fields(cls)]
        missing = [n for n in names if n not in d]
        unknown = [n for n in d if n not in names]
        if missing or unknown:
            raise ParamsError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        try:
            return cls(**d)
        except ParamsError as exc:
            raise ParamsError(f"{path}: {exc}") from None

    def to_json(self, path, generated=None) -> None:
        """Write the set; `generated` (a dict: generator, command, date, run) is recorded with it."""
        check(self)
        d = dataclasses.asdict(self)
        if generated is not None:
            d = {"generated": generated, **d}
        with open(path, "w") as fh:
            json.dump(d, fh, indent=2)
            fh.write("\n")


def _number(name, x):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamsError(f"{name} = {x!r}: not a finite number")
    return float(x)


def check(p):
    """Raise ParamsError unless every field holds a number of the right sign (and lists their length)."""
    if not isinstance(p.corner, str) or not p.corner:
        raise ParamsError(f"corner = {p.corner!r}: not a corner's name")
    lists = {"r_seg_ohm": N_FINE, "units": N_COARSE}
    for f in dataclasses.fields(p):
        if f.name == "corner":
            continue
        x = getattr(p, f.name)
        if f.name in lists:
            if not isinstance(x, list) or len(x) != lists[f.name]:
                raise ParamsError(f"{f.name}: expected a list of {lists[f.name]} numbers, got {x!r}")
            vals = [_number(f"{f.name}[{i}]", v) for i, v in enumerate(x)]
            if any(v <= 0 for v in vals):
                raise ParamsError(f"{f.name} = {x!r}: every entry must be positive")
        else:
            v = _number(f.name, x)
            if f.name in ("temp_c", "q_inj_c", "q_off_c", "q_on_c", "td_s"):
                continue          # may be of either sign (0 C; a charge the ramp gains; a trip that leads)
            if v <= 0:
                raise ParamsError(f"{f.name} = {x!r}: must be positive")


def _code(coarse, fine):
    if not (isinstance(coarse, int) and isinstance(fine, int) and 0 <= coarse < 16 and 0 <= fine < 128):
        raise ValueError(f"code ({coarse!r}, {fine!r}) outside coarse 0..15, fine 0..127")


def r_eff_ohm(p, fine):
    """The bias loop's resistance at a fine code: a bit at 1 shorts its segment."""
    _code(0, fine)
    return p.r_fix_ohm + sum((1 - ((fine >> i) & 1)) * p.r_seg_ohm[i] for i in range(N_FINE))


def k_ratio(p, coarse):
    """The charge current over the bias current at a coarse code."""
    _code(coarse, 0)
    return (p.units_base + sum(((coarse >> j) & 1) * p.units[j] for j in range(N_COARSE))) / p.n_ref


def td_s(p, fine):
    """The delay a half period at a fine code: it scales with R_eff (with 1 / I_R)."""
    return p.td_s * r_eff_ohm(p, fine) / r_eff_ohm(p, DEFAULT_CODE[1])


def half_period_s(p, coarse, fine):
    return r_eff_ohm(p, fine) * p.c_f / k_ratio(p, coarse) + td_s(p, fine)


def f_hz(p: Params, coarse: int, fine: int) -> float:
    k = k_ratio(p, coarse)
    return k / (2 * r_eff_ohm(p, fine) * p.c_f + 2 * k * td_s(p, fine))


def period_s(p: Params, coarse: int, fine: int) -> float:
    return 1.0 / f_hz(p, coarse, fine)


def i_r_a(p, fine):
    """The bias current at a fine code, V(rtop) / R_eff."""
    return p.v_rtop_v / r_eff_ohm(p, fine)


def i_chg_a(p, coarse, fine):
    return k_ratio(p, coarse) * i_r_a(p, fine)


def step_terms_s(p, old, new, t_after_edge_s=0.1e-6):
    """The terms of the first period's error after a step from old to new (coarse, fine), in seconds
    (positive: long): lateness, bias-loop lag, charge injection, fine switches' kick."""
    (c0, f0), (c1, f1) = old, new
    _code(c0, f0)
    _code(c1, f1)
    if not 0 <= t_after_edge_s < half_period_s(p, c0, f0):
        raise ValueError(f"the step must land inside the first half period ({t_after_edge_s!r} s)")
    i_old, i_new = i_chg_a(p, c0, f0), i_chg_a(p, c1, f1)
    ir_old, ir_new = i_r_a(p, f0), i_r_a(p, f1)
    late = (1 - i_old / i_new) * t_after_edge_s
    tau = p.tau_up_s if ir_new > ir_old else p.tau_down_s
    lag = (1 - ir_old / ir_new) * tau
    inj = p.q_inj_c * math.log(i_new / i_old) / i_new
    n_off = sum(1 for i in range(N_FINE) if (f0 >> i) & 1 and not (f1 >> i) & 1)
    n_on = sum(1 for i in range(N_FINE) if (f1 >> i) & 1 and not (f0 >> i) & 1)
    kick = (n_off * p.q_off_c + n_on * p.q_on_c) / ir_new
    return late, lag, inj, kick


def first_period_s(p: Params, old: tuple, new: tuple, t_after_edge_s: float = 0.1e-6) -> float:
    """The first whole period after the code changes from old to new, t_after_edge_s after a rising
    edge of clk (rco): the new code's period plus the lateness, lag, injection and kick terms."""
    return period_s(p, *new) + sum(step_terms_s(p, old, new, t_after_edge_s))


def jitter_terms_s(p, coarse=DEFAULT_CODE[0], fine=DEFAULT_CODE[1]):
    """The rms period jitter's terms (comparator, charge current, reset), in seconds, at a code."""
    ichg = i_chg_a(p, coarse, fine)
    slope = ichg / p.c_node_f
    t = period_s(p, coarse, fine)
    comp = math.sqrt(2) * p.vn_comp_v / slope
    ramp = math.sqrt(p.s_i_a2hz * t / 2) / ichg
    reset = math.sqrt(2 * K_BOLTZMANN * (p.temp_c + 273.15) / p.c_node_f) / slope
    return comp, ramp, reset


def jitter_rms_s(p: Params, coarse: int = DEFAULT_CODE[0], fine: int = DEFAULT_CODE[1]) -> float:
    """rms period jitter at a code (the default code unless given): the terms in power."""
    return math.sqrt(sum(x * x for x in jitter_terms_s(p, coarse, fine)))


def nearest_code(p: Params, target_hz: float = F_REF_HZ / 1024) -> tuple:
    """The code (coarse, fine) whose frequency lies nearest the target (31.25 kHz unless given), over all
    2,048 codes; of two codes equally near, the lower (coarse first)."""
    if isinstance(target_hz, bool) or not isinstance(target_hz, (int, float)) or not target_hz > 0:
        raise ValueError(f"target {target_hz!r} Hz: not a positive frequency")
    return min(((c, f) for c in range(2 ** N_COARSE) for f in range(2 ** N_FINE)),
               key=lambda cf: abs(f_hz(p, *cf) - target_hz))


def count_error(p, coarse, fine, f_ref=F_REF_HZ):
    """Reference cycles in one period less 1024 (positive: slow)."""
    return period_s(p, coarse, fine) * f_ref - 1024
