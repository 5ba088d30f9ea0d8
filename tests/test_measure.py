"""Tests of benches/measure.py, and of the driver's near-end decks on an ideal stand-in."""

import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure as m  # noqa: E402
import driver_decks  # noqa: E402
import deck_run  # noqa: E402

UI = 1.0 / 3e9
NAN = float("nan")


# zout_ohm


def ideal_pair_readings(r_side, inject_a, side="p"):
    """Node voltages of two ideal Thevenin sides (1.2 V and 0 V, r_side each) into 100 ohm
    differential, with inject_a injected into one pad node: nodal analysis, solved here.
    Returns (v_pad, i_branch out of that side's source into its pad)."""
    g, gl = 1.0 / r_side, 1.0 / 100.0
    y = np.array([[g + gl, -gl], [-gl, g + gl]])
    i = np.array([1.2 * g, 0.0 * g])
    k = 0 if side == "p" else 1
    i[k] += inject_a
    v = np.linalg.solve(y, i)
    v_th = 1.2 if side == "p" else 0.0
    return v[k], (v_th - v[k]) * g


@pytest.mark.parametrize("side", ["p", "n"])
def test_zout_r3_known_answer_50_not_37_5(side):
    va, ia = ideal_pair_readings(50.0, +1e-3, side)
    vb, ib = ideal_pair_readings(50.0, -1e-3, side)
    assert m.zout_ohm(va, ia, vb, ib) == pytest.approx(50.0, abs=1e-9)
    # dV over the injected current would read 50 // 150
    assert abs((va - vb) / 2e-3) == pytest.approx(37.5, abs=1e-9)


def test_zout_factor_of_two_and_both_orders():
    va, ia = ideal_pair_readings(25.0, +1e-3)
    vb, ib = ideal_pair_readings(25.0, -1e-3)
    assert m.zout_ohm(va, ia, vb, ib) == pytest.approx(25.0, abs=1e-9)
    assert m.zout_ohm(vb, ib, va, ia) == pytest.approx(25.0, abs=1e-9)


def test_zout_current_of_the_wrong_sign_raises():
    va, ia = ideal_pair_readings(50.0, +1e-3)
    vb, ib = ideal_pair_readings(50.0, -1e-3)
    with pytest.raises(ValueError):
        m.zout_ohm(va, -ia, vb, -ib)       # current sensed into the pin
    with pytest.raises(ValueError):
        m.zout_ohm(va, ib, vb, ia)         # readings paired the wrong way


@pytest.mark.parametrize("args", [
    (0.9, 5e-3, 0.8, 5e-3),                # no dI
    (NAN, 5e-3, 0.8, 7e-3),
    (0.9, None, 0.8, 7e-3),
    (0.9, "5m", 0.8, 7e-3),
    (0.9, 5e-3, math.inf, 7e-3),
    (0.9, [5e-3, 6e-3], 0.8, 7e-3),
])
def test_zout_garbled_raises(args):
    with pytest.raises(ValueError):
        m.zout_ohm(*args)


# slice_ratio_db


def test_slice_ratio_r4_known_answer():
    d = m.slice_ratio_db(12, 13, 3)
    assert d == pytest.approx(5.69, abs=0.005)
    assert abs(d - 6.02) > 0.3 and abs(d - 5.38) > 0.3   # the two wrong references
    assert m.slice_ratio_db(13, 12, 3) == pytest.approx(d, abs=1e-12)


def test_slice_ratio_equals_specification_form_when_ku_equals_kd():
    for k in (9, 11, 12, 14, 16):
        for n in range(0, (k - 1) // 2 + 1):
            mm = k - n
            assert m.slice_ratio_db(k, k, n) == pytest.approx(
                -20 * math.log10((mm - n) / (mm + n)), abs=1e-12)
    assert m.slice_ratio_db(11, 11, 0) == 0.0
    assert m.slice_ratio_db(12, 12, 3) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("args", [
    (11, 11, 6),          # 1 - 12/11 < 0: no steady level
    (10, 10, 5),          # exactly 0
    (0, 11, 1), (11, 11, -1), (11.5, 11, 1), (11, None, 1), (11, 11, NAN),
])
def test_slice_ratio_garbled_raises(args):
    with pytest.raises(ValueError):
        m.slice_ratio_db(*args)


# deemph_db


def test_deemph_known_answer_and_swapped_order():
    assert m.deemph_db(0.6, 0.3) == pytest.approx(6.0206, abs=1e-4)
    assert m.deemph_db(0.6, 0.15) == pytest.approx(12.0412, abs=1e-4)
    assert m.deemph_db(0.3, 0.6) == pytest.approx(-6.0206, abs=1e-4)
    assert m.deemph_db(-0.6, -0.3) == pytest.approx(6.0206, abs=1e-4)   # a falling run


@pytest.mark.parametrize("args", [(0.6, -0.3), (-0.6, 0.3), (0.6, 0.0), (0.0, 0.3),
                                  (NAN, 0.3), (0.6, None), ("0.6", 0.3)])
def test_deemph_garbled_raises(args):
    with pytest.raises(ValueError):
        m.deemph_db(*args)


# return_loss_db


def test_return_loss_known_answers():
    assert m.return_loss_db(150.0) == pytest.approx(-20 * math.log10(0.2), abs=1e-9)
    assert m.return_loss_db(50.0) == pytest.approx(-20 * math.log10(1 / 3), abs=1e-9)
    assert m.return_loss_db(100 + 20j) == pytest.approx(-20 * math.log10(20 / math.hypot(200, 20)), abs=1e-9)
    assert m.return_loss_db(100 - 20j) == pytest.approx(m.return_loss_db(100 + 20j), abs=1e-12)
    assert m.return_loss_db(150.0, z_ref_ohm=50.0) == pytest.approx(6.0206, abs=1e-4)
    assert m.return_loss_db(100.0) == math.inf
    assert m.return_loss_db(99.0) > 40.0


@pytest.mark.parametrize("z, zref", [(None, 100), ("100", 100), (complex(NAN, 0), 100),
                                     (100.0, 0.0), (100.0, -100.0), (100.0, NAN)])
def test_return_loss_garbled_raises(z, zref):
    with pytest.raises(ValueError):
        m.return_loss_db(z, zref)


# prbs7


def runs(bits):
    longest = {0: 0, 1: 0}
    k = 0
    while k < len(bits):
        j = k
        while j < len(bits) and bits[j] == bits[k]:
            j += 1
        longest[bits[k]] = max(longest[bits[k]], j - k)
        k = j
    return longest


def test_prbs7_known_answer():
    b = m.prbs7(400)
    assert list(b[:7]) == [0, 0, 0, 0, 0, 0, 1]
    assert np.array_equal(b[127:254], b[:127])                      # period 127
    assert not np.array_equal(b[1:128], b[:127])                    # not a shorter one
    assert int(b[:127].sum()) == 64                                 # 64 ones, 63 zeros
    k = np.arange(7, 400)
    assert np.array_equal(b[k], b[k - 6] ^ b[k - 7])                # x^7 + x^6 + 1
    assert not np.array_equal(b[k], b[k - 1] ^ b[k - 7])            # not x^7 + x + 1
    period = np.concatenate([b[:127], b[:127]])
    assert runs(period) == {0: 6, 1: 7}


def test_prbs7_other_seed_is_the_same_sequence_shifted():
    a = m.prbs7(254)
    c = m.prbs7(127, seed=0x01)
    assert any(np.array_equal(c, a[s:s + 127]) for s in range(127))
    assert not np.array_equal(c, a[:127])


@pytest.mark.parametrize("args", [(0,), (-5,), (10.5,), (None,), (10, 0), (10, 0x80), (10, -1)])
def test_prbs7_garbled_raises(args):
    with pytest.raises(ValueError):
        m.prbs7(*args)


# sample_levels


def test_sample_levels_known_answer():
    t = np.linspace(0.0, 10 * UI, 1001)
    v = 2.0 * t / UI                                  # a ramp: the sample shows its own time
    s = m.sample_levels(t, v, 1 * UI, UI, 5, 0.25 * UI)
    assert np.allclose(s, 2.0 * (1.25 + np.arange(5)), atol=1e-9)
    s = m.sample_levels(t, v, 2 * UI, UI, 3, -0.5 * UI)
    assert np.allclose(s, 2.0 * (1.5 + np.arange(3)), atol=1e-9)


@pytest.mark.parametrize("kw", [
    dict(t_first_s=8 * UI, n_bits=5),                  # runs past the end
    dict(t_first_s=-0.5 * UI, phase_s=0.25 * UI),      # starts before the record
    dict(ui_s=0.0), dict(ui_s=-UI), dict(n_bits=0), dict(phase_s=NAN),
])
def test_sample_levels_outside_or_garbled_raises(kw):
    t = np.linspace(0.0, 10 * UI, 1001)
    args = dict(t_s=t, v_v=t, t_first_s=0.0, ui_s=UI, n_bits=3, phase_s=0.5 * UI)
    args.update(kw)
    with pytest.raises(ValueError):
        m.sample_levels(**args)


def test_sample_levels_bad_records_raise():
    t = np.linspace(0.0, 10 * UI, 101)
    with pytest.raises(ValueError):
        m.sample_levels(t, t[:-1], 0.0, UI, 3, 0.0)
    v = t.copy()
    v[5] = NAN
    with pytest.raises(ValueError):
        m.sample_levels(t, v, 0.0, UI, 3, 0.0)
    with pytest.raises(ValueError):
        m.sample_levels(t[::-1], t, 0.0, UI, 3, 0.0)
    with pytest.raises(ValueError):
        m.sample_levels(None, t, 0.0, UI, 3, 0.0)


# align_bits


@pytest.mark.parametrize("lag", [2, 8])
def test_align_bits_finds_the_lag_early_or_late(lag):
    tx = m.prbs7(127)
    rx = np.concatenate([np.ones(lag, dtype=int), tx, np.zeros(13 - lag, dtype=int)])
    rx_err = rx.copy()
    rx_err[lag + 10] ^= 1
    rx_err[lag + 100] ^= 1
    assert m.align_bits(rx, tx, 10) == (lag, 0, 127)
    assert m.align_bits(rx_err, tx, 10) == (lag, 2, 127)


def test_align_bits_convention_and_overlap_count():
    tx = m.prbs7(20)
    rx = np.concatenate([[0, 0, 0], tx[:10]])           # rx[k] = tx[k - 3], 13 bits
    assert m.align_bits(rx, tx, 5) == (3, 0, 10)        # overlap k = 3..12


def test_align_bits_inverted_stream_is_not_a_pass():
    tx = m.prbs7(127)
    rx = np.concatenate([[0, 0, 0], 1 - tx])
    lag, errors, n = m.align_bits(rx, tx, 6)
    assert errors > 0.3 * n


def test_align_bits_tie_goes_to_the_smaller_lag():
    tx = np.array([0, 1] * 20)
    assert m.align_bits(tx, tx, 4) == (0, 0, 40)


@pytest.mark.parametrize("rx, tx, lag", [
    ([0, 1, 1], [0, 1, 1], 3),          # max_lag leaves no overlap
    ([], [0, 1], 0),
    ([0, 1, 2], [0, 1, 1], 0),          # not a bit
    ([0, 1, NAN], [0, 1, 1], 0),
    ([0, 1, 1], None, 0),
    ([0, 1, 1], [0, 1, 1], -1),
])
def test_align_bits_garbled_raises(rx, tx, lag):
    with pytest.raises(ValueError):
        m.align_bits(rx, tx, lag)


# inner_eye

PH = 64


def eye_record(level, n_bits, t_first=1e-9):
    """A record sampled exactly on the eye's phase grid: level(k, p) is the waveform in bit k
    at phase p (in UI); one extra point closes the last bit."""
    k = np.repeat(np.arange(n_bits), PH)
    p = np.tile(np.arange(PH) / PH, n_bits)
    t = t_first + (k + p) * UI
    v = np.array([level(int(a), float(b)) for a, b in zip(k, p)])
    t = np.append(t, t_first + n_bits * UI)
    v = np.append(v, level(n_bits - 1, 1.0))
    return t, v


def nrz_ramp(bits, tr_ui, amp=0.4):
    """NRZ at +/-amp, each edge a straight ramp from the bit's start over tr_ui."""
    s = 2 * np.asarray(bits) - 1

    def level(k, p):
        prev = s[k - 1] if k > 0 else s[k]
        w = min(p / tr_ui, 1.0)
        return amp * (prev + (s[k] - prev) * w)
    return level


def test_inner_eye_known_answer_ramp():
    bits = m.prbs7(40)
    t, v = eye_record(nrz_ramp(bits, 0.3), 40)
    h, w, ph = m.inner_eye(t, v, bits, 1e-9, UI, PH)
    assert h == pytest.approx(0.8, abs=1e-9)            # +/-0.4: 0.8, not 0.4 or 1.6
    # open where -0.8 + 1.6 p / 0.3 > 0, p > 0.15 UI: phases 10..63
    assert w == pytest.approx(54 / 64, abs=1e-12)
    assert ph == pytest.approx(20 * UI / PH, rel=1e-9)  # first phase at the full level (p >= 0.3)


def test_inner_eye_swapped_bits_give_a_negative_height():
    bits = m.prbs7(40)
    t, v = eye_record(nrz_ramp(bits, 0.3), 40)
    h, w, _ = m.inner_eye(t, v, 1 - bits, 1e-9, UI, PH)
    assert h < -0.7 and w == 0.0


@pytest.mark.parametrize("weak_first", [True, False])
def test_inner_eye_takes_the_worst_one_and_worst_zero_in_either_order(weak_first):
    bits = m.prbs7(40)
    ones = np.flatnonzero(bits == 1)
    zeros = np.flatnonzero(bits == 0)
    weak_one = ones[0] if weak_first else ones[-1]
    weak_zero = zeros[-1] if weak_first else zeros[0]

    def level(k, p):
        if k == weak_one:
            return 0.1
        if k == weak_zero:
            return -0.05
        return 0.4 if bits[k] else -0.4
    t, v = eye_record(level, 40)
    h, w, _ = m.inner_eye(t, v, bits, 1e-9, UI, PH)
    assert h == pytest.approx(0.1 - (-0.05), abs=1e-12)
    assert w == 1.0


@pytest.mark.parametrize("peak_ui", [0.25, 0.75])
def test_inner_eye_best_phase_early_or_late(peak_ui):
    bits = m.prbs7(40)
    s = 2 * bits - 1

    def level(k, p):
        # triangle pulses of 1 UI half-width peaking at peak_ui into bit k: bit k and one
        # neighbour add up, so the height is 2 - 4|p - peak| (in UI)
        d = p - peak_ui
        own = s[k] * (1 - abs(d))
        nb = k + 1 if d > 0 else k - 1
        other = s[nb] * abs(d) if 0 <= nb < len(s) else 0.0
        return own + other
    t, v = eye_record(level, 40)
    h, _, ph = m.inner_eye(t, v, bits, 1e-9, UI, PH)
    assert h == pytest.approx(2.0, abs=1e-9)
    assert ph == pytest.approx(peak_ui * UI, rel=1e-9)


def test_inner_eye_width_wraps_across_the_ui_boundary():
    bits = m.prbs7(40)
    s = 2 * bits - 1

    def level(k, p):
        # each bit open near both ends of its UI and closed in the middle
        return s[k] * max(0.0, abs(1 - 2 * p) - 0.25)
    t, v = eye_record(level, 40)
    h, w, ph = m.inner_eye(t, v, bits, 1e-9, UI, PH)
    assert h == pytest.approx(1.5, abs=1e-12) and ph == 0.0
    # open at p < 0.375 (phases 0..23) and p > 0.625 (41..63): 47 contiguous through the wrap
    assert w == pytest.approx(47 / 64, abs=1e-12)


def test_inner_eye_garbled_raises():
    bits = m.prbs7(40)
    t, v = eye_record(nrz_ramp(bits, 0.3), 40)
    with pytest.raises(ValueError):
        m.inner_eye(t, v, np.ones(40, dtype=int), 1e-9, UI)          # no zero
    with pytest.raises(ValueError):
        m.inner_eye(t, v, np.zeros(40, dtype=int), 1e-9, UI)         # no one
    with pytest.raises(ValueError):
        m.inner_eye(t, v, m.prbs7(41), 1e-9, UI)                     # past the record
    with pytest.raises(ValueError):
        m.inner_eye(t, v, np.where(bits == 1, 2, 0), 1e-9, UI)      # not bits
    with pytest.raises(ValueError):
        m.inner_eye(t, v[:-5], bits, 1e-9, UI)                        # lengths differ
    with pytest.raises(ValueError):
        m.inner_eye(t, v, bits, 1e-9, UI, n_phases=1)
    v2 = v.copy()
    v2[100] = NAN
    with pytest.raises(ValueError):
        m.inner_eye(t, v2, bits, 1e-9, UI)


# energy_pj_per_bit


def test_energy_known_answers():
    t = np.linspace(0.0, 40 * UI, 4001)
    assert m.energy_pj_per_bit(t, np.full_like(t, 10e-3), 5 * UI, 35 * UI, 30) == \
        pytest.approx(10e-3 * UI * 1e12, rel=1e-9)                   # 3.333 pJ/bit
    p = 1e-3 + 9e-3 * (t / t[-1]) ** 2                                # the window matters
    t0, t1 = 3.3 * UI, 23.7 * UI                                      # ends between samples
    exact = (1e-3 * (t1 - t0) + 9e-3 / t[-1] ** 2 * (t1 ** 3 - t0 ** 3) / 3) / 20 * 1e12
    assert m.energy_pj_per_bit(t, p, t0, t1, 20) == pytest.approx(exact, rel=1e-5)
    later = m.energy_pj_per_bit(t, p, t0 + 10 * UI, t1 + 10 * UI, 20)
    assert later > exact * 1.3                                        # the window is not ignored


@pytest.mark.parametrize("kw", [
    dict(t0_s=20 * UI, t1_s=10 * UI), dict(t0_s=10 * UI, t1_s=10 * UI),
    dict(t0_s=-UI), dict(t1_s=41 * UI), dict(n_bits=0), dict(p_w=None),
    dict(p_w="sign"),
])
def test_energy_garbled_raises(kw):
    t = np.linspace(0.0, 40 * UI, 401)
    args = dict(t_s=t, p_w=np.full_like(t, 1e-3), t0_s=0.0, t1_s=30 * UI, n_bits=30)
    if kw.get("p_w") == "sign":
        kw = dict(p_w=np.full_like(t, -1e-3))                          # supply current's sign
    args.update(kw)
    with pytest.raises(ValueError):
        m.energy_pj_per_bit(**args)


# driver_figures


ZOUT_ORDER = (("p", "high"), ("p", "low"), ("n", "high"), ("n", "low"))
N_LIST = [0, 1, 2, 3, 4, 5]


def synthetic_figures(z_sides, ku, kd, z_diff=complex(99.0, -9.0)):
    """Deck figures of a driver with the given per-side impedances (P high, P low, N high,
    N low) and the slice-ratio de-emphasis at ku, kd."""
    meas = {}
    for (side, state), z in zip(ZOUT_ORDER, z_sides):
        tag = f"{side}_{state}"
        i0 = 6e-3 if state == "high" else -6e-3
        v0 = 0.9 if state == "high" else 0.3
        for sign, di in (("plus", -0.75e-3), ("minus", 0.75e-3)):
            meas[f"driver_zout_i_{tag}_{sign}"] = i0 + di
            meas[f"driver_zout_v_{tag}_{sign}"] = v0 - z * di
    meas["driver_rl_zre_ohm"] = z_diff.real
    meas["driver_rl_zim_ohm"] = z_diff.imag
    for n in N_LIST:
        meas[f"driver_deemph_vt_n{n}"] = 0.6
        meas[f"driver_deemph_vs_n{n}"] = 0.6 * (1 - n / ku - n / kd)
    return meas


def test_driver_figures_known_answer_and_order():
    meas = synthetic_figures([48.0, 49.0, 51.0, 52.0], 12, 13)
    f = m.driver_figures(meas, 12, 13, N_LIST)
    assert f["zout_ohm"] == pytest.approx([48.0, 49.0, 51.0, 52.0], abs=1e-9)
    assert f["return_loss_db"] == pytest.approx(m.return_loss_db(complex(99, -9)), abs=1e-12)
    assert f["deemph_max_db"] == pytest.approx(m.slice_ratio_db(12, 13, 5), abs=1e-9)
    assert max(f["deemph_error_db"]) < 1e-9
    # the wrong reference, Ku = Kd = 12, misses
    g = m.driver_figures(meas, 12, 12, N_LIST)
    assert max(g["deemph_error_db"]) > 0.5


def test_driver_figures_takes_the_largest_de_emphasis_wherever_it_is():
    meas = synthetic_figures([50.0] * 4, 11, 11)
    assert m.driver_figures(meas, 11, 11, N_LIST)["deemph_max_db"] == pytest.approx(
        m.slice_ratio_db(11, 11, 5), abs=1e-9)                # largest at N = 5, the last
    meas["driver_deemph_vs_n0"] = 0.006                       # now largest at N = 0, the first
    f = m.driver_figures(meas, 11, 11, N_LIST)
    assert f["deemph_max_db"] == pytest.approx(40.0, abs=1e-9)
    assert f["deemph_error_db"][0] == pytest.approx(40.0, abs=1e-9)


def test_driver_figures_accepts_names_as_printed_in_any_case():
    meas = {k.upper(): v for k, v in synthetic_figures([50.0] * 4, 11, 11).items()}
    assert m.driver_figures(meas, 11, 11, N_LIST)["zout_ohm"] == pytest.approx([50.0] * 4)


@pytest.mark.parametrize("drop", ["driver_zout_v_n_low_minus", "driver_zout_i_p_high_plus",
                                  "driver_rl_zim_ohm", "driver_deemph_vt_n5",
                                  "driver_deemph_vs_n0"])
def test_driver_figures_missing_figure_raises(drop):
    meas = synthetic_figures([50.0] * 4, 11, 11)
    del meas[drop]
    with pytest.raises(ValueError):
        m.driver_figures(meas, 11, 11, N_LIST)


def test_driver_figures_garbled_raises():
    meas = synthetic_figures([50.0] * 4, 11, 11)
    meas["driver_rl_zre_ohm"] = NAN
    with pytest.raises(ValueError):
        m.driver_figures(meas, 11, 11, N_LIST)
    with pytest.raises(ValueError):
        m.driver_figures(list(meas.items()), 11, 11, N_LIST)
    with pytest.raises(ValueError):
        m.driver_figures(synthetic_figures([50.0] * 4, 11, 11), 11, 0, N_LIST)


def test_zout_figures_alone_known_answer_order_and_missing():
    meas = synthetic_figures([52.0, 47.0, 49.0, 53.0], 11, 11)
    only_zout = {k: v for k, v in meas.items() if k.startswith("driver_zout_")}
    assert m.zout_figures(only_zout) == pytest.approx([52.0, 47.0, 49.0, 53.0], abs=1e-9)
    del only_zout["driver_zout_i_n_low_minus"]
    with pytest.raises(ValueError):
        m.zout_figures(only_zout)
    with pytest.raises(ValueError):
        m.zout_figures(None)


# the driver's decks on the ideal stand-in

STAND_IN = os.path.join(ROOT, "tests", "cases", "ideal_tx_driver.sp")
LEAVES = ("spice/predrv.sp", "spice/sst_out.sp")   # the transistor driver's leaves
VDD = 1.2


def stand_in_deck(text):
    """A generated deck's text with the stand-in included in place of spice/tx_driver.sp, the
    transistor leaves left out, other includes made absolute, and the corner's vdd."""
    lines = text.splitlines()
    out = [lines[0], f".param vdd={VDD}"]
    swapped = 0
    for line in lines[1:]:
        mt = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if mt:
            target = mt.group(1).strip("'\"")
            if target == "spice/tx_driver.sp":
                line = f".include {STAND_IN}"
                swapped += 1
            elif target in LEAVES:
                continue
            else:
                path = os.path.join(ROOT, target)
                assert os.path.exists(path), f"included file {target} is missing"
                line = f".include {path}"
        out.append(line)
    assert swapped == 1, "the deck does not include spice/tx_driver.sp once"
    return "\n".join(out) + "\n"


def run_deck(name, deck_text, tmp_path):
    """Runs a generated deck on the stand-in in plain ngspice; returns its .meas figures."""
    return deck_run.meas_values(name, stand_in_deck(deck_text), tmp_path)  # measured 0.02 to 0.3 s


def test_zout_deck_on_stand_in_reads_50_ohm_not_37_5(tmp_path):
    meas = run_deck("driver_zout", driver_decks.zout_deck(12, 13), tmp_path)
    for side, state in ZOUT_ORDER:
        tag = f"{side}_{state}"
        args = [meas[f"driver_zout_{q}_{tag}_{s}"] for s in ("plus", "minus") for q in ("v", "i")]
        assert m.zout_ohm(*args) == pytest.approx(50.0, abs=0.05)
        # the bench's own step is +/-1 mA: dV over it reads 50 // 150 = 37.5 ohm
        dv = meas[f"driver_zout_v_{tag}_plus"] - meas[f"driver_zout_v_{tag}_minus"]
        assert dv / 2e-3 == pytest.approx(37.5, abs=0.05)
    # each side driving high sits above each side driving low (the states are not swapped)
    assert meas["driver_zout_v_p_high_plus"] > 0.8 > 0.4 > meas["driver_zout_v_p_low_plus"]
    assert meas["driver_zout_v_n_high_plus"] > 0.8 > 0.4 > meas["driver_zout_v_n_low_plus"]


def test_rl_deck_on_stand_in_gives_the_known_network(tmp_path):
    meas = run_deck("driver_rl", driver_decks.rl_deck(12, 13), tmp_path)
    # by hand: each side is 50 ohm to ac ground with the 200 fF pad across it, so
    # Z = 2 / (1/50 + j w 200 fF) at 1.5 GHz: 99.12 - j 9.34 ohm, |Gamma| = 0.0471, 26.5 dB
    w = 2 * math.pi * 1.5e9
    z = 2 / (1 / 50 + 1j * w * 200e-15)
    assert meas["driver_rl_zre_ohm"] == pytest.approx(z.real, abs=0.01)
    assert meas["driver_rl_zim_ohm"] == pytest.approx(z.imag, abs=0.01)
    rl = m.return_loss_db(complex(meas["driver_rl_zre_ohm"], meas["driver_rl_zim_ohm"]))
    assert rl == pytest.approx(-20 * math.log10(abs((z - 100) / (z + 100))), abs=0.01)
    assert rl == pytest.approx(26.54, abs=0.01)


def test_deemph_deck_on_stand_in_gives_the_slice_ratio(tmp_path):
    n_list = [0, 1, 2, 3, 4, 5]
    meas = run_deck("driver_deemph", driver_decks.deemph_deck(12, 13, n_list), tmp_path)
    for n in n_list:
        assert meas[f"driver_deemph_vt_n{n}"] == pytest.approx(0.6, abs=1e-4)
        d = m.deemph_db(meas[f"driver_deemph_vt_n{n}"], meas[f"driver_deemph_vs_n{n}"])
        assert d == pytest.approx(m.slice_ratio_db(12, 13, n), abs=0.01)
    # the three decks together through driver_figures
    meas.update(run_deck("driver_zout", driver_decks.zout_deck(12, 13), tmp_path))
    meas.update(run_deck("driver_rl", driver_decks.rl_deck(12, 13), tmp_path))
    f = m.driver_figures(meas, 12, 13, n_list)
    assert f["zout_ohm"] == pytest.approx([50.0] * 4, abs=0.05)
    assert f["deemph_max_db"] == pytest.approx(m.slice_ratio_db(12, 13, 5), abs=0.01)
    assert max(f["deemph_error_db"]) < 0.01
    assert f["return_loss_db"] == pytest.approx(26.54, abs=0.01)


def test_driver_decks_tie_the_slice_controls_to_the_codes():
    up, down, sel = driver_decks.slice_nodes(12, 10, 3)
    assert up == ["vddp"] * 12 + ["0"] * 4
    assert down == ["vddp"] * 10 + ["0"] * 6
    assert sel == ["0"] * 7 + ["vddp"] * 3 + ["0"] * 6      # the top 3 of the 10 on both ways


@pytest.mark.parametrize("ku, kd, n", [(0, 11, 0), (17, 11, 0), (11, 11, 11), (11, 11, -1),
                                       (11.0, 11, 0), (11, "11", 0)])
def test_driver_decks_refuse_impossible_codes(ku, kd, n):
    with pytest.raises(ValueError):
        driver_decks.slice_nodes(ku, kd, n)
    with pytest.raises(ValueError):
        driver_decks.deemph_deck(ku, kd, [n])


def test_deemph_deck_refuses_no_or_repeated_settings():
    for n_list in ([], [0, 2, 2]):
        with pytest.raises(ValueError):
            driver_decks.deemph_deck(11, 11, n_list)
