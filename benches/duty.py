"""Duty-cycle measurements of a clock pair: one function a quantity."""

import numpy as np

from measure import _scalar, _vector, _count


def crossings(t_s, x):
    """Zero crossings of x(t), linearly interpolated: (times, rising), rising True where x goes
    from below zero to above it."""
    t = _vector("t_s", t_s, 2)
    v = _vector("x", x, 2)
    if t.size != v.size:
        raise ValueError(f"t_s has {t.size} points and x {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t_s does not increase")
    s = v > 0
    i = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, s[i + 1]


def period_duties(t_s, x, check=True):
    """The high fraction of x, in per cent, of every whole period from one rising crossing to the
    next: a list of (start, end, duty). With check, a period 20 % off the median length (a glitch
    or a lost edge) fails."""
    tc, rising = crossings(t_s, x)
    rises = tc[rising]
    falls = tc[~rising]
    out = []
    for a, b in zip(rises[:-1], rises[1:]):
        f = falls[(falls > a) & (falls < b)]
        if f.size != 1:
            if check:
                raise ValueError(f"period from {a:.4g} s to {b:.4g} s has {f.size} falling crossings")
            out.append((a, b, float("nan")))
            continue
        out.append((a, b, 100.0 * (f[0] - a) / (b - a)))
    if out and check:
        lengths = np.array([b - a for a, b, _ in out])
        odd = np.abs(lengths / np.median(lengths) - 1.0) > 0.2
        if odd.any():
            a, b, _ = out[int(np.argmax(odd))]
            raise ValueError(f"period from {a:.4g} s to {b:.4g} s is {(b - a) * 1e12:.1f} ps against "
                             f"a median of {np.median(lengths) * 1e12:.1f} ps: a glitch or a lost edge")
    return out


def high_fraction_pct(t_s, x, t0_s, t1_s):
    """The share of [t0_s, t1_s] in which x is above zero, in per cent: the duty of a clock that
    may have stopped (0 or 100 %)."""
    t = _vector("t_s", t_s, 2)
    v = _vector("x", x, 2)
    t0 = _scalar("t0_s", t0_s)
    t1 = _scalar("t1_s", t1_s)
    if t.size != v.size:
        raise ValueError(f"t_s has {t.size} points and x {v.size}")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is outside the record")
    grid = np.linspace(t0, t1, 20001)
    return 100.0 * float(np.mean(np.interp(grid, t, v) > 0))


def residual_pct(duties, n_periods):
    """The largest |duty - 50 %| over the last n_periods periods."""
    n = _count("n_periods", n_periods, 1)
    if len(duties) < n:
        raise ValueError(f"{len(duties)} periods, {n} needed")
    last = [d for _, _, d in duties[-n:]]
    if not np.all(np.isfinite(last)):
        raise ValueError("a period among the last holds no single falling crossing")
    return max(abs(d - 50.0) for d in last)


def regular(duties, period_s, n_periods, tol=0.2):
    """Whether the last n_periods periods are each within tol of period_s."""
    n = _count("n_periods", n_periods, 1)
    if len(duties) < n:
        return False
    return all(abs((b - a) / period_s - 1.0) <= tol and np.isfinite(d) for a, b, d in duties[-n:])


def settle_s(duties, t_enable_s, limit_pct, n_periods):
    """Time from t_enable_s to the end of the last period whose duty is more than limit_pct off
    50 % (zero if none after t_enable_s); None where one of the last n_periods periods is still
    off, so that the window never showed the loop settled."""
    t_en = _scalar("t_enable_s", t_enable_s)
    limit = _scalar("limit_pct", limit_pct)
    if residual_pct(duties, n_periods) > limit:
        return None
    off = [b for a, b, d in duties if a >= t_en and not abs(d - 50.0) <= limit]
    return max(off) - t_en if off else 0.0


def worst(values):
    """The largest of a run's figures (each duty's), whatever their order."""
    v = _vector("values", values, 1)
    return float(np.max(v))


def tone_amplitude(t_s, v, f_hz, t0_s, t1_s, n_points=4096):
    """Amplitude of v's component at f_hz over [t0_s, t1_s] (a whole number of periods),
    from v resampled on a uniform grid."""
    t = _vector("t_s", t_s, 2)
    y = _vector("v", v, 2)
    f = _scalar("f_hz", f_hz)
    t0 = _scalar("t0_s", t0_s)
    t1 = _scalar("t1_s", t1_s)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is outside the record")
    cycles = (t1 - t0) * f
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"window holds {cycles:.4f} periods, not a whole number")
    grid = t0 + (t1 - t0) * np.arange(n_points) / n_points
    yg = np.interp(grid, t, y)
    return float(2.0 * abs(np.mean(yg * np.exp(-2j * np.pi * f * grid))))


def headroom_pct(trim_v, lowest_v, highest_v):
    """The trim's place in its range, the span the amplifier can drive it over: its distance to
    the nearer end, in per cent of the span."""
    v = _scalar("trim_v", trim_v)
    lo = _scalar("lowest_v", lowest_v)
    hi = _scalar("highest_v", highest_v)
    if hi <= lo:
        raise ValueError(f"range {lo} to {hi} V is empty")
    return 100.0 * min(v - lo, hi - v) / (hi - lo)


def edge_times(t_s, v, lo_v, hi_v, t0_s, t1_s):
    """The slowest rise and the slowest fall of v between lo_v and hi_v within [t0_s, t1_s], in
    seconds: (rise, fall). A transition that leaves one level and turns back before the other
    (a swing short of hi_v or lo_v) makes that edge None."""
    t = _vector("t_s", t_s, 2)
    y = _vector("v", v, 2)
    lo = _scalar("lo_v", lo_v)
    hi = _scalar("hi_v", hi_v)
    t0 = _scalar("t0_s", t0_s)
    t1 = _scalar("t1_s", t1_s)
    if t.size != y.size:
        raise ValueError(f"t_s has {t.size} points and v {y.size}")
    if not lo < hi:
        raise ValueError(f"levels {lo} and {hi} V: the low one must be below")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is outside the record")
    events = []
    for level, name in ((lo, "lo"), (hi, "hi")):
        tc, up = crossings(t, y - level)
        events += [(tx, name, bool(u)) for tx, u in zip(tc, up) if t0 <= tx <= t1]
    events.sort()
    rises, falls = [], []
    complete = {"rise": True, "fall": True}
    for (ta, na, ua), (tb, nb, ub) in zip(events[:-1], events[1:]):
        if na == "lo" and ua and nb == "hi" and ub:
            rises.append(tb - ta)
        elif na == "hi" and not ua and nb == "lo" and not ub:
            falls.append(tb - ta)
        elif na == nb == "lo" and ua and not ub:
            complete["rise"] = False      # rose through lo and fell back short of hi
        elif na == nb == "hi" and not ua and ub:
            complete["fall"] = False      # fell through hi and rose back short of lo
    return (max(rises) if rises and complete["rise"] else None,
            max(falls) if falls and complete["fall"] else None)
