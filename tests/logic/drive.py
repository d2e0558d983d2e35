"""The cocotb side of the logic and cal benches: the oscillator's clock (rco) that a part (gartick.calsim.Part,
the model with its frequency scaled) gives at gt_cal's current code, gt_cal's handshake, and the record of
what it did.

Times are integer picoseconds of simulation (the harness's precision is 1 ps).

The clock: at each rising edge of rco the code in force is the one gt_cal holds; if gt_cal changes the code
within LATENCY_PS after the edge, the period that follows is the model's first period after that step, taken
at the measured delay after the edge (first_period_s), else the model's period at the code; the model's rms
period jitter at that code (the one in force over the period), scaled with the part's period, is added from
a seeded generator. The high time is half the period (the macro's duty cycle is 50 % by symmetry).
"""

import importlib.util
import os
import random
import sys

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from gartick.defaults import DEFAULT_CODE  # noqa: E402
from gartick.calsim import (LATE_CYCLES, T_REF_PS, CalSimError, Part, Results, away_from_edges,  # noqa: F401
                            period_trace, whole_periods)

LATENCY_PS = 500_000             # a code change this soon after an rco rising edge belongs to that edge
RESET_CODE = DEFAULT_CODE        # gt_cal's reset code (its parameters' defaults)


def now_ps():
    return int(round(get_sim_time("ps")))


def load_model(path):
    """The model module from its file (model/gartick_model.py for the benches of record)."""
    spec = importlib.util.spec_from_file_location("gartick_model_under_bench", path)
    if spec is None or spec.loader is None:
        raise ImportError(f"cannot load a model from {path}")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod
    spec.loader.exec_module(mod)
    for name in ("Params", "f_hz", "period_s", "first_period_s", "jitter_rms_s"):
        if not hasattr(mod, name):
            raise ImportError(f"{path}: the model has no {name}")
    return mod


def model_from_env():
    """(model module, Params) named by GT_MODEL and GT_PARAMS."""
    model = load_model(os.environ["GT_MODEL"])
    return model, model.Params.from_json(os.environ["GT_PARAMS"])


def code_of(dut):
    """gt_cal's code, or None while a bit is unknown."""
    c, f = dut.coarse.value, dut.fine.value
    if not (c.is_resolvable and f.is_resolvable):
        return None
    return (int(c), int(f))


class Rco:
    """The oscillator's clock from the part at gt_cal's code. start() runs it from a rising edge; stop(level)
    halts it at a level (pd: low). glitch_ps = (high, low) puts a double edge at every rising edge: the
    clock rises for `high` ps, falls for `low` ps, then makes its real edge."""

    def __init__(self, dut, part, seed, glitch_ps=None):
        self.dut, self.part = dut, part
        self.rng = random.Random(seed)
        self.glitch_ps = glitch_ps
        self.rises = []            # times of the real rising edges
        self.all_rises = []        # and of the glitches' rising edges too
        self.faults = []           # what the clock could not do (an unknown code at an edge)
        self.task = None
        self.old = None            # the code in force during the period that is running

    def start(self):
        if self.task is None:
            self.task = cocotb.start_soon(self._run())

    def stop(self, level):
        if self.task is not None:
            self.task.cancel()
            self.task = None
        self.dut.rco.value = level

    def _code(self):
        code = code_of(self.dut)
        if code is None:
            self.faults.append(f"code unknown at {now_ps()} ps")
            return self.old if self.old is not None else RESET_CODE
        return code

    async def _run(self):
        dut = self.dut
        self.old = self._code()
        while True:
            if self.glitch_ps:
                hi, lo = self.glitch_ps
                dut.rco.value = 1
                self.all_rises.append(now_ps())
                await Timer(hi, unit="ps")
                dut.rco.value = 0
                await Timer(lo, unit="ps")
            t0 = now_ps()
            dut.rco.value = 1
            self.rises.append(t0)
            self.all_rises.append(t0)
            cur = self._code()
            if cur != self.old:
                # changed during the last period (a reset, an abort): the step is taken as at the edge
                old, t_step = self.old, 0
            else:
                old, t_step = cur, None
            timer = Timer(LATENCY_PS, unit="ps")
            fired = await First(ValueChange(dut.coarse), ValueChange(dut.fine), timer)
            if fired is not timer:
                await ReadOnly()
                t_step = now_ps() - t0
                cur = self._code()
                await Timer(1, unit="ps")
            if cur != old:
                period = self.part.first_period_s(old, cur, max(t_step, 0) * 1e-12)
            else:
                period = self.part.period_s(cur)
            period += self.rng.gauss(0.0, self.part.jitter_s(cur))
            period_ps = int(round(period * 1e12))
            self.old = cur
            t_fall = t0 + period_ps // 2
            t_next = t0 + period_ps - (self.glitch_ps[0] + self.glitch_ps[1] if self.glitch_ps else 0)
            if t_fall > now_ps():
                await Timer(t_fall - now_ps(), unit="ps")
            dut.rco.value = 0
            await Timer(max(t_next - now_ps(), 1), unit="ps")


class CodeLog:
    """Every change of gt_cal's outputs, with its time: the code, busy, done and err."""

    def __init__(self, dut):
        self.dut = dut
        self.events = [self._snap()]   # (time ps, code or None, busy, done, err), from now on
        self.task = cocotb.start_soon(self._run())

    def _snap(self):
        d = self.dut
        bits = [d.busy.value, d.done.value, d.err.value]
        flags = tuple(int(b) if b.is_resolvable else None for b in bits)
        return (now_ps(), code_of(d)) + flags

    async def _run(self):
        d = self.dut
        while True:
            await First(ValueChange(d.coarse), ValueChange(d.fine), ValueChange(d.busy),
                        ValueChange(d.done), ValueChange(d.err))
            await ReadOnly()
            self.events.append(self._snap())

    def stop(self):
        self.task.cancel()

    def code_changes(self, t_from, t_to):
        """Times and codes of the code's changes within [t_from, t_to]."""
        out, last = [], self.events[0][1]
        for ev in self.events[1:]:
            if ev[1] != last and t_from <= ev[0] <= t_to:
                out.append((ev[0], ev[1]))
            last = ev[1]
        return out

    def rises_of(self, index, t_from, t_to):
        """Times at which output `index` (2 busy, 3 done, 4 err) rose within [t_from, t_to]."""
        out, last = [], self.events[0][index]
        for ev in self.events[1:]:
            if ev[index] == 1 and last != 1 and t_from <= ev[0] <= t_to:
                out.append(ev[0])
            last = ev[index]
        return out


async def clock_on(dut):
    dut.clk_en.value = 1
    await Timer(1, unit="ns")


async def reset(dut, low_ns=200):
    """Assert rst_n for low_ns, release it on a falling edge of clk_ref, wait for the release to pass
    the synchroniser."""
    dut.rst_n.value = 0
    await Timer(low_ns, unit="ns")
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_ref, 4)


async def pulse_start(dut, cycles=2):
    """A start pulse of `cycles` reference cycles, driven on falling edges of clk_ref."""
    await FallingEdge(dut.clk_ref)
    dut.start.value = 1
    for _ in range(cycles):
        await FallingEdge(dut.clk_ref)
    dut.start.value = 0


async def wait_mid_period(dut, rco):
    """Wait for a falling edge of the running clock: a start given there is half a period from any
    rising edge, so which edge begins the search is not in doubt."""
    await FallingEdge(dut.rco)
    await ClockCycles(dut.clk_ref, 3)


async def wait_for(signal, value, timeout_ps):
    """Wait until `signal` equals `value`, at most timeout_ps; True when it did."""
    if signal.value.is_resolvable and int(signal.value) == value:
        return True
    t_end = now_ps() + timeout_ps
    while now_ps() < t_end:
        timer = Timer(t_end - now_ps(), unit="ps")
        fired = await First(ValueChange(signal), timer)
        if fired is timer:
            break
        if signal.value.is_resolvable and int(signal.value) == value:
            return True
    return False


def late_changes(log, rises, t_from, t_to):
    """Code changes in [t_from, t_to] that did not come within LATE_CYCLES reference cycles after a rising
    edge of rco."""
    return away_from_edges(log.code_changes(t_from, t_to), rises, LATE_CYCLES * T_REF_PS)




class Search:
    """What one search did: set up by run_search (or by a case that drives the steps itself)."""

    def __init__(self):
        self.t_start = None        # the clock edge at which busy rose
        self.t_done = None         # the clock edge at which done rose (None: it never did)
        self.final = None          # the code at done
        self.flags = None          # (busy, done, err) at done
        self.iterations = None     # whole rco periods from the first edge after start to done
        self.late_changes = []     # code changes not 2 to 3 cycles after an rco rising edge
        self.held = True           # code, done and err held for the periods after done
        self.trace = None          # [coarse, fine, counts] of each whole period up to done
        self.notes = []

    def problems(self):
        out = list(self.notes)
        if self.late_changes:
            t, code = self.late_changes[0]
            out.append(f"{len(self.late_changes)} code change(s) away from an rco edge, first {code} at {t} ps")
        if not self.held:
            out.append("code or flags moved after done")
        return out


async def run_search(dut, part, seed, timeout_periods=24, after_periods=3, glitch_ps=None, do_reset=True,
                     rco=None, log=None):
    """One search from reset (the default code) with the part's clock running: start given mid-period,
    done waited for, then `after_periods` more periods in which nothing may move."""
    s = Search()
    dut.start.value = 0
    if do_reset:
        await reset(dut)
    own_rco = rco is None
    if own_rco:
        rco = Rco(dut, part, seed, glitch_ps=glitch_ps)
        rco.start()
    own_log = log is None
    if own_log:
        log = CodeLog(dut)
    t_max = int(part.period_s((0, 0)) * 1e12)
    await RisingEdge(dut.rco)
    await wait_mid_period(dut, rco)
    await pulse_start(dut)
    if not await wait_for(dut.busy, 1, 4 * T_REF_PS):
        s.notes.append("busy did not rise after start")
    busy_rises = log.rises_of(2, 0, now_ps())
    s.t_start = busy_rises[-1] if busy_rises else now_ps()
    if await wait_for(dut.done, 1, timeout_periods * t_max):
        s.t_done = now_ps()
        await ReadOnly()
        s.final = code_of(dut)
        s.flags = tuple(int(x.value) if x.value.is_resolvable else None for x in (dut.busy, dut.done, dut.err))
        await Timer(1, unit="ps")
        s.iterations = whole_periods(rco.rises, s.t_start, s.t_done)
        try:
            s.trace = period_trace(log.events, rco.rises, s.t_start, s.t_done)
        except (CalSimError, TypeError) as exc:   # a code unknown over a period: no trace, a problem
            s.notes.append(f"no period trace: {exc}")
        n0 = len(rco.rises)
        while len(rco.rises) < n0 + after_periods and rco.task is not None:
            await RisingEdge(dut.rco)
        await ClockCycles(dut.clk_ref, 8)
        await ReadOnly()
        if code_of(dut) != s.final or (int(dut.busy.value), int(dut.done.value), int(dut.err.value)) != s.flags:
            s.held = False
        await Timer(1, unit="ps")
    else:
        s.notes.append(f"no done within {timeout_periods} periods")
        s.final = code_of(dut)
    s.late_changes = late_changes(log, rco.all_rises, s.t_start, s.t_done if s.t_done else now_ps())
    s.notes += rco.faults
    if own_rco:
        rco.stop(0)
    if own_log:
        log.stop()
    return s
