"""Statistical eye of the link from the driver's far-end pulse response."""

import os
import sys

import numpy as np
from scipy.special import ndtr

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
from model import eye  # noqa: E402

UI_S = eye.UI_S
NOISE_V = 2e-3
JITTER_S = 2e-12
BER_TARGET = 1e-12
PHASES_PER_UI = 512
BIN_V = 0.1e-3
JITTER_SPAN = 8.0           # the jitter kernel reaches +/- 8 sigma
SCAN_UI = 1.0               # the eye's middle is sought this far either side of the peak


def _positive(name, x):
    v = measure._scalar(name, x)
    if not v > 0.0:
        raise ValueError(f"{name} must be positive, got {v}")
    return v


def decision_cursors_v(t_s, pulse_v, phase_s, ui_s=UI_S):
    """Cursors seen by a decision sampled at phase_s after its bit's leading edge:

        c_j = p(phase + j UI),  j = ..., -1, 0, 1, ...  (j > 0 post-cursors, j < 0 pre-cursors)

    over every j whose instant falls inside the record. Returns (c0_v, others_v)."""
    t, p = eye._pulse(t_s, pulse_v)
    phase = measure._scalar("phase_s", phase_s)
    ui = _positive("ui_s", ui_s)
    j = np.arange(int(np.ceil((t[0] - phase) / ui)), int(np.floor((t[-1] - phase) / ui)) + 1)
    if 0 not in j:
        raise ValueError(f"phase {phase:.4g} s falls outside the record")
    c = np.interp(phase + j * ui, t, p)
    return float(c[j == 0][0]), c[j != 0]


def isi_distribution(cursors_v, bin_v=BIN_V):
    """Distribution of the intersymbol interference y = sum_j b_j c_j, b_j independent and 0 or 1
    with probability 1/2 each:

        P_y = P_0 * (1/2)(delta(y) + delta(y - c_1)) * (1/2)(delta(y) + delta(y - c_2)) * ...

    on the grid y_i = y_min + i bin_v, y_min = sum of the negative cursors; a cursor that falls
    between two grid points shares its probability between them in proportion, which keeps the
    mean. Returns (y_v, probability)."""
    c = measure._vector("cursors_v", cursors_v, 0)
    step = _positive("bin_v", bin_v)
    magnitude = np.abs(c)
    size = int(np.sum(np.floor(magnitude / step) + 1)) + 1
    probability = np.zeros(size)
    probability[0] = 1.0
    for a in magnitude / step:
        whole = int(a)
        part = a - whole
        moved = np.zeros(size)
        moved[whole:] += (1.0 - part) * probability[:size - whole]
        if whole + 1 < size:
            moved[whole + 1:] += part * probability[:size - whole - 1]
        probability = 0.5 * (probability + moved)
    y = np.minimum(c, 0.0).sum() + np.arange(size) * step
    return y, probability


def bit_error_ratio(v_zero_v, main_v, isi_v, isi_probability, noise_v=NOISE_V):
    """Bit error ratio of one decision, ones and zeros equally likely, slicing at 0 V:

        BER = (1/2) sum_i P_i [ Q((v0 + c0 + y_i) / sigma) + Q(-(v0 + y_i) / sigma) ]

    v0 the all-zeros level, c0 the main cursor, (y_i, P_i) the ISI distribution, sigma the rms
    noise (V), Q the Gaussian tail."""
    v0 = measure._scalar("v_zero_v", v_zero_v)
    c0 = measure._scalar("main_v", main_v)
    y = measure._vector("isi_v", isi_v)
    probability = measure._vector("isi_probability", isi_probability)
    sigma = _positive("noise_v", noise_v)
    if y.size != probability.size:
        raise ValueError(f"isi_v has {y.size} values, isi_probability {probability.size}")
    if np.any(probability < 0) or abs(probability.sum() - 1.0) > 1e-9:
        raise ValueError("isi_probability is not a distribution")
    q_one = ndtr(-(v0 + c0 + y) / sigma)
    q_zero = ndtr((v0 + y) / sigma)
    return float(0.5 * np.sum(probability * (q_one + q_zero)))


def jittered_ber(phase_s, ber, jitter_s=JITTER_S):
    """Bathtub with Gaussian sampling jitter of sigma_t rms:

        BER_J(phi) = integral BER(phi - tau) g(tau) dtau,  g Gaussian of sigma_t

    BER is held constant over each step of the uniform phase grid, so the weights are the
    Gaussian's probability over each step. The result covers the phases at least 8 sigma_t from
    both ends of the grid. Returns (phase_s, ber)."""
    phase = measure._vector("phase_s", phase_s, 2)
    b = measure._vector("ber", ber, 2)
    sigma = _positive("jitter_s", jitter_s)
    if b.size != phase.size:
        raise ValueError(f"phase_s has {phase.size} values, ber {b.size}")
    step = np.diff(phase)
    if not np.all(step > 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("phase_s is not a uniform increasing grid")
    dt = step.mean()
    reach = int(np.ceil(JITTER_SPAN * sigma / dt))
    if 2 * reach + 1 > phase.size:
        raise ValueError("the phase grid is shorter than the jitter kernel")
    edges = (np.arange(-reach, reach + 2) - 0.5) * dt / sigma
    weight = np.diff(ndtr(edges))
    weight /= weight.sum()
    return phase[reach:phase.size - reach], np.convolve(b, weight, mode="valid")


def decision_ber(t_s, pulse_v, v_zero_v, phase_s, ui_s=UI_S, noise_v=NOISE_V, bin_v=BIN_V):
    """Bit error ratio of a decision at each sampling phase, without jitter:

        BER(phi) = bit_error_ratio(v0, c0(phi), isi_distribution(c_j(phi)), sigma)

    c_j(phi) from decision_cursors_v, phase measured from the bit's leading edge at the source.
    Returns the BER at each phase of phase_s."""
    t, p = eye._pulse(t_s, pulse_v)
    phase = measure._vector("phase_s", phase_s)
    ui = _positive("ui_s", ui_s)
    ber = np.empty(phase.size)
    for k, phi in enumerate(phase):
        c0, others = decision_cursors_v(t, p, phi, ui)
        y, probability = isi_distribution(others, bin_v)
        ber[k] = bit_error_ratio(v_zero_v, c0, y, probability, noise_v)
    return ber


def eye_centre_phase_s(phase_s, ber, ber_target=BER_TARGET):
    """Middle of the eye on a bathtub: the middle of the widest run of consecutive phases at the
    eye's lowest level,

        open(phi) = BER(phi) <= max(target, min BER) (1 + 1e-6)

    which is the eye at the target where it reaches the target, else the phases at its lowest
    BER (the factor keeps a flat floor's rounding in the run). The run is found as the PRBS7
    eye's is (eye.widest_open_run), and its middle rounded up to a whole step. s."""
    phase = measure._vector("phase_s", phase_s)
    b = measure._vector("ber", ber)
    target = _positive("ber_target", ber_target)
    if b.size != phase.size:
        raise ValueError(f"phase_s has {phase.size} values, ber {b.size}")
    if np.any(b < 0) or np.any(b > 1) or np.any(np.diff(phase) <= 0):
        raise ValueError("ber must lie in 0..1 and phase_s increase")
    level = max(target, float(b.min())) * (1.0 + 1e-6)
    first, length = eye.widest_open_run(np.where(b <= level, 1.0, -1.0))
    return float(phase[first + length // 2])


def bathtub(t_s, pulse_v, v_zero_v, ui_s=UI_S, noise_v=NOISE_V, jitter_s=JITTER_S,
            phases_per_ui=PHASES_PER_UI, bin_v=BIN_V, ber_target=BER_TARGET):
    """Bit error ratio against sampling phase across one UI centred on the eye's middle:

        BER(phi) = BER_J of decision_ber(phi),  phi_c - UI/2 <= phi <= phi_c + UI/2

    in steps of UI / phases_per_ui, phase measured from the bit's leading edge at the source.
    phi_c is eye_centre_phase_s of BER_J over t_main +/- SCAN_UI (the part of it inside the
    pulse's record), never the main cursor t_main itself: over a lossy channel the eye opens well
    before the pulse's peak. Returns (phase_s, ber); raises ValueError where the UI about phi_c
    leaves the record."""
    t, p = eye._pulse(t_s, pulse_v)
    ui = _positive("ui_s", ui_s)
    sigma_t = _positive("jitter_s", jitter_s)
    steps = measure._count("phases_per_ui", phases_per_ui, lo=8)
    dt = ui / steps
    reach = int(np.ceil(JITTER_SPAN * sigma_t / dt))
    half = steps // 2
    scan = int(round(SCAN_UI * steps))
    phase = eye.main_cursor_time_s(t, p) + np.arange(-scan - reach, scan + reach + 1) * dt
    phase = phase[(phase >= t[0]) & (phase <= t[-1])]
    ber = decision_ber(t, p, v_zero_v, phase, ui, noise_v, bin_v)
    phase, ber = jittered_ber(phase, ber, sigma_t)
    centre = int(np.flatnonzero(phase == eye_centre_phase_s(phase, ber, ber_target))[0])
    if centre < half or centre + half >= phase.size:
        raise ValueError("the UI about the eye's middle leaves the pulse's record")
    return phase[centre - half:centre + half + 1], ber[centre - half:centre + half + 1]


def eye_width_ui(phase_s, ber, ui_s=UI_S, ber_target=BER_TARGET):
    """Eye width at a bit error ratio: the span of phase around the lowest BER over which
    BER <= target, each end placed where log10 BER crosses log10 target between grid points
    (held at the grid's end if it never crosses there). 0 where the lowest BER is above target."""
    phase = measure._vector("phase_s", phase_s, 2)
    b = measure._vector("ber", ber, 2)
    ui = _positive("ui_s", ui_s)
    target = _positive("ber_target", ber_target)
    if b.size != phase.size:
        raise ValueError(f"phase_s has {phase.size} values, ber {b.size}")
    if np.any(b < 0) or np.any(b > 1) or np.any(np.diff(phase) <= 0):
        raise ValueError("ber must lie in 0..1 and phase_s increase")
    best = int(np.argmin(b))
    if b[best] > target:
        return 0.0
    log_b = np.log10(np.maximum(b, 1e-300))
    log_t = np.log10(target)
    ends = []
    for direction in (-1, 1):
        k = best
        while 0 <= k + direction < b.size and b[k + direction] <= target:
            k += direction
        out = k + direction
        if not 0 <= out < b.size:
            ends.append(phase[k])
            continue
        share = (log_t - log_b[k]) / (log_b[out] - log_b[k])
        ends.append(phase[k] + share * (phase[out] - phase[k]))
    return float((ends[1] - ends[0]) / ui)


def statistical_eye_width_ui(t_s, pulse_v, v_zero_v, ui_s=UI_S, noise_v=NOISE_V,
                             jitter_s=JITTER_S, ber_target=BER_TARGET):
    """Eye width at ber_target (UI) from the bathtub, with noise_v (V rms) and jitter_s (s rms).

    The bit error ratio here is an estimate, not a count. It assumes:
      - bits independent and equally likely 0 or 1 (not the PRBS7's own sequence);
      - every cursor of the pulse response, the response taken as 0 outside its record;
      - Gaussian noise of noise_v rms (2 mV) added to the far-end differential voltage, independent of
        the data, and a receiver that slices at 0 V with no offset of its own;
      - Gaussian random jitter of jitter_s rms (2 ps) on the sampling instant, the same for every cursor
        of one decision and independent from decision to decision; no other jitter than the ISI
        that the pulse itself carries (the duty-cycle error of the half-rate clock and the
        main/post skew are not in a single pulse response);
      - the Gaussian tails extrapolated to 1e-12, far below anything a transistor run can count.
    """
    phase, ber = bathtub(t_s, pulse_v, v_zero_v, ui_s, noise_v, jitter_s, ber_target=ber_target)
    return eye_width_ui(phase, ber, ui_s, ber_target)
