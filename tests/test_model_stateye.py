import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from model import stateye  # noqa: E402

UI = stateye.UI_S


def q(x):
    return ndtr(-x)


def rectangle_pulse(height_v, start_s, width_s, dt_s=0.1e-12, length_s=3 * UI):
    """A lone main cursor: height_v over [start, start + width), 0 elsewhere, on a fine grid."""
    t = np.arange(int(round(length_s / dt_s)) + 1) * dt_s
    p = np.where((t >= start_s) & (t < start_s + width_s), height_v, 0.0)
    return t, p


# ISI distribution

def test_isi_distribution_two_cursors():
    y, prob = stateye.isi_distribution([0.010, -0.020], 0.5e-3)
    keep = prob > 1e-12
    assert np.allclose(y[keep], [-0.020, -0.010, 0.0, 0.010])
    assert np.allclose(prob[keep], 0.25)


def test_isi_distribution_keeps_probability_and_mean():
    cursors = np.array([0.0734, -0.0311, 0.0123, 0.00271, -0.00093] * 6)
    y, prob = stateye.isi_distribution(cursors, 0.1e-3)
    assert prob.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.sum(prob * y) == pytest.approx(cursors.sum() / 2, abs=1e-9)
    assert np.sum(prob * (y - cursors.sum() / 2) ** 2) == pytest.approx(
        np.sum(cursors ** 2) / 4, rel=1e-3)


def test_isi_distribution_without_cursors():
    y, prob = stateye.isi_distribution([], 1e-3)
    assert prob[0] == 1.0 and y[0] == 0.0 and prob.sum() == 1.0


# bit error ratio: a lone main cursor A about the threshold (levels +A and -A)

@pytest.mark.parametrize("ratio", [3.0, 5.0, 7.034])
def test_ber_of_a_lone_cursor_is_q(ratio):
    sigma = 2e-3
    a = ratio * sigma
    ber = stateye.bit_error_ratio(-a, 2 * a, [0.0], [1.0], sigma)
    assert ber == pytest.approx(q(ratio), rel=1e-9)


def test_seven_sigma_is_1e12():
    sigma = 2e-3
    ber = stateye.bit_error_ratio(-7.034 * sigma, 2 * 7.034 * sigma, [0.0], [1.0], sigma)
    assert ber == pytest.approx(1e-12, rel=0.02)


def test_ber_of_an_offset_eye_averages_ones_and_zeros():
    sigma = 1e-3
    ber = stateye.bit_error_ratio(-0.004, 0.010, [0.0], [1.0], sigma)   # ones at +6, zeros at -4
    assert ber == pytest.approx(0.5 * (q(6.0) + q(4.0)), rel=1e-9)


def test_ber_with_isi():
    sigma = 1e-3
    ber = stateye.bit_error_ratio(-0.005, 0.010, [-0.002, 0.002], [0.5, 0.5], sigma)
    expected = 0.25 * (q(3.0) + q(7.0)) + 0.25 * (q(7.0) + q(3.0))
    assert ber == pytest.approx(expected, rel=1e-9)


def test_bathtub_of_a_lone_cursor():
    a = 7.034 * stateye.NOISE_V
    t, p = rectangle_pulse(2 * a, 0.5 * UI, 0.8 * UI, dt_s=1e-12)
    phase, ber = stateye.bathtub(t, p, -a)
    middle = np.abs(phase - 0.9 * UI) < 0.2 * UI
    assert np.allclose(ber[middle], q(7.034), rtol=1e-6)
    assert ber.max() == pytest.approx(0.5, rel=1e-6)


# jitter widening a known edge

def test_jitter_closes_the_eye_by_its_tails():
    """Noise far below the cursor: the noise-free BER is 0 inside [start, start + W) and 1/2
    outside, so with Gaussian jitter the BER near each edge is Q(d / sigma_t) / 2 and the width
    at 1e-12 is W - 2 sigma_t Q^-1(2e-12)."""
    width_s = 0.6 * UI
    t, p = rectangle_pulse(0.2, 0.7 * UI, width_s)
    for sigma_t in (2e-12, 4e-12):
        phase, ber = stateye.bathtub(t, p, -0.1, jitter_s=sigma_t, noise_v=1e-4)
        width = stateye.eye_width_ui(phase, ber)
        expected = (width_s - 2 * sigma_t * -ndtri(2e-12)) / UI
        assert width == pytest.approx(expected, abs=1.0e-12 / UI)


def test_jitter_kernel_at_the_edge():
    phase = np.arange(-400, 401) * 0.25e-12
    step = np.where(phase >= 0, 0.5, 0.0)
    out_phase, out = stateye.jittered_ber(phase, step, 2e-12)
    for d in (-6e-12, -2e-12, 0.0, 4e-12):
        k = int(np.argmin(np.abs(out_phase - d)))
        assert out[k] == pytest.approx(0.5 * ndtr(d / 2e-12), abs=0.015)
    assert out_phase[0] == pytest.approx(phase[0] + 64 * 0.25e-12)


def test_no_width_where_the_eye_never_reaches_the_target():
    phase = np.linspace(0, UI, 101)
    assert stateye.eye_width_ui(phase, np.full(101, 1e-9)) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_width_of_the_basin_with_the_lowest_ber(order):
    """Two basins below 1e-12, 20 and 40 points wide; the deeper one is measured, whichever
    comes first."""
    ber = np.full(200, 1e-3)
    ber[30:50] = 1e-16
    ber[120:160] = 1e-14
    ber = ber[::order]
    phase = np.arange(200) * UI / 200
    width = stateye.eye_width_ui(phase, ber)
    assert 19 / 200 <= width <= 21 / 200


# the bathtub centred on the eye, not on the peak

def lobe_pulse(spike_at_ui, height_v=0.4, edge_s=0.1 * UI, spike_v=0.1):
    """A pulse 0.9 UI wide at half height from 0.55 UI (linear edges of 0.1 UI from 0.5 UI)
    with a narrow spike on its top at spike_at_ui, which puts the peak there: the noise-free eye
    (v0 = -height/2) is the pulse's width at half height, 0.55 to 1.45 UI, whatever the spike."""
    t = np.arange(4 * 640 + 1) * UI / 640
    p = np.interp(t, [0.5 * UI, 0.5 * UI + edge_s, 1.4 * UI, 1.4 * UI + edge_s],
                  [0.0, height_v, height_v, 0.0])
    p += spike_v * np.clip(1.0 - np.abs(t - spike_at_ui * UI) / (0.03 * UI), 0.0, None)
    return t, p


@pytest.mark.parametrize("spike_at_ui", [1.35, 0.65], ids=["lobe_early", "lobe_late"])
def test_bathtub_spans_the_eye_off_the_peak(spike_at_ui):
    """The peak 0.35 UI after the eye's middle (1.0 UI), or 0.35 UI before it: a span of the
    peak +/- UI/2 would cut the eye at 0.85 or 1.15 UI and read about 0.56 UI. Centred on the
    eye it reads the whole eye less the jitter's tails, W - 2 sigma_t Q^-1(2e-12), and less the
    noise's, 7.03 sigma_n over the edge's slope at each end."""
    t, p = lobe_pulse(spike_at_ui)
    sigma_t, sigma_n = 2e-12, 1e-4
    phase, ber = stateye.bathtub(t, p, -0.2, noise_v=sigma_n, jitter_s=sigma_t)
    assert phase[-1] - phase[0] == pytest.approx(UI, rel=1e-9)
    assert (phase[0] + phase[-1]) / 2 == pytest.approx(1.0 * UI, abs=2 * UI / 512)
    width = stateye.eye_width_ui(phase, ber)
    noise_s = 2 * 7.03 * sigma_n * 0.1 * UI / 0.4
    expected = (0.9 * UI - 2 * sigma_t * -ndtri(2e-12) - noise_s) / UI
    assert width == pytest.approx(expected, abs=1.0e-12 / UI)
    assert stateye.statistical_eye_width_ui(t, p, -0.2, noise_v=sigma_n, jitter_s=sigma_t) == \
        pytest.approx(width, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_centre_is_the_middle_of_the_widest_run_below_the_target(order):
    """Two runs below 1e-12, 11 and 31 phases wide; the deeper, narrower one does not win."""
    ber = np.full(200, 1e-3)
    ber[20:31] = 1e-20
    ber[100:131] = 1e-13
    ber = ber[::order]
    phase = np.arange(200) * 1e-12
    middle = 115 if order == 1 else 199 - 130 + 15
    assert stateye.eye_centre_phase_s(phase, ber) == pytest.approx(middle * 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_centre_of_a_closed_eye_is_its_lowest_floor(order):
    """No phase reaches 1e-12: the middle of the phases at the lowest BER, a flat floor of 9
    phases that rounding moves by a few parts in 1e16, beside a wider, higher one."""
    ber = np.full(100, 0.3)
    ber[10:40] = 2e-6
    ber[60:69] = 1e-6 * (1 + 3e-16 * np.arange(9) % 2)
    ber = ber[::order]
    phase = np.arange(100) * 1e-12
    middle = 64 if order == 1 else 99 - 68 + 4
    assert stateye.eye_centre_phase_s(phase, ber) == pytest.approx(middle * 1e-12)


def test_eye_centre_of_a_garbled_bathtub_raises():
    phase = np.arange(5) * 1e-12
    for bad in ([0.1, 0.2, 0.3], [0.1, np.nan, 0.1, 0.1, 0.1], [0.1, 0.2, 1.5, 0.1, 0.1],
                [0.1, -0.2, 0.1, 0.1, 0.1], None, "ber"):
        with pytest.raises(ValueError):
            stateye.eye_centre_phase_s(phase, bad)
    with pytest.raises(ValueError):
        stateye.eye_centre_phase_s(phase[::-1], [0.1] * 5)
    with pytest.raises(ValueError):
        stateye.eye_centre_phase_s(phase, [0.1] * 5, ber_target=0.0)


def test_bathtub_whose_centred_ui_leaves_the_record_raises():
    """The eye 0.05 to 0.65 UI after the record's start: the UI about its middle reaches 0.15 UI
    before it, where the record holds no cursor."""
    t, p = rectangle_pulse(0.2, 0.05 * UI, 0.6 * UI, dt_s=1e-12)
    with pytest.raises(ValueError, match="record"):
        stateye.bathtub(t, p, -0.1, noise_v=1e-4)


def test_decision_ber_of_a_lone_cursor_is_q_inside_and_half_outside():
    a = 5.0 * stateye.NOISE_V
    t, p = rectangle_pulse(2 * a, 0.5 * UI, 0.8 * UI, dt_s=1e-12)
    ber = stateye.decision_ber(t, p, -a, [0.3 * UI, 0.9 * UI, 1.2 * UI, 1.5 * UI])
    assert ber == pytest.approx([0.5, q(5.0), q(5.0), 0.5], rel=1e-9)
    with pytest.raises(ValueError):
        stateye.decision_ber(t, p, -a, [0.9 * UI, np.nan])
    with pytest.raises(ValueError):
        stateye.decision_ber(t, p, -a, [10 * UI])


# the statistical eye on a pulse with ISI

def test_width_shrinks_with_noise_and_jitter():
    t = np.arange(6 * 640 + 1) * UI / 640
    p = np.interp(t, [0.5 * UI, 1.5 * UI, 2.5 * UI, 3.5 * UI], [0.0, 0.4, 0.06, 0.0])
    quiet = stateye.statistical_eye_width_ui(t, p, -0.23, noise_v=1e-4, jitter_s=1e-13)
    noisy = stateye.statistical_eye_width_ui(t, p, -0.23)
    noisier = stateye.statistical_eye_width_ui(t, p, -0.23, noise_v=20e-3, jitter_s=8e-12)
    assert 0 < noisier < noisy < quiet < 1


# bad input

def test_garbled_inputs_raise():
    t, p = rectangle_pulse(0.2, 0.7 * UI, 0.6 * UI, dt_s=1e-12)
    with pytest.raises(ValueError):
        stateye.bit_error_ratio(-0.1, 0.2, [0.0], [1.0], 0.0)
    with pytest.raises(ValueError):
        stateye.bit_error_ratio(-0.1, 0.2, [0.0, 0.1], [0.7, 0.7], 1e-3)
    with pytest.raises(ValueError):
        stateye.bit_error_ratio(-0.1, np.nan, [0.0], [1.0], 1e-3)
    with pytest.raises(ValueError):
        stateye.isi_distribution([0.01, np.inf])
    with pytest.raises(ValueError):
        stateye.isi_distribution([0.01], -1e-3)
    with pytest.raises(ValueError):
        stateye.bathtub(t[:-1], p, -0.1)
    with pytest.raises(ValueError):
        stateye.bathtub(t, p, -0.1, jitter_s=-1e-12)
    with pytest.raises(ValueError):
        stateye.jittered_ber(np.arange(10) * 1e-12, np.zeros(10), 2e-12)   # shorter than the kernel
    with pytest.raises(ValueError):
        stateye.eye_width_ui(np.arange(5.0), [0.1, 0.2, 2.0, 0.1, 0.1])
    with pytest.raises(ValueError):
        stateye.eye_width_ui(np.arange(5.0), [0.1, 0.2])
    with pytest.raises(ValueError):
        stateye.decision_cursors_v(t, p, 10 * UI)
    with pytest.raises(ValueError):
        stateye.statistical_eye_width_ui(None, p, -0.1)
