"""Block runs that give the Gartick model its parameters at one corner: measure(workdir) -> Params.

Each run is a short ngspice deck of the macro's blocks, written into `workdir` with the corner's models
($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST, the drawn cells extracted) included. The blocks are wired
here as the top wires them (gartick.spice), with the routes' estimated loads (gartick_wires) and the
always-on logic's pin drivers (a kit CMOS gate fed through 1 kOhm, as in benches/lib/drive.spice); the
top subcircuit itself is not used, so that the model bench's transistor runs of the top check the top's
wiring against the blocks.

1. dc (operating points, one deck, `alter` of the pin drivers' inputs between them): the bias loop
   (gt_bias, gt_fine, MN1 in gt_core) with every block that it feeds, its relaxation loop held open as in
   the noise bench: the timing node c1 held at a mid-ramp voltage (HOLD_V) by a bench source through
   1 kOhm that reads the charge current k I_R, the latch's held side vclkb at 0.15 V, q = 0 and qb = 1
   from pins. At coarse 0 and the fine codes 0, 1, 2, ..., 64 (one bit at a time) and 127:
   I_R (a 0 V sense source between gt_bias's rtop port and the string), V(rtop), R_eff = V(rtop)/I_R and
   the charge current; at fine 64 and the coarse codes 0, 1, 2, 4, 8 and 15: the charge current, so each
   coarse branch's units are 12 (I_chg(bit) - I_chg(0)) / I_R, the base's 12 I_chg(0) / I_R. Then an
   .ac at 10 kHz at five hold voltages from 0 to V(rtop) gives the timing node's capacitance, averaged
   over the ramp (Simpson): c_node (the MIM, the sense gate, switch junctions, wiring), printed beside
   the model's C as a cross-check.
2. loop (transient): the relaxation loop closed, all blocks as in the top, from pd release at (15, 64),
   then stepped on the pins to (0, 64); from the half periods (successive full-swing edges of clk) at
   each code, half = R_eff C / k + t_d,def R_eff / R_eff(f_def) is solved for C and t_d,def (two codes,
   two unknowns). C is the capacitance that the ramp charges to the trip (the timing node's, with the
   trip's offset from V(rtop) folded in); t_d is what stays of a half period at every slope (comparator,
   latch, restorer, switches), which scales with 1 / I_R (gartick_model).
3. lag (transient, the dc deck's circuit, pins stepped by PWL with the fine bits 3 ns apart, bit i at
   +3i ns, as the step bench's routes): pd released at 1 us, then every 35 us a step (LAG_STEPS):
   coarse 0 -> 8 at fine 0, fine 0 -> 64, the carries 64 -> 63 and 63 -> 64, fine 64 -> 32, all at
   coarse 8. Each step's charge deficit E = integral of (I_end - I_chg(t)) over LAG_WINDOW (about a period
   at the default code) after it, I_end the mean over the window's last 2 us. The coarse step (no fine
   switch moves, I_R does not move) gives q_inj, the charge that the charge path's node takes per unit of
   ln(I_new / I_old); the four fine steps give the bias loop's lag time rising and falling and the kick
   of a fine switch turned off and on (lag_fit).
4. noise (operating points, .ac and .noise, the dc deck's circuit at the default code, Sparse: KLU breaks
   .noise): the noise bench's method on this circuit. The static trip (the decision current i(Vb) at
   zero) is searched by regula falsi on the hold's voltage; there the comparator's noise referred to c1
   over f_lo = 1 / (16 T) to (pi/2) f_c (f_c its gain's -3 dB point; bandwidth_hz), and the charge
   current's noise in a period's window, as a white-equivalent density 2 var_q / T.

Every failure raises BlockError: a run that fails, a figure it cannot give, or a state that is not the
expected one (the bias loop off, a charge current that is not there).
"""

import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

from gartick import measure as m  # noqa: E402
from gartick import decks  # noqa: E402
import gartick_model as gm  # noqa: E402

HOLD_V = 0.2             # V(c1) of the dc and lag decks: the middle of the ramp (0 to about 0.41 V)
VCLKB_HOLD_V = 0.15      # the latch's held side (as in the noise bench)
FINE_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127]
COARSE_CODES = [0, 1, 2, 4, 8, 15]
COARSE_AT_FINE = 64
N_REF = 12               # units of the reference mirrors (PM1, PR1, PR2): k = units / N_REF
AC_POINTS = 5            # hold voltages of the .ac, 0 to V(rtop), for Simpson's rule

LAG_WINDOW = 30e-6       # about a period at the default code: the first period's two ramps see this much
LAG_SKEW = 3e-9          # fine bit i reaches its pin i * 3 ns after bit 0 (the step bench's routes)
LOOP_FIT = ((15, 64), (0, 64))
LOOP_HALVES = (4, 2)     # half periods timed at each code (whole periods: C1 and C2 alike)
LOOP_SETTLE = (2, 1)     # half periods skipped: after pd release (its first edges come while the bias
                         # starts), after the step (the first half after the one that holds the step)


class BlockError(Exception):
    """A block run failed or could not give its figure."""


def env(name):
    return decks.env(name, BlockError)


bits = decks.bits


# --- decks ------------------------------------------------------------------------------------------

pin_dc = decks.pin_dc


def pin_pwl(pin, points, vdd, edge=10e-9):
    """A pin from the always-on logic through a PWL (gartick.decks.pin_pwl)."""
    return decks.pin_pwl(pin, points, vdd, edge)


def code_pwl(schedule, vdd, skew=0.0, coarse="k"):
    """The 11 code pins (coarse: <coarse>0..3, fine: f0..6) through a schedule [(t, coarse, fine)], the
    first at t = 0; fine bit i changes i * skew after the schedule's time."""
    out = []
    for i in range(4):
        out.append(pin_pwl(f"{coarse}{i}", [(t, bits(c, 4)[i]) for t, c, _ in schedule], vdd))
    for i in range(7):
        out.append(pin_pwl(f"f{i}", [(t + (i * skew if k else 0.0), bits(f, 7)[i])
                                     for k, (t, _, f) in enumerate(schedule)], vdd))
    return "\n".join(out)


SUPPLY = "Vsup vs 0 {vdd}\nRsup vs vdd 10"

# the relaxation loop held open (dc and lag decks): blocks as in gartick.spice, with the routes' loads
HELD_CHAIN = f"""
xbias   vdd 0 pd rtop_b nref vbp gt_bias
Virtop  rtop_b rtop 0
xfine   rtop 0 vdd f0 f1 f2 f3 f4 f5 f6 gt_fine
xcoarse vdd 0 pd vbp k0 k1 k2 k3 ichg gt_coarse
xtcap   vdd 0 ichg q qb c1 c2 gt_tcap
xcore   vdd 0 pd vbp rtop nref c1 c2 vclk vclkb gt_core
xrest   vdd 0 pd vbp vclk vclkb qr qbr clk gt_restore
xwires  0 c1 c2 rtop nref vbp vclk vclkb ichg q qb f0 f1 f2 f3 f4 f5 f6 gartick_wires
Xload   clk vdd 0 gt_clkload
* bench probes: the timing node held at a point of its ramp through 1 kOhm (i(vhold): the charge
* current), the latch's held side at {VCLKB_HOLD_V} V (as in the noise bench)
Vhold   c1h 0 DC {HOLD_V} AC 1
Rhold   c1h c1 1k
Vb      vbh 0 DC {VCLKB_HOLD_V}
Rb      vbh vclkb 1k
"""

# the relaxation loop closed (loop deck): the top's wiring, written out
LOOP_CHAIN = """
xbias   vdd 0 pd rtop nref vbp gt_bias
xfine   rtop 0 vdd f0 f1 f2 f3 f4 f5 f6 gt_fine
xcoarse vdd 0 pd vbp k0 k1 k2 k3 ichg gt_coarse
xtcap   vdd 0 ichg q qb c1 c2 gt_tcap
xcore   vdd 0 pd vbp rtop nref c1 c2 vclk vclkb gt_core
xrest   vdd 0 pd vbp vclk vclkb q qb clk gt_restore
xwires  0 c1 c2 rtop nref vbp vclk vclkb ichg q qb f0 f1 f2 f3 f4 f5 f6 gartick_wires
Xload   clk vdd 0 gt_clkload
"""

NODESET = ".nodeset v(nref)=0.9 v(vbp)={vdd-0.75} v(rtop)=0.4 v(ichg)=0.8 v(vclk)=0.45"


def run_deck(workdir, name, body, control):
    """Write deck `name`.sp into workdir and run it; returns the log. Raises on any ngspice error."""
    deck = os.path.join(workdir, f"{name}.sp")
    text = "\n".join([
        f"Gartick model block run: {name}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'drive.spice')}",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ])
    with open(deck, "w") as fh:
        fh.write(text + "\n")
    log = os.path.join(workdir, f"{name}.log")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=workdir, stdout=fh, stderr=subprocess.STDOUT)
    with open(log) as fh:
        out = fh.read()
    bad = [ln for ln in out.splitlines()
           if ln.lower().startswith("error") or "simulation interrupted" in ln.lower()
           or "doanalyses" in ln.lower() or "no convergence" in ln.lower()]
    if rc != 0 or bad:
        raise BlockError(f"ngspice failed on {name} (exit {rc}): {bad[:3]}; see {log}")
    return out


def parse_rows(log, tag):
    """Lines `tag key v1 v2 ...` echoed by a deck: {key: [floats]}."""
    out = {}
    for ln in log.splitlines():
        p = ln.split()
        if len(p) >= 3 and p[0] == tag:
            try:
                out[p[1]] = [float(x) for x in p[2:]]
            except ValueError as exc:
                raise BlockError(f"unparsed line of the {tag} run: {ln!r}") from exc
    return out


# --- 1. dc ------------------------------------------------------------------------------------------

def dc_alters(coarse, fine, vdd):
    lines = [f"alter vin_k{i} dc = {(1 - b) * vdd}" for i, b in enumerate(bits(coarse, 4))]
    lines += [f"alter vin_f{i} dc = {(1 - b) * vdd}" for i, b in enumerate(bits(fine, 7))]
    return "\n".join(lines)


def dc_run(workdir, vdd):
    """The dc deck: operating points at the fine and coarse codes, then the .ac of the timing node at the
    default code. Returns (rows {"c_f": [V(rtop), I_R, I_chg, V(ichg), V(vclk)]}, [(V_hold, C)])."""
    points = [(0, f) for f in FINE_CODES] + [(c, COARSE_AT_FINE) for c in COARSE_CODES if c != 0]
    if COARSE_AT_FINE not in FINE_CODES:
        points.append((0, COARSE_AT_FINE))
    ctl = []
    for c, f in points:
        ctl += [dc_alters(c, f, vdd), "op",
                f"echo \"OP {c}_{f} $&v(rtop) $&i(virtop) $&i(vhold) $&v(ichg) $&v(vclk)\""]
    # .ac of the timing node at the default code, at hold voltages from 0 to V(rtop)
    ctl += [dc_alters(gm.DEFAULT_CODE[0], gm.DEFAULT_CODE[1], vdd), "op", "let vrt0 = v(rtop)",
            "set pl = $curplot", "setplot const", "let vrt = {$pl}.vrt0"]
    for j in range(AC_POINTS):
        ctl += [f"let vh = vrt*{j / (AC_POINTS - 1):.6g}", "alter vhold dc = $&vh", "ac lin 1 10k 10k",
                "let yc = -imag(i(vhold))/(2*pi*10e3)", f"echo \"AC {j} $&const.vh $&yc\""]
    body = "\n".join([SUPPLY, pin_dc("pd", 0, vdd), pin_dc("q", 0, vdd), pin_dc("qb", 1, vdd),
                      *[pin_dc(f"k{i}", 0, vdd) for i in range(4)],
                      *[pin_dc(f"f{i}", 0, vdd) for i in range(7)],
                      HELD_CHAIN, NODESET, ".option rshunt=1e12 itl1=300"])
    log = run_deck(workdir, "dc", body, "\n".join(ctl))
    rows = parse_rows(log, "OP")
    if len(rows) != len(points):
        raise BlockError(f"dc: {len(rows)} operating points read, expected {len(points)}")
    ac = parse_rows(log, "AC")
    if len(ac) != AC_POINTS:
        raise BlockError(f"dc: {len(ac)} .ac points read, expected {AC_POINTS}")
    return rows, [tuple(ac[str(j)]) for j in range(AC_POINTS)]


# --- 2. loop ----------------------------------------------------------------------------------------

def half_periods(t, clk, vdd, after, before):
    """Times between successive full-swing edges of clk (either direction) in [after, before]."""
    e = sorted([x for x in m.edges(t, clk, vdd, True) if after <= x <= before]
               + [x for x in m.edges(t, clk, vdd, False) if after <= x <= before])
    return e, [b - a for a, b in zip(e, e[1:])]


def loop_run(workdir, vdd, t_half_guess):
    """The relaxation loop from pd release at LOOP_FIT[0], stepped to LOOP_FIT[1]; returns the mean half
    period at each code (over LOOP_HALVES halves after LOOP_SETTLE). t_half_guess: a long estimate of each
    code's half period, which sets the segments' lengths."""
    (ca, fa), (cb, fb) = LOOP_FIT
    t_rel = 2e-6
    # pd release: the bias starts (under 15 us) and the preset lets the first ramp go (its release waits for
    # the bias to settle: up to about 35 us at slow), then the halves
    t_step = t_rel + 40e-6 + (LOOP_SETTLE[0] + LOOP_HALVES[0] + 0.5) * t_half_guess[0]
    t_stop = t_step + (1 + LOOP_SETTLE[1] + LOOP_HALVES[1] + 0.5) * t_half_guess[1]
    sched = [(0.0, ca, fa), (t_step, cb, fb)]
    body = "\n".join([SUPPLY, pin_pwl("pd", [(0.0, 1), (t_rel, 0)], vdd), code_pwl(sched, vdd), LOOP_CHAIN])
    ctl = "\n".join(["save v(clk)", f"tran 20n {t_stop:.9g}", "wrdata loop.txt v(clk)"])
    run_deck(workdir, "loop", body, ctl)
    t, (clk,) = m.read_wrdata(os.path.join(workdir, "loop.txt"), ncols=1)
    out = []
    for k, (a, b) in enumerate(((t_rel, t_step), (t_step, t_stop))):
        _, h = half_periods(t, clk, vdd, a, b)
        use = h[LOOP_SETTLE[k]:LOOP_SETTLE[k] + LOOP_HALVES[k]]
        if len(use) < LOOP_HALVES[k]:
            raise BlockError(f"loop: {len(use)} half periods timed in [{a * 1e6:.4g}, {b * 1e6:.4g}] us, "
                             f"need {LOOP_HALVES[k]}")
        g = m.glitches(t, clk, vdd, a, b)
        if g:
            raise BlockError(f"loop: {g} runt(s) or glitch period(s) on clk in [{a * 1e6:.4g}, {b * 1e6:.4g}] us")
        out.append(sum(use) / len(use))
    return out


# --- 3. lag -----------------------------------------------------------------------------------------

LAG_STEPS = [("coarse", 30e-6, (0, 0), (8, 0)), ("up", 65e-6, (8, 0), (8, 64)),
             ("carry_dn", 100e-6, (8, 64), (8, 63)), ("carry", 135e-6, (8, 63), (8, 64)),
             ("down", 170e-6, (8, 64), (8, 32))]
LAG_RELEASE = 1e-6
LAG_END = 205e-6


def lag_run(workdir, vdd):
    """The held loop through the steps of LAG_STEPS, each from the one before (pd released at
    LAG_RELEASE). Returns {step: (I before, I_end, E)}: the charge current before the step, at the end of
    its window, and the charge deficit E = integral of (I_end - I) over the window."""
    sched = [(0.0, *LAG_STEPS[0][2])]
    for name, ts, old, new in LAG_STEPS:
        if sched[-1][1:] != old:
            raise BlockError(f"lag: step {name} does not start from the code before it")
        sched.append((ts, *new))
    body = "\n".join([SUPPLY, pin_pwl("pd", [(0.0, 1), (LAG_RELEASE, 0)], vdd),
                      pin_dc("q", 0, vdd), pin_dc("qb", 1, vdd), code_pwl(sched, vdd, skew=LAG_SKEW),
                      HELD_CHAIN, ".option rshunt=1e12"])
    ctl = "\n".join(["save i(vhold)", f"tran 20n {LAG_END:.9g} 0 100n", "wrdata lag.txt i(vhold)"])
    run_deck(workdir, "lag", body, ctl)
    t, (ich,) = m.read_wrdata(os.path.join(workdir, "lag.txt"), ncols=1)
    out = {}
    for name, ts, _, _ in LAG_STEPS:
        try:
            out[name] = charge_deficit(t, ich, ts, LAG_WINDOW)
        except (BlockError, m.MeasureError) as exc:
            raise BlockError(f"lag, {name} step: {exc}") from None
    return out


def charge_deficit(t, i, ts, window):
    """(I before, I_end, E) of a current i(t) stepped at ts: its mean over 2.5 to 0.5 us before the step,
    its mean over the window's last 2 us, and E = integral of (I_end - i) over [ts, ts + window]."""
    i_before = m.average(t, i, ts - 2.5e-6, ts - 0.5e-6)
    i_end = m.average(t, i, ts + window - 2e-6, ts + window)
    if not (i_before > 2e-9 and i_end > 2e-9):
        raise BlockError(f"no charge current around the step at {ts * 1e6:.4g} us ({i_before:g}, {i_end:g} A)")
    return i_before, i_end, (i_end - m.average(t, i, ts, ts + window)) * window


# --- 4. noise ---------------------------------------------------------------------------------------

NOISE_CTL = """
let ok = 1
op
let rtop0 = v(rtop)
set pl = $curplot
setplot const
let vrt = {$pl}.rtop0
let vlo = vrt - 0.06
let vhi = vrt + 0.02
alter vhold dc = vlo
op
let ib = i(vb)
set pl = $curplot
setplot const
let flo_i = {$pl}.ib
alter vhold dc = vhi
op
let ib = i(vb)
set pl = $curplot
setplot const
let fhi_i = {$pl}.ib
if flo_i >= 0 or fhi_i <= 0
  echo "NOISEFAIL the decision current does not change sign between V(c1) = $&vlo and $&vhi V"
  let ok = 0
end
let it = 0
let side = 0
let fm = fhi_i
let vm = vhi
while ok > 0 and it < 40 and abs(fm) > 1p and (vhi - vlo) > 1u
  let vm = vhi - fhi_i*(vhi - vlo)/(fhi_i - flo_i)
  alter vhold dc = vm
  op
  let ib = i(vb)
  set pl = $curplot
  setplot const
  let fm = {$pl}.ib
  if fm < 0
    let vlo = vm
    let flo_i = fm
    if side < 0
      let fhi_i = fhi_i/2
    end
    let side = -1
  else
    let vhi = vm
    let fhi_i = fm
    if side > 0
      let flo_i = flo_i/2
    end
    let side = 1
  end
  let it = it + 1
end
if ok > 0 and abs(fm) > 1p
  echo "NOISEFAIL no trip point within 40 runs"
  let ok = 0
end
if ok > 0
  alter vhold dc = vm
  op
  echo "TRIP x $&const.vm $&v(rtop) $&i(vhold) $&v(vclk) $&v(q) $&v(qb)"
  ac dec 20 1k 100meg
  let gm = mag(i(vb))
  let yc = -imag(i(vhold))/(2*pi*real(frequency))
  wrdata noise_ac.txt gm yc
  noise v(hb) vhold dec 20 FLO 100meg
  setplot previous
  wrdata noise_comp.txt inoise_spectrum
  noise v(hi) vhold dec 20 FLO 100meg
  setplot previous
  wrdata noise_ichg.txt onoise_spectrum
end
"""


def integ(f, y, f1, f2):
    """Trapezoid integral of y(f) over [f1, f2] on a log-spaced grid (linear between points)."""
    tot = 0.0
    for (a, ya), (b, yb) in zip(zip(f, y), zip(f[1:], y[1:])):
        lo, hi = max(a, f1), min(b, f2)
        if hi <= lo:
            continue
        y_lo = ya + (yb - ya) * (lo - a) / (b - a)
        y_hi = ya + (yb - ya) * (hi - a) / (b - a)
        tot += (hi - lo) * (y_lo + y_hi) / 2
    return tot


def bandwidth_hz(f, g):
    """The comparator's bandwidth from its gain g(f) (from c1 to the decision current): the -3 dB point
    against the gain at the sweep's first frequency, as the noise bench takes it. Where the gain turns
    back up before it falls so far (feedthrough from c1 past the vclk node's pole: seen at the slow
    corner), the pole of a single-pole roll-off through the point where the gain has fallen to 0.9 of
    its low-frequency value. Returns (f_c, method): 1 for the -3 dB point, 2 for the single-pole one."""
    g0 = g[0]
    for target, method in ((g0 / math.sqrt(2), 1), (0.9 * g0, 2)):
        for i in range(1, len(g)):
            if g[i] > g[i - 1] and g[i - 1] > target:
                break                      # the gain turns back up before the target: try the next
            if g[i] < target:
                x = f[i - 1] * (f[i] / f[i - 1]) ** ((g[i - 1] - target) / (g[i - 1] - g[i]))
                return (x if method == 1 else x / math.sqrt(1 / 0.81 - 1)), method
    raise BlockError(f"noise: the comparator's gain ({g0:g} S at {f[0]:g} Hz) does not fall to 0.9 of it "
                     f"within {f[-1]:g} Hz")


def window_var(f, s, tw):
    """Charge variance that a current noise of one-sided density s(f) leaves in a window tw:
    integral of s(f) sin^2(pi f tw)/(pi f)^2 df (the noise bench's window), the mean 1/(2 pi^2 f^2) of the
    window above 2.25 / tw."""
    def w(x):
        if x <= 2.25 / tw:
            return (math.sin(math.pi * x * tw) / (math.pi * x)) ** 2
        return 1 / (2 * math.pi ** 2 * x ** 2)
    y = [si * w(x) for x, si in zip(f, s)]
    tail = s[-1] / (2 * math.pi ** 2 * f[-1])
    return integ(f, y, f[0], f[-1]) + tail


def noise_run(workdir, vdd, period):
    """The held loop at the default code with the comparator at its static trip (the decision current
    i(Vb) at zero): the comparator's noise referred to c1 over f_lo .. (pi/2) f_c, the charge current's
    noise in a period's window. f_lo = 1 / (16 T): a search times at most 16 periods. Returns
    (vn_comp_v, s_i_a2hz, c_trip_f)."""
    flo = 1 / (16 * period)
    c, fcode = gm.DEFAULT_CODE
    body = "\n".join([SUPPLY, pin_dc("pd", 0, vdd), pin_dc("q", 0, vdd), pin_dc("qb", 1, vdd),
                      *[pin_dc(f"k{i}", b, vdd) for i, b in enumerate(bits(c, 4))],
                      *[pin_dc(f"f{i}", b, vdd) for i, b in enumerate(bits(fcode, 7))],
                      HELD_CHAIN, "Hi hi 0 Vhold 1", "Hb hb 0 Vb 1", NODESET,
                      "* sparse: KLU breaks .noise", ".option sparse rshunt=1e12 itl1=300 reltol=1e-5"])
    log = run_deck(workdir, "noise", body, NOISE_CTL.replace("FLO", f"{flo:.6g}"))
    fails = [ln for ln in log.splitlines() if ln.startswith("NOISEFAIL")]
    trip = parse_rows(log, "TRIP")
    if fails or "x" not in trip:
        raise BlockError(f"noise: {fails[:1] or 'no trip point'}; see {workdir}/noise.log")
    vm, vrt, ichg, vclk, q, qb = trip["x"]
    if q > 0.1 or qb < vdd - 0.1 or vclk < 0.2 or ichg < 2e-9:
        raise BlockError("noise: the trip point's state is not the pre-trip state (q, qb, vclk or I_chg)")
    fa, (g, yc) = m.read_wrdata(os.path.join(workdir, "noise_ac.txt"), ncols=2)
    fcmp, (sv,) = m.read_wrdata(os.path.join(workdir, "noise_comp.txt"), ncols=1)
    fi, (si,) = m.read_wrdata(os.path.join(workdir, "noise_ichg.txt"), ncols=1)
    fc, method = bandwidth_hz(fa, g)
    var_v = integ(fcmp, [x * x for x in sv], flo, math.pi / 2 * fc)
    var_q = window_var(fi, [x * x for x in si], period)
    # the node's capacitance at the trip, at 10 kHz (interpolated on the log grid)
    c_trip = min(zip(fa, yc), key=lambda p: abs(math.log(p[0] / 1e4)))[1]
    return {"vn_comp_v": math.sqrt(var_v), "s_i_a2hz": 2 * var_q / period, "c_trip_f": c_trip,
            "fc_hz": fc, "fc_method": method, "dv_trip_v": vm - vrt}


# --- the parameters ---------------------------------------------------------------------------------

def solve(a, b):
    """Solve the linear system a x = b (Gaussian elimination with partial pivoting)."""
    n = len(b)
    rows = [list(map(float, r)) + [float(y)] for r, y in zip(a, b)]
    for col in range(n):
        piv = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[piv][col]) < 1e-300:
            raise BlockError("a singular fit: the block runs cannot separate the model's terms")
        rows[col], rows[piv] = rows[piv], rows[col]
        for r in range(n):
            if r != col:
                fac = rows[r][col] / rows[col][col]
                rows[r] = [x - fac * y for x, y in zip(rows[r], rows[col])]
    return [rows[i][n] / rows[i][i] for i in range(n)]


def fine_coarse(dc):
    """R_fix and the segments from the fine codes at coarse 0; the base and branch units at fine
    COARSE_AT_FINE. A segment is R_eff(0) - R_eff(2^i); R_fix what is left at fine 127 by that sum."""
    for key, row in dc.items():
        if len(row) != 5:
            raise BlockError(f"dc at {key}: {len(row)} values, expected 5")
        vr, ir, ich = row[:3]
        if not (vr > 0.2 and ir > 2e-9 and ich > 2e-9):
            raise BlockError(f"dc at {key}: the bias is not in its non-zero state or there is no charge "
                             f"current (V(rtop) {vr:g} V, I_R {ir:g} A, I_chg {ich:g} A)")
    need = [f"0_{f}" for f in FINE_CODES] + [f"{c}_{COARSE_AT_FINE}" for c in COARSE_CODES]
    if any(k not in dc for k in need):
        raise BlockError(f"dc: operating points missing: {[k for k in need if k not in dc]}")
    r = {f: dc[f"0_{f}"][0] / dc[f"0_{f}"][1] for f in FINE_CODES}
    seg = [r[0] - r[1 << i] for i in range(7)]
    r_fix = r[0] - sum(seg)
    ich = {c: dc[f"{c}_{COARSE_AT_FINE}"][2] for c in COARSE_CODES}
    i_r = dc[f"0_{COARSE_AT_FINE}"][1]
    base = N_REF * ich[0] / i_r
    units = [N_REF * (ich[1 << j] - ich[0]) / i_r for j in range(4)]
    checks = {"r127_err_pct": 100 * (r_fix / r[127] - 1),
              "k15_err_pct": 100 * ((base + sum(units)) / N_REF / (ich[15] / i_r) - 1)}
    return r, seg, r_fix, base, units, checks


def lag_fit(lag, k_lag):
    """From the lag run's charge deficits: q_inj from the coarse step (no fine switch moves), then tau up,
    tau down, and the charges per fine switch turned off and on from the four fine steps:
        E = tau_dir (I_end - I_before) + q_inj ln(I_end / I_before) + k (n_off q_off + n_on q_on)."""
    i0, i1, e = lag["coarse"]
    q_inj = e / math.log(i1 / i0)
    rows, rhs = [], []
    for name, _, (_, f0), (_, f1) in LAG_STEPS[1:]:
        i0, i1, e = lag[name]
        n_off = sum(1 for i in range(7) if (f0 >> i) & 1 and not (f1 >> i) & 1)
        n_on = sum(1 for i in range(7) if (f1 >> i) & 1 and not (f0 >> i) & 1)
        up = i1 > i0
        rows.append([(i1 - i0) if up else 0.0, 0.0 if up else (i1 - i0), k_lag * n_off, k_lag * n_on])
        rhs.append(e - q_inj * math.log(i1 / i0))
    tau_up, tau_down, q_off, q_on = solve(rows, rhs)
    return {"q_inj_c": q_inj, "tau_up_s": tau_up, "tau_down_s": tau_down, "q_off_c": q_off, "q_on_c": q_on}


def fit_c_td(points, r_def):
    """C and t_d,def from half periods at two codes, [(R_eff, k, half)]:
    half = R_eff C / k + t_d,def R_eff / r_def. Raises unless both come out positive."""
    if len(points) != 2:
        raise BlockError(f"the fit takes two codes, got {len(points)}")
    c_f, td = solve([[r / k, r / r_def] for r, k, _ in points], [h for _, _, h in points])
    if not (c_f > 0 and td > 0):
        raise BlockError(f"loop: the fit gives C = {c_f:g} F, t_d = {td:g} s; half periods "
                         + ", ".join(f"{h * 1e6:.5g} us" for _, _, h in points))
    return c_f, td


def simpson_mean(points):
    """The mean of y over [x_0, x_n] by Simpson's rule, points [(x, y)] equally spaced (within 0.1 % of the
    spacing: the deck echoes them to six digits), n even."""
    n = len(points) - 1
    if n < 2 or n % 2:
        raise BlockError(f"Simpson's rule needs an odd number of points, at least 3, got {n + 1}")
    x0, xn = points[0][0], points[-1][0]
    h = (xn - x0) / n
    if not h > 0 or any(abs(points[j][0] - (x0 + j * h)) > 1e-3 * h for j in range(n + 1)):
        raise BlockError("Simpson's rule needs equally spaced, rising points")
    w = [1] + [4 if j % 2 else 2 for j in range(1, n)] + [1]
    return sum(wj * y for wj, (_, y) in zip(w, points)) * h / 3 / (xn - x0)


CAP_FACTOR = {"high": 1.11, "low": 0.89}


def measure_all(workdir):
    """Every block run at the corner of signoff's environment; returns (Params, figures): the figures are
    the supporting ones that the model bench prints beside the parameters."""
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    os.makedirs(workdir, exist_ok=True)
    dc, ac = dc_run(workdir, vdd)
    r, seg, r_fix, base, units, figs = fine_coarse(dc)
    k = [(base + sum(u for j, u in enumerate(units) if (c >> j) & 1)) / N_REF for c in range(16)]
    (ca, fa), (cb, fb) = LOOP_FIT
    ra = r[0] - sum(s for i, s in enumerate(seg) if (fa >> i) & 1)
    rb = r[0] - sum(s for i, s in enumerate(seg) if (fb >> i) & 1)
    c_node = simpson_mean(ac)
    # segment lengths from a long estimate of the half periods: C high, a generous delay
    c_guess = 1.12e-12 * CAP_FACTOR.get(os.environ.get("SIGNOFF_CAP", ""), 1.0)
    guess = [ra * c_guess / k[ca] + 1.5e-6, rb * c_guess / k[cb] + 1.5e-6]
    ha, hb = loop_run(workdir, vdd, guess)
    rdef = r[0] - sum(s for i, s in enumerate(seg) if (gm.DEFAULT_CODE[1] >> i) & 1)
    c_f, td = fit_c_td([(ra, k[ca], ha), (rb, k[cb], hb)], rdef)
    lag = lag_run(workdir, vdd)
    lagp = lag_fit(lag, k[LAG_STEPS[0][3][0]])
    v_rtop = ac[-1][0]
    p0 = dict(corner=corner, vdd_v=vdd, temp_c=temp, r_fix_ohm=r_fix, r_seg_ohm=seg, n_ref=float(N_REF),
              units_base=base, units=units, c_f=c_f, td_s=td, c_node_f=c_node, v_rtop_v=v_rtop, **lagp)
    # the period at the default code sets the noise run's window
    pre = gm.Params(**p0, vn_comp_v=1.0, s_i_a2hz=1.0)
    nz = noise_run(workdir, vdd, gm.period_s(pre, *gm.DEFAULT_CODE))
    p = gm.Params(**p0, vn_comp_v=nz["vn_comp_v"], s_i_a2hz=nz["s_i_a2hz"])
    figs.update({"c_node_pf": c_node * 1e12, "c_trip_pf": nz["c_trip_f"] * 1e12, "fc_mhz": nz["fc_hz"] / 1e6,
                 "fc_method": nz["fc_method"], "dv_trip_mv": nz["dv_trip_v"] * 1e3,
                 "half_a_us": ha * 1e6, "half_b_us": hb * 1e6})
    for name, (i0, i1, e) in lag.items():
        figs[f"lag_{name}_fc"] = e * 1e15
    return p, figs


def measure(workdir) -> "gm.Params":
    """The model's parameters at the corner of signoff's environment, from the block runs in workdir."""
    return measure_all(workdir)[0]
