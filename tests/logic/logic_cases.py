"""The logic bench: gt_cal in Icarus around the model, self-checking (cocotb).

Four simulations, each from power-up (every register unknown): three reset tests and the cases. The
results go to $GT_RESULTS, one JSON record a line (drive.Results): the plan of names, a record for each
case ("case": passed or not, with the reason) and for each reset check ("reset": output bits unknown),
and an end record. benches/logic.py runs them and prints the figures.

Every case with a part (the model at model/params/tt.json, its frequency scaled to put the target where
the case wants it, its first-period error after each step and its jitter from a fixed seed per case)
starts from reset, so from the default code, and checks: done, no err, busy low; at most 16 whole rco
periods from the first edge after start to done; the final code's true error (the model's, not the
count) within 5 counts; the code changing only 2 to 3 reference cycles after an rco rising edge; the
code and the flags held for three periods after done.

The reference-loss cases (at the end of the file) stop clk_ref in each state of a search for 1 us, 100 us
and 10 ms with ref_ok low, restart it, and give a fresh start; and drive ref_ok with no clock at all, with
a start while it is low, and with a start on the second and third edges of its release.
"""

import os

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

import drive as d

GUARD = 20            # gt_cal's coarse guard, counts (its parameter's default)
ERR_MAX = 5.0         # counts: the specification's row 7
PERIODS_MAX = 16
OUT_BITS = ("coarse", "fine", "busy", "done", "err")


# ---- the parts ------------------------------------------------------------------------------------------

def part_cases(model, p):
    """Named frequency cases: (name, scale, expected end code or None for 'within 5 counts')."""
    cases = [("default_part", 1.0, None)]
    at = lambda code, count: d.Part.scale_for(model, p, code, count)
    # the ends of the code range: target exactly on the end code and two LSB inside it
    cases += [("target_c0_f0", at((0, 0), 1024), None), ("target_c0_f2", at((0, 2), 1024), None),
              ("target_c15_f127", at((15, 127), 1024), None), ("target_c15_f125", at((15, 125), 1024), None)]
    # the middle of every coarse code's fine range
    cases += [(f"target_c{c}_f64", at((c, 64), 1024), None) for c in range(16)]
    # just under the fine MSB: its trial's first period reads long by about 8 LSB (the bias loop's lag),
    # so a search that decided on it would keep the MSB and end up to 8 LSB high. Only coarse 0 and 1
    # leave the target this high in the fine range (above, the guard takes the next coarse code).
    cases += [(f"fine_msb_c0_f{f}", at((0, f), 1024), None) for f in range(54, 61)]
    cases += [(f"fine_msb_c1_f{f}", at((1, f), 1024), None) for f in (53, 54, 55)]
    # every coarse boundary: the coarse trial's count at the guard and 4 counts either side, and the
    # target right at fine 0 of the coarse code (which the guard leaves for the code below)
    for c in range(1, 16):
        for delta in (-4, 0, 4):
            cases.append((f"boundary_c{c}_guard{delta:+d}", at((c, 0), 1024 + GUARD + delta), None))
        cases.append((f"boundary_c{c}_fine0", at((c, 0), 1024), None))
    # beyond the reach: the search must end at the end code, without err
    cases += [("beyond_top", at((15, 127), 1060), (15, 127)), ("beyond_bottom", at((0, 0), 990), (0, 0))]
    # slow enough that the first trial's count is near the counter's top, not over it: no abort
    cases += [("slow_part_no_abort", at((8, 0), 3900), (15, 127))]
    return cases


OTHER_CASES = ["rco_stuck_low", "rco_stuck_high", "pd_in_coarse", "pd_in_fine", "pd_in_walk",
               "rco_stops_high_in_fine", "pd_from_trimmed_code", "rco_too_slow", "first_edge_late",
               "first_edge_too_late", "restart_after_abort", "start_while_busy", "start_held_high",
               "reset_mid_search", "reset_mid_search_clk_stopped", "double_edge_glitch",
               "recalibrate_after_drift"]
# and the reference-loss cases (REF_CASES, REF_OTHER), added at the end of this file

RESET_CHECKS = {
    "reset_clk_stopped": ["clk_stopped_in_reset", "clk_stopped_released", "clk_stopped_then_started"],
    "reset_clk_running": ["clk_running_in_reset", "clk_running_5_cycles_in_reset", "clk_running_released"],
    "reset_low_from_power_up": ["low_from_power_up", "low_from_power_up_released"],
}
RESET_VALUE_CASES = {"reset_clk_stopped": "reset_values_clk_stopped",
                     "reset_clk_running": "reset_values_clk_running",
                     "reset_low_from_power_up": "reset_values_low_from_power_up"}


def unknown_bits(dut):
    """Output bits of gt_cal that are x or z."""
    n = 0
    for name in OUT_BITS:
        v = str(getattr(dut, name).value).lower()
        n += sum(ch in "xz" for ch in v)
    return n


def at_reset_values(dut):
    return d.code_of(dut) == d.RESET_CODE and all(
        getattr(dut, s).value.is_resolvable and int(getattr(dut, s).value) == 0 for s in ("busy", "done", "err"))


def check_search(part, s, expect_code=None):
    """Why a search failed (empty: it passed)."""
    why = s.problems()
    if s.t_done is None:
        return why
    if s.flags != (0, 1, 0):
        why.append(f"busy, done, err = {s.flags} at done, expected (0, 1, 0)")
    if s.iterations is None or s.iterations > PERIODS_MAX:
        why.append(f"{s.iterations} periods, over {PERIODS_MAX}")
    if s.final is None:
        why.append("final code unknown")
    elif expect_code is not None:
        if tuple(s.final) != tuple(expect_code):
            why.append(f"ended at {s.final}, expected {expect_code}")
    else:
        e = part.count_error(s.final)
        if abs(e) > ERR_MAX:
            why.append(f"final code {s.final} is {e:+.2f} counts from 1024 (best {part.best()[0]})")
    return why


def search_data(part, s):
    e = part.count_error(s.final) if s.final is not None else None
    return {"final": list(s.final) if s.final else None, "iterations": s.iterations,
            "err_counts": None if e is None else round(e, 3)}


# ---- the simulations ------------------------------------------------------------------------------------

async def idle_inputs(dut):
    dut.start.value = 0
    dut.rco.value = 0
    dut.ref_ok.value = 1      # high: the reference runs; only the ref_ok cases stop it and drive it low


@cocotb.test()
async def reset_clk_stopped(dut):
    """Reset with clk_ref stopped: asserted, released, then the clock started."""
    res = d.Results(os.environ["GT_RESULTS"], RESET_CHECKS["reset_clk_stopped"] + ["reset_values_clk_stopped"])
    await idle_inputs(dut)
    dut.rst_n.value = 1
    await Timer(100, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    ok_in = at_reset_values(dut)
    res.reset("clk_stopped_in_reset", unknown_bits(dut))
    await Timer(200, unit="ns")
    dut.rst_n.value = 1
    await Timer(200, unit="ns")
    await ReadOnly()
    ok_rel = at_reset_values(dut)
    res.reset("clk_stopped_released", unknown_bits(dut))
    await Timer(1, unit="ns")
    await d.clock_on(dut)
    await ClockCycles(dut.clk_ref, 10)
    await ReadOnly()
    ok_run = at_reset_values(dut)
    res.reset("clk_stopped_then_started", unknown_bits(dut))
    res.case("reset_values_clk_stopped", ok_in and ok_rel and ok_run,
             "" if ok_in and ok_rel and ok_run else
             f"not at the reset values {d.RESET_CODE}, idle: in reset {ok_in}, released {ok_rel}, clock on {ok_run}")
    res.end()


@cocotb.test()
async def reset_clk_running(dut):
    """Reset with clk_ref running: asserted between clock edges, held, released."""
    res = d.Results(os.environ["GT_RESULTS"], RESET_CHECKS["reset_clk_running"] + ["reset_values_clk_running"])
    await idle_inputs(dut)
    dut.rst_n.value = 1
    await d.clock_on(dut)
    await Timer(100, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")          # before the next clock edge (edges every 15.625 ns from 15.625)
    await ReadOnly()
    ok_in = at_reset_values(dut)
    res.reset("clk_running_in_reset", unknown_bits(dut))
    await ClockCycles(dut.clk_ref, 5)
    await ReadOnly()
    ok_held = at_reset_values(dut)
    res.reset("clk_running_5_cycles_in_reset", unknown_bits(dut))
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_ref, 5)
    await ReadOnly()
    ok_rel = at_reset_values(dut)
    res.reset("clk_running_released", unknown_bits(dut))
    ok = ok_in and ok_held and ok_rel
    res.case("reset_values_clk_running", ok, "" if ok else
             f"not at the reset values: at once {ok_in}, held {ok_held}, released {ok_rel}")
    res.end()


@cocotb.test()
async def reset_low_from_power_up(dut):
    """rst_n low from time zero, clk_ref stopped: the reset must reach every register without a clock."""
    res = d.Results(os.environ["GT_RESULTS"],
                    RESET_CHECKS["reset_low_from_power_up"] + ["reset_values_low_from_power_up"])
    await idle_inputs(dut)
    dut.rst_n.value = 0
    await Timer(10, unit="ns")
    await ReadOnly()
    ok_in = at_reset_values(dut)
    res.reset("low_from_power_up", unknown_bits(dut))
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await d.clock_on(dut)
    await ClockCycles(dut.clk_ref, 5)
    await ReadOnly()
    ok_rel = at_reset_values(dut)
    res.reset("low_from_power_up_released", unknown_bits(dut))
    ok = ok_in and ok_rel
    res.case("reset_values_low_from_power_up", ok, "" if ok else
             f"not at the reset values: in reset {ok_in}, released {ok_rel}")
    res.end()


@cocotb.test()
async def cases(dut):
    """Every case, one after the other, each from a reset."""
    model, p = d.model_from_env()
    parts = part_cases(model, p)
    res = d.Results(os.environ["GT_RESULTS"], [n for n, _, _ in parts] + OTHER_CASES)
    await idle_inputs(dut)
    dut.rst_n.value = 1
    await d.clock_on(dut)
    seed = 1000
    for name, scale, expect in parts:
        seed += 1
        part = d.Part(model, p, scale)
        s = await d.run_search(dut, part, seed)
        why = check_search(part, s, expect)
        res.case(name, not why, "; ".join(why), scale=scale, **search_data(part, s))
    for name in OTHER_CASES:
        seed += 1
        why = await globals()["case_" + name](dut, model, p, seed)
        res.case(name, not why, "; ".join(why))
    res.end()


# ---- the cases that are not a plain search --------------------------------------------------------------

async def _settle_reset(dut):
    dut.start.value = 0
    dut.rco.value = 0
    await d.reset(dut)


async def _abort_checks(dut, log, t_from, t_ref, saved, ref_name):
    """Wait for an abort and check it: done and err set, busy low, the committed code `saved` on the pins,
    and done 4095 reference cycles after t_ref, plus the synchroniser's 2 to 3 and the end's 3 (gt_cal's
    header, The end of a search)."""
    why = []
    if not await d.wait_for(dut.done, 1, 4200 * d.T_REF_PS):
        return [f"no done within 4200 reference cycles of {ref_name}"]
    t = d.now_ps()
    await ReadOnly()
    flags = tuple(int(x.value) if x.value.is_resolvable else None for x in (dut.busy, dut.done, dut.err))
    code = d.code_of(dut)
    await Timer(1, unit="ps")
    if flags != (0, 1, 1):
        why.append(f"busy, done, err = {flags} after the abort, expected (0, 1, 1)")
    if code != tuple(saved):
        why.append(f"code {code} after the abort, expected the code before the search {tuple(saved)}")
    cycles = (t - t_ref) / d.T_REF_PS
    if not 4097 <= cycles <= 4103:
        why.append(f"abort {cycles:.1f} reference cycles after {ref_name}, expected 4098 to 4102")
    # nothing moves afterwards
    await ClockCycles(dut.clk_ref, 50)
    if d.code_of(dut) != tuple(saved) or int(dut.done.value) != 1 or int(dut.err.value) != 1:
        why.append("code or flags moved after the abort")
    return why


async def _start_search(dut, rco, log):
    """Start a search mid-period of a running clock; the time busy rose."""
    await RisingEdge(dut.rco)
    await d.wait_mid_period(dut, rco)
    await d.pulse_start(dut)
    await d.wait_for(dut.busy, 1, 4 * d.T_REF_PS)
    r = log.rises_of(2, 0, d.now_ps())
    return r[-1] if r else d.now_ps()


async def _stuck(dut, level):
    await _settle_reset(dut)
    dut.rco.value = level
    log = d.CodeLog(dut)
    await ClockCycles(dut.clk_ref, 20)
    await d.pulse_start(dut)
    await d.wait_for(dut.busy, 1, 4 * d.T_REF_PS)
    t_busy = log.rises_of(2, 0, d.now_ps())
    why = [] if t_busy else ["busy did not rise"]
    why += await _abort_checks(dut, log, 0, t_busy[-1] if t_busy else d.now_ps(), d.RESET_CODE, "start")
    log.stop()
    return why


async def case_rco_stuck_low(dut, model, p, seed):
    return await _stuck(dut, 0)


async def case_rco_stuck_high(dut, model, p, seed):
    return await _stuck(dut, 1)


async def _stop_after(dut, model, p, seed, periods, level, saved=d.RESET_CODE, do_reset=True, scale=1.0):
    """A search whose clock stops at `level` right after the rising edge that ends `periods` timed
    periods (pd: low)."""
    if do_reset:
        await _settle_reset(dut)
    part = d.Part(model, p, scale)
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    t_busy = await _start_search(dut, rco, log)
    while sum(1 for r in rco.rises if r > t_busy) < periods + 1:
        await RisingEdge(dut.rco)
    await Timer(1, unit="us")         # past the code change that the edge brings
    if int(dut.busy.value) != 1:
        rco.stop(level)
        log.stop()
        return [f"busy fell before the clock stopped (after {periods} periods)"]
    trial = d.code_of(dut)
    rco.stop(level)
    why = await _abort_checks(dut, log, t_busy, rco.rises[-1], saved, "the last rco edge")
    if trial == tuple(saved):
        why.append(f"the trial code at the stop equals the saved code {trial}: the case shows nothing")
    log.stop()
    return why


async def case_pd_in_coarse(dut, model, p, seed):
    return await _stop_after(dut, model, p, seed, 2, 0)


async def case_pd_in_fine(dut, model, p, seed):
    return await _stop_after(dut, model, p, seed, 8, 0)


async def case_pd_in_walk(dut, model, p, seed):
    return await _stop_after(dut, model, p, seed, 12, 0)


async def case_rco_stops_high_in_fine(dut, model, p, seed):
    return await _stop_after(dut, model, p, seed, 7, 1)


async def case_pd_from_trimmed_code(dut, model, p, seed):
    """A search converges; a second one is cut by pd: the code returns to the first search's result."""
    scale = d.Part.scale_for(model, p, (9, 30), 1024)
    part = d.Part(model, p, scale)
    s = await d.run_search(dut, part, seed)
    why = check_search(part, s)
    if why or s.final is None:
        return ["first search: " + "; ".join(why or ["no final code"])]
    return await _stop_after(dut, model, p, seed + 7, 3, 0, saved=s.final, do_reset=False, scale=scale)


async def case_rco_too_slow(dut, model, p, seed):
    """A clock of 6.25 kHz (5120 counts) that keeps running: the first timed period saturates the counter."""
    await _settle_reset(dut)
    scale = d.Part.scale_for(model, p, (8, 0), 5120)
    part = d.Part(model, p, scale)
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    t_busy = await _start_search(dut, rco, log)
    while not any(r > t_busy for r in rco.rises):
        await RisingEdge(dut.rco)
    first = min(r for r in rco.rises if r > t_busy)
    why = await _abort_checks(dut, log, t_busy, first, d.RESET_CODE, "the first rco edge")
    rco.stop(0)
    log.stop()
    return why


async def _late_first_edge(dut, model, p, seed, delay_cycles):
    await _settle_reset(dut)
    part = d.Part(model, p, 1.0)
    log = d.CodeLog(dut)
    await d.pulse_start(dut)
    await d.wait_for(dut.busy, 1, 4 * d.T_REF_PS)
    t_busy = log.rises_of(2, 0, d.now_ps())[-1]
    await Timer(delay_cycles * d.T_REF_PS - (d.now_ps() - t_busy), unit="ps")
    rco = d.Rco(dut, part, seed)
    rco.start()
    return part, rco, log, t_busy


async def case_first_edge_late(dut, model, p, seed):
    """The clock starts 3000 reference cycles after start (pd released just before it): no abort."""
    part, rco, log, t_busy = await _late_first_edge(dut, model, p, seed, 3000)
    s = d.Search()
    s.t_start = t_busy
    t_max = int(part.period_s((0, 0)) * 1e12)
    if not await d.wait_for(dut.done, 1, 24 * t_max):
        why = ["no done"]
    else:
        s.t_done = d.now_ps()
        await ReadOnly()
        s.final = d.code_of(dut)
        s.flags = tuple(int(x.value) for x in (dut.busy, dut.done, dut.err))
        await Timer(1, unit="ps")
        s.iterations = d.whole_periods(rco.rises, s.t_start, s.t_done)
        s.late_changes = d.late_changes(log, rco.all_rises, s.t_start, s.t_done)
        why = check_search(part, s)
    rco.stop(0)
    log.stop()
    return why


async def case_first_edge_too_late(dut, model, p, seed):
    """The clock starts 4200 reference cycles after start: aborted 4095 cycles after start."""
    await _settle_reset(dut)
    log = d.CodeLog(dut)
    await d.pulse_start(dut)
    await d.wait_for(dut.busy, 1, 4 * d.T_REF_PS)
    t_busy = log.rises_of(2, 0, d.now_ps())[-1]
    rco = d.Rco(dut, d.Part(model, p, 1.0), seed)

    async def late():
        await Timer(4200 * d.T_REF_PS, unit="ps")
        rco.start()
    task = cocotb.start_soon(late())
    why = await _abort_checks(dut, log, t_busy, t_busy, d.RESET_CODE, "start")
    task.cancel()
    rco.stop(0)
    log.stop()
    return why


async def case_restart_after_abort(dut, model, p, seed):
    """An abort (clock stuck low), then the clock runs and a new search converges with err cleared."""
    why = await _stuck(dut, 0)
    part = d.Part(model, p, d.Part.scale_for(model, p, (3, 100), 1024))
    s = await d.run_search(dut, part, seed, do_reset=False)
    return why + check_search(part, s)


async def case_start_while_busy(dut, model, p, seed):
    """Start pulses during the coarse, fine and walk periods (3, 8, 12) change nothing: the same code in the same
    number of periods as the same part and seed without them, one busy and one done."""
    part = d.Part(model, p, d.Part.scale_for(model, p, (6, 40), 1024))
    ref = await d.run_search(dut, part, seed)
    why = ["reference search: " + w for w in check_search(part, ref)]
    await _settle_reset(dut)
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    t_busy = await _start_search(dut, rco, log)
    for k in (2, 7, 11):                # coarse, fine, the walk's first period (a search takes 12 or more)
        while sum(1 for r in rco.rises if r > t_busy) < k + 1:
            await RisingEdge(dut.rco)
        await d.wait_mid_period(dut, rco)
        if int(dut.busy.value) != 1:
            why.append(f"busy fell before the pulse in period {k + 1}: the case shows nothing there")
        await d.pulse_start(dut)
    t_max = int(part.period_s((0, 0)) * 1e12)
    if not await d.wait_for(dut.done, 1, 24 * t_max):
        why.append("no done")
    else:
        t_done = d.now_ps()
        final = d.code_of(dut)
        n = d.whole_periods(rco.rises, t_busy, t_done)
        for _ in range(3):
            await RisingEdge(dut.rco)
        busy_n = len(log.rises_of(2, t_busy - 1, d.now_ps()))
        done_n = len(log.rises_of(3, t_busy - 1, d.now_ps()))
        if (final, n) != (ref.final, ref.iterations):
            why.append(f"ended at {final} in {n} periods, without the pulses {ref.final} in {ref.iterations}")
        if busy_n != 1 or done_n != 1:
            why.append(f"busy rose {busy_n} times, done {done_n} times")
        why += [f"code change away from an rco edge at {t}" for t, _ in
                d.late_changes(log, rco.all_rises, t_busy, t_done)]
    rco.stop(0)
    log.stop()
    return why


async def case_start_held_high(dut, model, p, seed):
    """start held high through the search and after it: one search only."""
    part = d.Part(model, p, d.Part.scale_for(model, p, (11, 90), 1024))
    await _settle_reset(dut)
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    await RisingEdge(dut.rco)
    await d.wait_mid_period(dut, rco)
    await FallingEdge(dut.clk_ref)
    dut.start.value = 1
    t_max = int(part.period_s((0, 0)) * 1e12)
    why = []
    if not await d.wait_for(dut.done, 1, 24 * t_max):
        why.append("no done")
    final = d.code_of(dut)
    for _ in range(4):
        await RisingEdge(dut.rco)
    await ClockCycles(dut.clk_ref, 8)
    busy_n = len(log.rises_of(2, 0, d.now_ps()))
    if busy_n != 1:
        why.append(f"busy rose {busy_n} times with start held high")
    if d.code_of(dut) != final or int(dut.done.value) != 1:
        why.append("code or done moved after done with start held high")
    if final is not None and abs(part.count_error(final)) > ERR_MAX:
        why.append(f"final code {final} is {part.count_error(final):+.2f} counts from 1024")
    dut.start.value = 0
    rco.stop(0)
    log.stop()
    return why


async def _reset_mid_search(dut, model, p, seed, stop_clock):
    part = d.Part(model, p, d.Part.scale_for(model, p, (2, 20), 1024))
    await _settle_reset(dut)
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    t_busy = await _start_search(dut, rco, log)
    while sum(1 for r in rco.rises if r > t_busy) < 7:
        await RisingEdge(dut.rco)
    await Timer(5, unit="us")
    why = []
    trial = d.code_of(dut)
    if trial == d.RESET_CODE:
        why.append("the trial code equals the reset code: the case shows nothing")
    if stop_clock:
        await FallingEdge(dut.clk_ref)
        dut.clk_en.value = 0
        await Timer(100, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")           # no clock edge in between (clock stopped, or edges 15.6 ns apart)
    await ReadOnly()
    if not at_reset_values(dut):
        why.append(f"1 ns into the reset: code {d.code_of(dut)}, busy {dut.busy.value}, done "
                   f"{dut.done.value}, err {dut.err.value}; expected {d.RESET_CODE} idle")
    await Timer(300, unit="ns")
    dut.rst_n.value = 1
    if stop_clock:
        await Timer(300, unit="ns")
        await d.clock_on(dut)
    for _ in range(3):
        await RisingEdge(dut.rco)
    await ClockCycles(dut.clk_ref, 8)
    if not at_reset_values(dut):
        why.append("after the reset's release a search ran or the code moved")
    rco.stop(0)
    log.stop()
    # and the logic works after it
    s = await d.run_search(dut, part, seed + 1, do_reset=False)
    return why + ["search after the reset: " + w for w in check_search(part, s)]


async def case_reset_mid_search(dut, model, p, seed):
    return await _reset_mid_search(dut, model, p, seed, stop_clock=False)


async def case_reset_mid_search_clk_stopped(dut, model, p, seed):
    return await _reset_mid_search(dut, model, p, seed, stop_clock=True)


async def case_double_edge_glitch(dut, model, p, seed):
    """Every rising edge comes as a double edge (high 40 ns, low 40 ns, then the real edge): the second
    edge is not a period; the search converges as usual."""
    part = d.Part(model, p, d.Part.scale_for(model, p, (7, 50), 1024))
    s = await d.run_search(dut, part, seed, glitch_ps=(40_000, 40_000))
    return check_search(part, s)


async def case_recalibrate_after_drift(dut, model, p, seed):
    """A search, then the part's frequency moves 2 % and a second search from the trimmed code converges."""
    part = d.Part(model, p, d.Part.scale_for(model, p, (10, 60), 1024))
    s = await d.run_search(dut, part, seed)
    why = ["first search: " + w for w in check_search(part, s)]
    part2 = d.Part(model, p, part.scale * 1.02)
    s2 = await d.run_search(dut, part2, seed + 1, do_reset=False)
    why += ["second search: " + w for w in check_search(part2, s2)]
    if s.final == s2.final:
        why.append(f"the second search ended at the first one's code {s.final} after a 2 % move")
    return why


# ---- reference loss: clk_ref stopped in each state of a search (ref_ok) ---------------------------------
#
# gt_cal's header, Reference loss: ref_ok low clears busy and the search's state without a clock, so the
# committed code is on the pins for as long as clk_ref is away; when it runs again the logic stays idle
# until a fresh start, which begins a new search (no frozen count resumed). Each case stops clk_ref in one
# state of a search for a time, restarts it and raises ref_ok, checks that nothing moved, then gives a
# start (what a stale search would have swallowed) and checks that a fresh search of 16 periods from the
# first coarse trial (8, 0) converges.
#
# Two orders of the loss, one per stop time:
#   ref_ok first (1 us): ref_ok falls (pd_xo), clk_ref runs REF_EDGES_AFTER more cycles, then stops;
#   clock first (100 us, 10 ms): clk_ref stops, and ref_ok falls REF_DETECT_PS later (a detector's delay)
#   with no clock edge at all after it.
# On restart clk_ref runs first and ref_ok rises REF_DETECT_PS later, between clock edges. The oscillator
# (rco) keeps running throughout at the code on the pins.
#
# The states: the wait for the first rco edge, a coarse trial (period 3), the settling period (5), a fine
# trial (8), the walk (13), and the end's three edges (gt_cal's header, The end of a search): after E (the
# last period taken), after E+1 (the final code in the trial register) and after E+2 (the code committed).
# The bench finds the period by counting rco edges and the end's edges from gt_cal's own flops (fin1,
# end2, end3), and checks gt_cal's state register at the stop so that a case shows the state it names;
# everything else it checks at the pins. A loss before E+1 leaves the committed code as it was and done
# low; from E+1 on, the result is written whatever ref_ok does (the committed code on the pins at E+2,
# done at E+3, on the first edges after the restart if clk_ref stopped before them).

REF_PHASES = {  # name: (timed periods before the stop, or the end's flop set at the stop; gt_cal's state)
    "wait": (0, 1), "coarse": (2, 2), "settle": (4, 3), "fine": (7, 4), "walk": (12, 5),
    "end_e": ("fin1", 6), "end_e1": ("end2", 6), "end_e2": ("end3", 6),
}
REF_STOPS = {"1us": (1_000_000, True), "100us": (100_000_000, False), "10ms": (10_000_000_000, False)}
REF_DETECT_PS = 200_017          # detector's delay: off the clock's 15.625 ns grid, so between edges
REF_EDGES_AFTER = 3              # clk_ref rising edges between ref_ok's fall and the stop (ref_ok first)
REF_PART_CODE = (5, 70)          # the part's target code: away from the default code (4, 94)

REF_CASES = [f"ref_stop_{ph}_{t}" for ph in REF_PHASES for t in REF_STOPS]
REF_OTHER = ["ref_stop_idle_after_done", "ref_ok_low_no_clock", "start_while_ref_ok_low",
             "start_edges_after_ref_ok"]
OTHER_CASES += REF_CASES + REF_OTHER


def _outputs(dut):
    """(code, busy, done, err) at the pins; None for a bit unknown."""
    flags = tuple(int(x.value) if x.value.is_resolvable else None for x in (dut.busy, dut.done, dut.err))
    return (d.code_of(dut),) + flags


async def _sample(dut):
    """The pins now (read-only phase), then out of it."""
    await ReadOnly()
    out = _outputs(dut)
    await Timer(1, unit="ps")
    return out


async def _clock_off(dut):
    dut.clk_en.value = 0
    await Timer(1, unit="ns")


async def _ref_restart(dut):
    """clk_ref runs again; ref_ok rises REF_DETECT_PS later, between edges."""
    await d.clock_on(dut)
    await Timer(REF_DETECT_PS - 1000, unit="ps")
    dut.ref_ok.value = 1


async def _fresh_search(dut, part, rco, log, seed, what="search after the restart"):
    """A start with the clock running: a fresh search of 16 periods from the first coarse trial (8, 0)
    that converges (check_search)."""
    s = await d.run_search(dut, part, seed, do_reset=False, rco=rco, log=log)
    why = check_search(part, s)
    if s.iterations is not None and s.iterations != PERIODS_MAX:
        why.append(f"{s.iterations} periods, a fresh search takes {PERIODS_MAX}")
    if s.trace and tuple(s.trace[0][:2]) != (8, 0):
        why.append(f"first period at {tuple(s.trace[0][:2])}, a fresh search's first trial is (8, 0)")
    return [f"{what}: {w}" for w in why], s


async def _reach_phase(dut, rco, t_busy, phase):
    """Wait, with the search running, until the point of `phase`: mid-period of its period, or just after
    the clock edge that sets the end's flop."""
    when, _ = REF_PHASES[phase]
    if when == 0:
        await Timer(1, unit="us")                      # start was mid-period: the first edge is far off
        return
    if isinstance(when, int):
        while sum(1 for r in rco.rises if r > t_busy) < when + 1:
            await RisingEdge(dut.rco)
        await FallingEdge(dut.rco)                     # mid-period, past the code change
        return
    while sum(1 for r in rco.rises if r > t_busy) < PERIODS_MAX + 1:
        await RisingEdge(dut.rco)
    flop = getattr(dut.dut, when)
    for _ in range(8):                                 # E is 2 to 3 cycles after the edge, E+3 at most 6
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if flop.value.is_resolvable and int(flop.value) == 1:
            break
    await Timer(2, unit="ns")


async def _ref_stop(dut, model, p, seed, phase, stop):
    stop_ps, ref_first = REF_STOPS[stop]
    _, state_want = REF_PHASES[phase]
    await _settle_reset(dut)
    saved = d.RESET_CODE
    part = d.Part(model, p, d.Part.scale_for(model, p, REF_PART_CODE, 1024))
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    why = []
    t_busy = await _start_search(dut, rco, log)
    await _reach_phase(dut, rco, t_busy, phase)
    state = int(dut.dut.state.value) if dut.dut.state.value.is_resolvable else None
    at_stop = _outputs(dut)
    if state != state_want or at_stop[1] != 1:
        why.append(f"at the stop gt_cal's state is {state}, busy {at_stop[1]}, expected state {state_want} "
                   "busy: the case shows nothing")
    trial = at_stop[0]
    if phase != "wait" and trial == saved:
        why.append(f"the trial code at the stop equals the committed code {saved}: the case shows nothing")
    result = phase in ("end_e1", "end_e2")           # the end is past E+1: the result is written
    # the loss
    if ref_first:
        await FallingEdge(dut.clk_ref)
        await Timer(3, unit="ns")
        dut.ref_ok.value = 0
        t_loss = d.now_ps()
        first = await _sample(dut)                     # before the next clock edge (12 ns off)
        want_first = (trial if phase == "end_e2" else saved, 0, 0, 0)
        if first != want_first:
            why.append(f"1 ps after ref_ok fell (clock running): {first}, expected {want_first}")
        await ClockCycles(dut.clk_ref, REF_EDGES_AFTER)
        await _clock_off(dut)
        # E+2 and E+3 came in the edges after the fall
        want = (trial if result else saved, 0, 1 if result else 0, 0)
    else:
        await _clock_off(dut)
        await Timer(REF_DETECT_PS - 1000, unit="ps")
        dut.ref_ok.value = 0
        t_loss = d.now_ps()
        want = (trial if phase == "end_e2" else saved, 0, 0, 0)
    during = await _sample(dut)
    if during != want:
        why.append(f"with no clock and ref_ok low: {during}, expected {want} (code, busy, done, err)")
    t_from = d.now_ps()
    await Timer(stop_ps - (d.now_ps() - t_loss), unit="ps")
    moved = [e for e in log.events if e[0] > t_from]
    if moved:
        why.append(f"{len(moved)} output change(s) while the clock was stopped, first {moved[0]}")
    # the restart: for as long as a whole search (17 rco edges), nothing moves but the end's writes (from
    # E+1 on: the result committed, done set), and no search resumes
    t_restart = d.now_ps()
    await _ref_restart(dut)
    for _ in range(PERIODS_MAX + 1):
        await RisingEdge(dut.rco)
    await ClockCycles(dut.clk_ref, 8)
    after = await _sample(dut)
    want_after = (trial if result else saved, 0, 1 if result else 0, 0)
    if after != want_after:
        why.append(f"{PERIODS_MAX + 1} rco periods after the restart: {after}, expected {want_after}")
    if log.rises_of(2, t_restart, d.now_ps()):
        why.append("busy rose after the restart with no start: the stale search resumed")
    stray = [e for e in log.events if e[0] > t_restart and (not result or e[1] != trial or e[2:] not in
                                                          ((0, 0, 0), (0, 1, 0)))]
    if stray:
        why.append(f"{len(stray)} output change(s) after the restart with no start, first {stray[0]}")
    if result and trial is not None and abs(part.count_error(trial)) > ERR_MAX:
        why.append(f"the committed result {trial} is {part.count_error(trial):+.2f} counts from 1024")
    # the start that a frozen search would have swallowed
    w, _ = await _fresh_search(dut, part, rco, log, seed + 1)
    why += w
    rco.stop(0)
    log.stop()
    return why


def _ref_case(phase, stop):
    async def case(dut, model, p, seed):
        return await _ref_stop(dut, model, p, seed, phase, stop)
    case.__doc__ = f"clk_ref stopped in the search's {phase} for {stop} with ref_ok low, then restarted."
    return case


for _ph in REF_PHASES:
    for _st in REF_STOPS:
        globals()[f"case_ref_stop_{_ph}_{_st}"] = _ref_case(_ph, _st)


async def case_ref_stop_idle_after_done(dut, model, p, seed):
    """A search converges; clk_ref stops for 100 us and ref_ok falls: code, done and err held (ref_ok does
    not clear them), and held after the restart; a fresh search then converges."""
    part = d.Part(model, p, d.Part.scale_for(model, p, REF_PART_CODE, 1024))
    s = await d.run_search(dut, part, seed)
    why = ["first search: " + w for w in check_search(part, s)]
    rco = d.Rco(dut, part, seed + 1)
    log = d.CodeLog(dut)
    rco.start()
    await RisingEdge(dut.rco)
    want = (s.final, 0, 1, 0)
    await _clock_off(dut)
    await Timer(REF_DETECT_PS, unit="ps")
    dut.ref_ok.value = 0
    got = await _sample(dut)
    if got != want:
        why.append(f"ref_ok low after done: {got}, expected {want}")
    await Timer(100, unit="us")
    await _ref_restart(dut)
    for _ in range(3):
        await RisingEdge(dut.rco)
    got = await _sample(dut)
    if got != want:
        why.append(f"after the restart: {got}, expected {want}")
    if len(log.events) > 1:
        why.append(f"outputs moved: {log.events[1:3]}")
    w, _ = await _fresh_search(dut, part, rco, log, seed + 2)
    rco.stop(0)
    log.stop()
    return why + w


async def case_ref_ok_low_no_clock(dut, model, p, seed):
    """No clock at all: clk_ref stopped, reset asserted and released, ref_ok low and high again, all
    without an edge: the reset values throughout, no unknown bit; then the clock runs, nothing starts by
    itself, and a search converges."""
    why = []
    await _clock_off(dut)
    dut.start.value = 0
    dut.rst_n.value = 0
    await Timer(200, unit="ns")
    level = 0
    dut.ref_ok.value = level
    await Timer(100, unit="ns")
    dut.rst_n.value = 1
    for label in ("ref_ok low, rst_n released, no clock", "ref_ok high, no clock", "ref_ok low again, no clock"):
        await Timer(500, unit="ns")
        await ReadOnly()
        if not at_reset_values(dut) or unknown_bits(dut):
            why.append(f"{label}: {_outputs(dut)}, {unknown_bits(dut)} unknown bits")
        await Timer(1, unit="ps")
        level = 1 - level
        dut.ref_ok.value = level
    # ref_ok is high now; the clock runs after 1 us
    await Timer(1, unit="us")
    await d.clock_on(dut)
    part = d.Part(model, p, d.Part.scale_for(model, p, REF_PART_CODE, 1024))
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    for _ in range(2):
        await RisingEdge(dut.rco)
    await ReadOnly()
    if not at_reset_values(dut):
        why.append(f"clock on, no start: {_outputs(dut)}, expected the reset values")
    await Timer(1, unit="ps")
    w, _ = await _fresh_search(dut, part, rco, log, seed + 1, what="search")
    rco.stop(0)
    log.stop()
    return why + w


async def case_start_while_ref_ok_low(dut, model, p, seed):
    """A search converges (done high); clk_ref stops and ref_ok falls; clk_ref runs again with ref_ok still
    low and a start is given: nothing starts, done and err clear, the code stays; ref_ok rises: still idle
    (the start is not remembered); a new start begins a fresh search."""
    part = d.Part(model, p, d.Part.scale_for(model, p, REF_PART_CODE, 1024))
    s = await d.run_search(dut, part, seed)
    why = ["first search: " + w for w in check_search(part, s)]
    rco = d.Rco(dut, part, seed + 1)
    log = d.CodeLog(dut)
    rco.start()
    await _clock_off(dut)
    dut.ref_ok.value = 0
    await Timer(10, unit="us")
    await d.clock_on(dut)                  # ref_ok still low: the detector has not seen the clock yet
    await ClockCycles(dut.clk_ref, 10)
    await d.pulse_start(dut)
    await ClockCycles(dut.clk_ref, 10)
    got = await _sample(dut)
    if got != (s.final, 0, 0, 0):
        why.append(f"start with ref_ok low: {got}, expected {(s.final, 0, 0, 0)} (nothing started, done cleared)")
    await Timer(5, unit="us")
    dut.ref_ok.value = 1
    for _ in range(3):
        await RisingEdge(dut.rco)
    got = await _sample(dut)
    if got != (s.final, 0, 0, 0):
        why.append(f"3 rco periods after ref_ok rose: {got}, expected {(s.final, 0, 0, 0)}")
    if log.rises_of(2, 0, d.now_ps()):
        why.append("busy rose before a start with ref_ok high")
    w, _ = await _fresh_search(dut, part, rco, log, seed + 2)
    rco.stop(0)
    log.stop()
    return why + w


async def case_start_edges_after_ref_ok(dut, model, p, seed):
    """ref_ok's release takes two clk_ref edges (clock running): a start whose rise is taken on the second
    edge after ref_ok rose starts nothing; one taken on the third starts a search on that edge, which
    converges in 16 periods."""
    part = d.Part(model, p, d.Part.scale_for(model, p, REF_PART_CODE, 1024))
    await _settle_reset(dut)
    rco = d.Rco(dut, part, seed)
    log = d.CodeLog(dut)
    rco.start()
    why = []
    for taken_on, starts in ((2, False), (3, True)):
        await RisingEdge(dut.rco)
        await d.wait_mid_period(dut, rco)
        dut.ref_ok.value = 0
        await ClockCycles(dut.clk_ref, 20)     # the clock runs with ref_ok low: nothing moves
        await FallingEdge(dut.clk_ref)
        dut.ref_ok.value = 1                   # edge 1 is the next rising edge
        for _ in range(taken_on - 1):
            await FallingEdge(dut.clk_ref)
        dut.start.value = 1                    # taken first on edge `taken_on`
        await RisingEdge(dut.clk_ref)
        t_edge = d.now_ps()
        await FallingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        dut.start.value = 0
        rises = log.rises_of(2, t_edge - 1, d.now_ps())
        if starts:
            if rises != [t_edge]:
                why.append(f"start taken on edge {taken_on} after ref_ok rose: busy rose at {rises}, "
                           f"expected on that edge at {t_edge} ps")
        elif rises:
            why.append(f"start taken on edge {taken_on} after ref_ok rose started a search")
    s = d.Search()
    s.t_start = t_edge
    if not await d.wait_for(dut.done, 1, 24 * int(part.period_s((0, 0)) * 1e12)):
        why.append("no done after the start on edge 3")
    else:
        s.t_done = d.now_ps()
        await ReadOnly()
        s.final = d.code_of(dut)
        s.flags = tuple(int(x.value) for x in (dut.busy, dut.done, dut.err))
        await Timer(1, unit="ps")
        s.iterations = d.whole_periods(rco.rises, s.t_start, s.t_done)
        s.late_changes = d.late_changes(log, rco.all_rises, s.t_start, s.t_done)
        why += check_search(part, s)
        if s.iterations != PERIODS_MAX:
            why.append(f"{s.iterations} periods, a search takes {PERIODS_MAX}")
    rco.stop(0)
    log.stop()
    return why
