"""The default code of the macro (the code register's reset value), read from its one source: the parameters
COARSE_RESET and FINE_RESET of gt_cal (rtl/gt_cal.sv). The SPICE benches carry it as a literal
(benches/lib/drive.spice, .param coarse_def fine_def), which tests/test_defaults.py holds equal to it."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "gt_cal.sv")


class DefaultsError(Exception):
    pass


def _param(text, name, width):
    m = re.search(rf"parameter\s+logic\s*\[{width - 1}:0\]\s*{name}\s*=\s*{width}'d(\d+)", text)
    if not m:
        raise DefaultsError(f"parameter {name} ({width} bits) not found")
    return int(m.group(1))


def default_code(path=RTL):
    """(coarse, fine) of gt_cal's reset parameters in the SystemVerilog file at path."""
    with open(path) as f:
        text = f.read()
    return _param(text, "COARSE_RESET", 4), _param(text, "FINE_RESET", 7)


DEFAULT_CODE = default_code()
