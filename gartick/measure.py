"""Measurements of the Gartick benches: waveforms written by ngspice's wrdata, read into
clock edges, periods, frequency, count error and start-up time.

Every function raises MeasureError when its input cannot give the figure (a missing or
garbled file, too few edges, a clock that never swings rail to rail): a figure that cannot be
measured is never returned as a number.
"""

import math

F_REF_HZ = 32e6          # the 32 MHz system reference
TARGET_COUNTS = 1024     # reference cycles in one period at 31.25 kHz


class MeasureError(Exception):
    """A figure could not be measured from the waveform."""


def read_wrdata(path, ncols=None):
    """Read an ngspice wrdata file: each vector is a (time, value) column pair.

    Returns (t, [v0, v1, ...]). Raises MeasureError on a missing, empty or garbled file."""
    try:
        with open(path) as fh:
            lines = fh.read().split("\n")
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    t, cols = [], None
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError as exc:
            raise MeasureError(f"{path}:{n}: not a number row: {line[:60]!r}") from exc
        if len(row) < 2 or len(row) % 2:
            raise MeasureError(f"{path}:{n}: expected time/value pairs, got {len(row)} columns")
        if cols is None:
            cols = [[] for _ in range(len(row) // 2)]
        if len(row) // 2 != len(cols):
            raise MeasureError(f"{path}:{n}: column count changed")
        if any(row[2 * k] != row[0] for k in range(len(cols))):
            raise MeasureError(f"{path}:{n}: vectors on different time points")
        if t and row[0] < t[-1]:
            raise MeasureError(f"{path}:{n}: time runs backwards")
        t.append(row[0])
        for k, c in enumerate(cols):
            c.append(row[2 * k + 1])
    if not t:
        raise MeasureError(f"{path}: no data")
    if ncols is not None and len(cols) != ncols:
        raise MeasureError(f"{path}: {len(cols)} vectors, expected {ncols}")
    if any(math.isnan(x) for c in cols for x in c):
        raise MeasureError(f"{path}: NaN in the waveform")
    return t, cols


def edges(t, v, vdd, rising=True, lo=0.1, hi=0.9):
    """Times of full-swing edges of a logic waveform.

    An edge counts only when the signal came from below lo*vdd (rising) or above hi*vdd
    (falling) and goes on past the other threshold; its time is the linearly interpolated
    crossing of vdd/2. Returns the list of times."""
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("waveform too short")
    vlo, vmid, vhi = lo * vdd, 0.5 * vdd, hi * vdd
    out = []
    armed = False          # the signal has been at the starting rail since the last edge
    pending = None         # mid crossing seen, waiting for the far rail
    for i in range(len(t)):
        x = v[i] if rising else vdd - v[i]
        if x <= vlo:
            armed, pending = True, None
        elif armed and pending is None and i > 0:
            xp = v[i - 1] if rising else vdd - v[i - 1]
            if xp < vmid <= x:
                pending = t[i - 1] + (vmid - xp) * (t[i] - t[i - 1]) / (x - xp)
        if pending is not None and x >= vhi:
            out.append(pending)
            armed, pending = False, None
    return out


def mid_crossings(t, v, vdd):
    """Every crossing of vdd/2, as (time, rising, full): time linearly interpolated; full is True when the
    signal goes on to the far rail (0.9 vdd rising, 0.1 vdd falling) before it crosses vdd/2 again, False
    for a runt, which turns back first. A synchroniser that samples near mid-supply sees every one of
    them, runts included."""
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("waveform too short")
    vlo, vmid, vhi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (a < vmid <= b) or (a >= vmid > b):
            out.append([t[i - 1] + (vmid - a) * (t[i] - t[i - 1]) / (b - a), b > a, False])
        if out and not out[-1][2]:
            if (out[-1][1] and b >= vhi) or (not out[-1][1] and b <= vlo):
                out[-1][2] = True
    return [tuple(x) for x in out]


def runts(t, v, vdd, after=0.0, before=math.inf):
    """Times of the runts (mid-supply crossings that turn back before the far rail), either direction,
    in [after, before]."""
    c = mid_crossings(t, v, vdd)
    # the last crossing has not turned back (the waveform ends): not a runt
    return [x for x, _, full in c[:-1] if not full and after <= x <= before]


def glitches(t, v, vdd, after=0.0, before=math.inf, frac=0.75):
    """Runts plus glitch periods in [after, before]. The periods run between successive rising crossings
    of vdd/2, runts included (what a synchroniser counts); a period is a glitch when it is shorter than
    frac times each of its neighbours (the first and last have one). A code step that shortens the
    period is no glitch: the new period is not short against the next one."""
    rise = [x for x, up, _ in mid_crossings(t, v, vdd) if up and after <= x <= before]
    p = [b - a for a, b in zip(rise, rise[1:])]
    short = 0
    for k, x in enumerate(p):
        nb = [p[j] for j in (k - 1, k + 1) if 0 <= j < len(p)]
        if nb and all(x < frac * y for y in nb):
            short += 1
    return short + len(runts(t, v, vdd, after, before))


def rising_edges(t, v, vdd, after=0.0, before=math.inf):
    """Full-swing rising edges whose times lie in [after, before]."""
    return [x for x in edges(t, v, vdd, True) if after <= x <= before]


def periods(t, v, vdd, after=0.0):
    """Periods between successive full-swing rising edges that come after time `after`."""
    r = rising_edges(t, v, vdd, after)
    return [b - a for a, b in zip(r, r[1:])]


def frequency(t, v, vdd, after=0.0, min_periods=3, before=math.inf):
    """Mean frequency over the whole periods whose rising edges lie in [after, before] (at least
    min_periods of them). Raises when the window holds a runt or a glitch period (glitches()): such a
    sample fails, it never reads as a higher frequency."""
    r = rising_edges(t, v, vdd, after, before)
    if len(r) < min_periods + 1:
        raise MeasureError(f"{max(len(r) - 1, 0)} whole periods between {after:g} s and {before:g} s, "
                           f"need {min_periods}")
    g = glitches(t, v, vdd, after, before)
    if g:
        raise MeasureError(f"{g} runt(s) or glitch period(s) between {after:g} s and {before:g} s: "
                           "a clock that a synchroniser would miscount has no frequency")
    return (len(r) - 1) / (r[-1] - r[0])


def duty(t, v, vdd, after=0.0, min_periods=3):
    """High time over period, in percent, averaged over whole periods after `after`."""
    r = rising_edges(t, v, vdd, after)
    f = [x for x in edges(t, v, vdd, False) if x >= after]
    if len(r) < min_periods + 1:
        raise MeasureError(f"too few periods for duty ({max(len(r) - 1, 0)})")
    high = []
    for a, b in zip(r, r[1:]):
        fall = [x for x in f if a < x < b]
        if len(fall) != 1:
            raise MeasureError("a period without exactly one falling edge")
        high.append((fall[0] - a) / (b - a))
    return 100.0 * sum(high) / len(high)


def count_error(f_hz, f_ref=F_REF_HZ, target=TARGET_COUNTS):
    """abs(reference cycles in one period - target), in counts."""
    if not f_hz > 0:
        raise MeasureError(f"no frequency to count ({f_hz!r})")
    return abs(f_ref / f_hz - target)


def signed_count_error(period_s, f_ref=F_REF_HZ, target=TARGET_COUNTS):
    """Reference cycles in one period minus target: positive when the period is long."""
    if not period_s > 0:
        raise MeasureError(f"no period to count ({period_s!r})")
    return period_s * f_ref - target


def first_period_end(t, v, vdd, t0):
    """Time from t0 to the end of the first whole full-swing period of the clock after t0.

    The clock starts low after the event at t0: the first whole period runs from the first
    full-swing rising edge after t0 to the next one."""
    r = [x for x in edges(t, v, vdd, True) if x > t0]
    if len(r) < 2:
        raise MeasureError(f"no whole period after t = {t0:g} s")
    return r[1] - t0


def short_periods(t, v, vdd, after=0.0, frac=0.75, min_periods=3, before=math.inf):
    """Number of periods (full-swing rising edge to the next) after `after` that are shorter than frac
    times the median period, plus the runts (runts()), both in [after, before]: chatter, which a healthy
    clock never shows. Raises when fewer
    than min_periods whole periods are seen (a dead clock is not a clean one)."""
    r = rising_edges(t, v, vdd, after, before)
    p = [b - a for a, b in zip(r, r[1:])]
    if len(p) < min_periods:
        raise MeasureError(f"{len(p)} whole periods between t = {after:g} s and {before:g} s, need {min_periods}")
    med = sorted(p)[len(p) // 2]
    return sum(1 for x in p if x < frac * med) + len(runts(t, v, vdd, after, before))


def worst(values, key=abs):
    """The value of largest key (default: magnitude) among values; raises on an empty list."""
    vals = list(values)
    if not vals:
        raise MeasureError("nothing to take the worst of")
    if any(x is None or (isinstance(x, float) and math.isnan(x)) for x in vals):
        raise MeasureError("a missing value among those compared")
    return max(vals, key=key)


def average(t, y, t1, t2):
    """Time average of a piecewise-linear waveform y(t) over [t1, t2] (trapezoids)."""
    if not t1 < t2 or t1 < t[0] or t2 > t[-1]:
        raise MeasureError(f"average window [{t1:g}, {t2:g}] outside the waveform")

    def at(x):
        for i in range(1, len(t)):
            if t[i] >= x:
                if t[i] == t[i - 1]:
                    return y[i]
                return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        return y[-1]

    pts = [(t1, at(t1))] + [(a, b) for a, b in zip(t, y) if t1 < a < t2] + [(t2, at(t2))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t2 - t1)
