"""Writes benches/lib/step.states, the step bench's code sequence (an XSPICE d_state table), from SEGMENTS.

    python3 tools/step_states.py > benches/lib/step.states

One state a period of clk: the state machine advances at each rising edge of clk (after the bench's
latency); reset (pd) holds state 0. A measured step is followed by 3 periods (first, second, settled), a
setting step by 2; the last state raises done. benches/figures.py (STEP_START, STEP_SEQUENCE) decodes the
same sequence from the pins.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from gartick.defaults import DEFAULT_CODE  # noqa: E402

# (code, periods, what): the default code from pd release, the search's first trial, the largest coarse
# step at fine 0, the fine MSB up and down, the fine carry
SEGMENTS = [(DEFAULT_CODE, 2, "start"), ((8, 0), 3, "trial"), ((0, 0), 2, None), ((8, 0), 3, "coarse"),
            ((4, 0), 2, None), ((4, 64), 3, "fineup"), ((4, 32), 3, "finedn"), ((4, 63), 2, None),
            ((4, 64), 3, "carry")]


def bits(code):
    c, f = code
    return [(c >> i) & 1 for i in range(4)] + [(f >> i) & 1 for i in range(7)]


def table():
    states = [bits(code) for code, n, _ in SEGMENTS for _ in range(n)]
    states.append(states[-1])
    out = ["* Code sequence of the step bench (benches/step.sp), an XSPICE d_state table, written by",
           "* tools/step_states.py (do not edit): one state per period of clk, the next state at each rising",
           "* edge of clk (after the bench's latency); reset (pd) holds state 0.",
           "* Outputs: c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 done; the one input (the reset line) does not steer.",
           "* Segments (coarse, fine) x periods: " + ", ".join(f"({c},{f}) x{n}" for (c, f), n, _ in SEGMENTS)
           + ", then done = 1."]
    last = len(states) - 1
    for i, b in enumerate(states):
        nxt = min(i + 1, last)
        outs = " ".join(f"{x}s" for x in b + [1 if i == last else 0])
        head = f"{i} {outs}"
        out.append(f"{head} 0 -> {nxt}")
        out.append(" " * (len(head) + 1) + f"1 -> {nxt}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.stdout.write(table())
