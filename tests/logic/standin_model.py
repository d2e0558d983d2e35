"""A small model of the oscillator with the interface of model/gartick_model.py, for the logic bench's own
tests and for running the benches where the project's model is not importable.

It is not the product's model and its figures are not measured here: round figures typed in from the
design notes (fine range R(0) = 20.59 MOhm, R(127) = 16.24 MOhm; k = (11 + c)/12; t_d about 0.3 us; the
step bench's first-period errors, about 1.45 counts per % of R stepped and +2.3 counts for the coarse step
0 to 8 at 0.1 us; the planned jitter budget of 40 ns rms). The benches of record import
model/gartick_model.py and its parameter sets.

    f = k / (2 R C + 2 k t_d),  k = (N0 + units on) / N_ref,  R = R_fix + sum((1 - b_i) 2^i R_u)
"""

from dataclasses import asdict, dataclass, field, fields
import json


@dataclass
class Params:
    corner: str = "standin-tt"
    c_f: float = 1.0978e-12          # timing capacitor, F (f(4, 79) = 31.24 kHz)
    r_fix_ohm: float = 16.24e6       # R at fine 127 (every segment shorted)
    r_u_ohm: float = 34.25e3         # the fine LSB's segment
    n0: float = 11.0                 # base units of the coarse bank
    n_ref: float = 12.0              # units of the bias mirror's reference
    units: list = field(default_factory=lambda: [1.0, 2.0, 4.0, 8.0])
    t_d_s: float = 0.30e-6           # comparator, latch and restorer delay per half period
    tau_bias_s: float = 4.5e-6       # bias loop's settling after a step of R
    t_inj_unit_s: float = 3.7e-9     # first period's lengthening per coarse unit switched on
    jitter_s: float = 40e-9          # rms period jitter

    @classmethod
    def from_json(cls, path):
        with open(path) as fh:
            raw = json.load(fh)
        out = {}
        for f in fields(cls):
            if f.name not in raw:
                raise ValueError(f"{path}: field {f.name} missing")
            v = raw[f.name]
            if f.name == "corner":
                if not isinstance(v, str):
                    raise ValueError(f"{path}: corner is not a string")
            elif f.name == "units":
                if not (isinstance(v, list) and len(v) == 4 and all(isinstance(x, (int, float)) for x in v)):
                    raise ValueError(f"{path}: units is not a list of 4 numbers")
            elif not isinstance(v, (int, float)) or isinstance(v, bool):
                raise ValueError(f"{path}: field {f.name} is not a number")
            out[f.name] = v
        return cls(**out)

    def to_json(self, path):
        with open(path, "w") as fh:
            json.dump(asdict(self), fh, indent=1)


def _r(p, fine):
    return p.r_fix_ohm + sum(((fine >> i) & 1 ^ 1) * (1 << i) * p.r_u_ohm for i in range(7))


def _units(p, coarse):
    return sum(p.units[i] for i in range(4) if (coarse >> i) & 1)


def _k(p, coarse):
    return (p.n0 + _units(p, coarse)) / p.n_ref


def f_hz(p, coarse, fine):
    k = _k(p, coarse)
    return k / (2 * _r(p, fine) * p.c_f + 2 * k * p.t_d_s)


def period_s(p, coarse, fine):
    return 1.0 / f_hz(p, coarse, fine)


def first_period_s(p, old, new, t_after_edge_s=0.1e-6):
    """The first whole period after the code steps from old to new, t_after_edge_s after a rising edge:
    the new period, plus the part of it run at the old rate, plus the bias loop's lag behind a step of R
    (its charge deficit, tau (1 - R_new/R_old), over the new current), plus the coarse units' charge."""
    t_old, t_new = period_s(p, *old), period_s(p, *new)
    late = t_after_edge_s * (1 - t_new / t_old)
    lag = p.tau_bias_s * (1 - _r(p, new[1]) / _r(p, old[1]))
    inj = p.t_inj_unit_s * (_units(p, new[0]) - _units(p, old[0]))
    return t_new + late + lag + inj


def jitter_rms_s(p, coarse=None, fine=None):
    """The same at every code (a stand-in's round figure)."""
    return p.jitter_s
