"""PRBS eye of the link by superposition of the driver's far-end pulse response."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402

UI_S = 1.0 / 3e9
PHASES_PER_UI = 64

# the lane's record: 10 words of 20 bits sent bit 0 first, bits 60 to 186 compared
SENT_BITS = 200
FIRST_COMPARED_BIT = 60
COMPARED_BITS = 127


def _pulse(t_s, pulse_v):
    t = measure._vector("t_s", t_s, 3)
    p = measure._vector("pulse_v", pulse_v, 3)
    if t.size != p.size:
        raise ValueError(f"t_s has {t.size} points, pulse_v {p.size}")
    step = np.diff(t)
    if not np.all(step > 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("t_s is not a uniform increasing grid")
    if not np.max(p) > 0.0:
        raise ValueError("the pulse has no positive main cursor")
    return t, p


def prbs_waveform_v(t_s, pulse_v, bits, v_zero_v, ui_s=UI_S):
    """Waveform of a bit sequence by superposition of the single-bit pulse response.

        v(t) = v0 + sum_k b_k p(t - k UI)

    p is the response to a lone 1 among zeros less the all-zeros level v0 (V), on the uniform
    grid t_s (s) from the 50 % point of the bit's leading edge; it is taken as 0 outside the
    record. b_k (0 or 1) is sent from t = k UI. Returns (t_s, v_v) on the pulse's grid, from 0 to
    the end of the last bit's record."""
    t, p = _pulse(t_s, pulse_v)
    b = measure._bits("bits", bits)
    v0 = measure._scalar("v_zero_v", v_zero_v)
    ui = measure._scalar("ui_s", ui_s)
    if not ui > 0:
        raise ValueError("ui_s must be positive")
    dt = t[1] - t[0]
    t_out = t[0] + np.arange(int(np.ceil((b.size * ui + t[-1] - t[0]) / dt)) + 1) * dt
    v = np.full(t_out.size, v0)
    for k in np.flatnonzero(b):
        v += np.interp(t_out - k * ui, t, p, left=0.0, right=0.0)
    return t_out, v


def main_cursor_time_s(t_s, pulse_v):
    """Time of the main cursor, the middle of the pulse's peak: t_main = mean of the t where
    p(t) = max p (one instant unless the peak is flat), s."""
    t, p = _pulse(t_s, pulse_v)
    return float(np.mean(t[p == p.max()]))


def cursors_v(t_s, pulse_v, ui_s=UI_S, n_post=1):
    """Main and post cursors: c_j = p(t_main + j UI), j = 0 .. n_post, V."""
    t, p = _pulse(t_s, pulse_v)
    ui = measure._scalar("ui_s", ui_s)
    if not ui > 0:
        raise ValueError("ui_s must be positive")
    n = measure._count("n_post", n_post)
    t_at = main_cursor_time_s(t, p) + np.arange(n + 1) * ui
    if t_at[-1] > t[-1]:
        raise ValueError(f"post cursor {n} falls after the record")
    return np.interp(t_at, t, p)


def widest_open_run(heights_v):
    """The widest run of consecutive phases with an open eye, h > 0, in a scan that does not wrap.
    Returns (first, length) in phases, the earlier run on a tie; (0, 0) where no phase is open."""
    h = measure._vector("heights_v", heights_v)
    best_first, best_length, first = 0, 0, None
    for k, is_open in enumerate(np.append(h > 0.0, False)):
        if is_open and first is None:
            first = k
        elif not is_open and first is not None:
            if k - first > best_length:
                best_first, best_length = first, k - first
            first = None
    return best_first, best_length


def eye_centre_phase(t_s, v_v, bits, t_main_s, ui_s=UI_S):
    """Centre of the eye, in phase steps of UI / 64 from the main cursor, over a scan of
    +/- 1 UI about it:

        h(j) = min over ones of v(t_main + k UI + j UI/64) - max over zeros of the same,
        j = -64 .. 63

    bit k of bits is sent from t = k UI, so t_main is the first bit's main cursor. The centre is
    the middle of the widest run of phases with h > 0 (widest_open_run), rounded up to a whole
    step; 0 where no phase is open."""
    b = measure._bits("bits", bits)
    ui = measure._scalar("ui_s", ui_s)
    t_main = measure._scalar("t_main_s", t_main_s)
    steps = np.arange(-PHASES_PER_UI, PHASES_PER_UI)
    ones = b == 1
    heights = np.empty(steps.size)
    for i, j in enumerate(steps):
        v = measure.sample_levels(t_s, v_v, t_main, ui, b.size, j * ui / PHASES_PER_UI)
        heights[i] = v[ones].min() - v[~ones].max()
    first, length = widest_open_run(heights)
    if length == 0:
        return 0
    return int(steps[first + length // 2])


def inner_eye(t_s, pulse_v, v_zero_v, bits, first_compared, n_compared, ui_s=UI_S):
    """Inner eye of the superposed waveform over the compared bits, as the lane measures its
    transistor waveform (measure.inner_eye, 64 phases across the UI):

        h(phi) = min over ones of v(t_k + phi) - max over zeros of v(t_k + phi)

    bits are all those sent, bit k from t = k UI; bits first_compared .. first_compared +
    n_compared - 1 are compared. The UI scan is centred on the eye (eye_centre_phase), not on
    the main cursor: the eye of a slow pulse opens well before its peak. Its phases stay on the
    main cursor's grid of UI / 64. Returns (height_v, width_ui)."""
    b = measure._bits("bits", bits)
    first = measure._count("first_compared", first_compared)
    n = measure._count("n_compared", n_compared, lo=2)
    if first + n > b.size:
        raise ValueError(f"bits {first} .. {first + n - 1} are not all sent ({b.size} bits)")
    ui = measure._scalar("ui_s", ui_s)
    t, v = prbs_waveform_v(t_s, pulse_v, b, v_zero_v, ui)
    compared = b[first:first + n]
    t_main = first * ui + main_cursor_time_s(t_s, pulse_v)
    centre = eye_centre_phase(t, v, compared, t_main, ui)
    t_first = t_main + (centre - PHASES_PER_UI // 2) * ui / PHASES_PER_UI
    height_v, width_ui, _ = measure.inner_eye(t, v, compared, t_first, ui, PHASES_PER_UI)
    return height_v, width_ui


def prbs7_eye(t_s, pulse_v, v_zero_v, ui_s=UI_S):
    """The lane's PRBS7 inner eye from a pulse response: measure.prbs7(200) sent bit 0 first,
    bits 60 to 186 compared. Returns (height_v, width_ui)."""
    bits = measure.prbs7(SENT_BITS)
    return inner_eye(t_s, pulse_v, v_zero_v, bits, FIRST_COMPARED_BIT, COMPARED_BITS, ui_s)


def best_n(eye_height_v):
    """Best de-emphasis setting: N* = argmax over N of h(N), the smaller N on a tie.
    eye_height_v[N] is the inner eye height at N post legs, N = 0, 1, ..."""
    h = measure._vector("eye_height_v", eye_height_v)
    return int(np.argmax(h))
