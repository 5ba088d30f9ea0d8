"""Measurements of the sst-tx lane: one function a quantity, named after it."""

import math
import numbers

import numpy as np

__all__ = [
    "zout_ohm",
    "slice_ratio_db",
    "deemph_db",
    "return_loss_db",
    "prbs7",
    "sample_levels",
    "align_bits",
    "inner_eye",
    "energy_pj_per_bit",
    "driver_figures",
]


# input checks


def _scalar(name, x):
    """x as a finite float; raises ValueError for None, text, arrays of other than one
    element, NaN and infinity."""
    if x is None or isinstance(x, (str, bytes, bool, np.bool_)):
        raise ValueError(f"{name}: expected a finite number, got {x!r}")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name}: expected a finite number, got {x!r}") from err
    if a.size != 1:
        raise ValueError(f"{name}: expected one number, got {a.size}")
    v = float(a.reshape(()))
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite ({v})")
    return v


def _count(name, x, lo=0):
    """x as an int >= lo; raises ValueError for non-integral or smaller values."""
    v = _scalar(name, x)
    if v != round(v):
        raise ValueError(f"{name}: expected a whole count, got {v}")
    n = int(round(v))
    if n < lo:
        raise ValueError(f"{name}: {n} is below {lo}")
    return n


def _vector(name, x, min_len=1):
    """x as a 1-D float array of finite values with at least min_len entries."""
    if x is None or isinstance(x, (str, bytes)):
        raise ValueError(f"{name}: expected an array of numbers, got {x!r}")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name}: expected an array of numbers") from err
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got {a.ndim} dimensions")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds non-finite values")
    return a


def _bits(name, x, min_len=1):
    """x as a 1-D int array of 0 and 1 only."""
    a = _vector(name, x, min_len)
    if not np.all((a == 0) | (a == 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    return a.astype(int)


def _waveform(t_s, v_v, name="v_v"):
    """Time and value arrays of equal length, time non-decreasing and spanning > 0."""
    t = _vector("t_s", t_s, 2)
    v = _vector(name, v_v, 2)
    if t.size != v.size:
        raise ValueError(f"t_s has {t.size} points, {name} has {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("t_s is not in increasing order")
    if not t[-1] > t[0]:
        raise ValueError("t_s spans no time")
    return t, v


# driver figures


def zout_ohm(v_pad_a_v, i_branch_a_a, v_pad_b_v, i_branch_b_a):
    """Output impedance of one side from two operating points.

        Zout = |dV / dI| = |(V_a - V_b) / (I_a - I_b)|

    V is the pad node's voltage and I the driver's own branch current, out of the pad pin
    into the pad node (the current of a 0 V sense source between the pin and the pad node),
    not the current injected by the bench: with the load and the other side in parallel,
    an injected current would read 50 // 150 = 37.5 ohm from a 50 ohm driver.

    A passive driver gives dV/dI < 0 in this sign convention (more current out, lower pad
    voltage); a slope >= 0 means a current sensed the wrong way round or readings from
    different nodes, and raises ValueError, as do equal currents.
    """
    va = _scalar("v_pad_a_v", v_pad_a_v)
    ia = _scalar("i_branch_a_a", i_branch_a_a)
    vb = _scalar("v_pad_b_v", v_pad_b_v)
    ib = _scalar("i_branch_b_a", i_branch_b_a)
    di = ia - ib
    dv = va - vb
    if di == 0.0:
        raise ValueError("the two branch currents are equal: no dI to divide by")
    slope = dv / di
    if not slope < 0.0:
        raise ValueError(
            f"dV/dI = {slope:.4g} ohm is not negative: the branch current is not the "
            "current out of the pad pin, or the readings are not of one node"
        )
    return abs(slope)


def slice_ratio_db(ku, kd, n):
    """De-emphasis that the slice array gives with N post slices.

        D = -20 lg(1 - N/Ku - N/Kd)

    Each differential level mixes the P side's pull-ups (Ku legs) and the N side's
    pull-downs (Kd legs). With Ku = Kd = M + N it equals -20 lg((M - N)/(M + N)). Raises ValueError for counts below 1, N < 0, non-integral
    counts, or an N that leaves no steady level (1 - N/Ku - N/Kd <= 0).
    """
    ku_ = _count("ku", ku, lo=1)
    kd_ = _count("kd", kd, lo=1)
    n_ = _count("n", n, lo=0)
    ratio = 1.0 - n_ / ku_ - n_ / kd_
    if not ratio > 0.0:
        raise ValueError(f"N = {n_} leaves no steady level at Ku = {ku_}, Kd = {kd_}")
    return -20.0 * math.log10(ratio) + 0.0  # + 0.0: N = 0 gives 0.0, not -0.0


def deemph_db(v_transition_v, v_steady_v):
    """De-emphasis from the near-end differential levels.

        D = 20 lg(|V_transition| / |V_steady|)

    V_transition is the level of the first bit after a transition, V_steady that of the
    last bit of a run, both of the same bit value. Levels of opposite sign (a steady level
    inverted by too many post slices) or a zero level raise ValueError. Swapped arguments
    give a negative value.
    """
    vt = _scalar("v_transition_v", v_transition_v)
    vs = _scalar("v_steady_v", v_steady_v)
    if vt == 0.0 or vs == 0.0:
        raise ValueError("a level of 0 V has no de-emphasis ratio")
    if (vt > 0.0) != (vs > 0.0):
        raise ValueError(
            f"levels of opposite sign ({vt:.4g} V, {vs:.4g} V): not one bit value"
        )
    return 20.0 * math.log10(abs(vt) / abs(vs))


def return_loss_db(z_diff_ohm, z_ref_ohm=100.0):
    """Differential return loss at the pad.

        RL = -20 lg|(Z - Zref) / (Z + Zref)|

    Z is the differential impedance looking into the pads (complex ohm), Zref the
    reference (100 ohm differential). Positive for a passive port; a perfect match
    returns infinity.
    """
    if z_diff_ohm is None or isinstance(z_diff_ohm, (str, bytes, bool)):
        raise ValueError(f"z_diff_ohm: expected a complex number, got {z_diff_ohm!r}")
    if not isinstance(z_diff_ohm, numbers.Number):
        raise ValueError(f"z_diff_ohm: expected a complex number, got {z_diff_ohm!r}")
    z = complex(z_diff_ohm)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise ValueError(f"z_diff_ohm: not finite ({z})")
    zref = _scalar("z_ref_ohm", z_ref_ohm)
    if not zref > 0.0:
        raise ValueError(f"z_ref_ohm must be positive, got {zref}")
    gamma = abs((z - zref) / (z + zref))
    if gamma == 0.0:
        return math.inf
    return -20.0 * math.log10(gamma)


# bit streams


def prbs7(n_bits, seed=0x7F):
    """PRBS7, polynomial x^7 + x^6 + 1, period 127, first bit out first.

    Fibonacci register s of 7 bits: each step b = s[6] xor s[5], s = (s << 1 | b) & 0x7F,
    and b is the bit sent. So the bits obey b[k] = b[k-6] xor b[k-7], the register holding
    the seven bits before the first (seed bit 6 is b[-7], bit 0 is b[-1]). With the seed
    0x7F the record starts 0 0 0 0 0 0 1. A seed of 0 (the locked state) or outside
    1..127 raises ValueError.
    """
    n = _count("n_bits", n_bits, lo=1)
    s = _count("seed", seed, lo=1)
    if s > 0x7F:
        raise ValueError(f"seed {s} does not fit 7 bits")
    out = np.empty(n, dtype=int)
    for k in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out[k] = b
    return out


def sample_levels(t_s, v_v, t_first_s, ui_s, n_bits, phase_s):
    """Waveform sampled once a bit, linearly interpolated.

        v_k = v(t_first + k*ui + phase),  k = 0 .. n_bits - 1

    Raises ValueError if any sample time lies outside the record t_s.
    """
    t, v = _waveform(t_s, v_v)
    t0 = _scalar("t_first_s", t_first_s)
    ui = _scalar("ui_s", ui_s)
    if not ui > 0.0:
        raise ValueError(f"ui_s must be positive, got {ui}")
    n = _count("n_bits", n_bits, lo=1)
    ph = _scalar("phase_s", phase_s)
    ts = t0 + np.arange(n) * ui + ph
    if ts[0] < t[0] or ts[-1] > t[-1]:
        raise ValueError(
            f"sample times {ts[0]:.4g} .. {ts[-1]:.4g} s fall outside the record "
            f"{t[0]:.4g} .. {t[-1]:.4g} s"
        )
    return np.interp(ts, t, v)


def align_bits(rx_bits, tx_bits, max_lag):
    """Lag of the received bits behind the sent ones, and the bit errors at that lag.

    For each lag L in 0..max_lag, rx[k] is compared with tx[k - L] for every k with
    0 <= k < len(rx) and 0 <= k - L < len(tx): every overlapping bit, n(L) of them,
    giving e(L) errors. The lag returned has the fewest errors per bit compared
    (e(L)/n(L), so a lag that compares fewer bits gains nothing from it); ties go to the
    smaller lag. Returns (lag, bit_errors, bits_compared) at that lag. Raises ValueError
    if any lag in the range leaves no overlap, or on bits other than 0 and 1.
    """
    rx = _bits("rx_bits", rx_bits)
    tx = _bits("tx_bits", tx_bits)
    lmax = _count("max_lag", max_lag, lo=0)
    if lmax > rx.size - 1:
        raise ValueError(
            f"max_lag {lmax} leaves no overlap with {rx.size} received bits"
        )
    best = None
    for lag in range(lmax + 1):
        k_end = min(rx.size, tx.size + lag)
        n = k_end - lag
        if n <= 0:
            raise ValueError(f"lag {lag} leaves no overlap")
        errors = int(np.count_nonzero(rx[lag:k_end] != tx[: k_end - lag]))
        if best is None or errors * best[2] < best[1] * n:
            best = (lag, errors, n)
    return best


def inner_eye(t_s, v_v, tx_bits, t_first_s, ui_s, n_phases=64):
    """Inner eye of a differential waveform over the bits sent.

    Bit k occupies [t_first + k*ui, t_first + (k+1)*ui). At each phase
    p_j = j*ui/n_phases, j = 0 .. n_phases-1:

        h(p_j) = min over ones of v(t_first + k*ui + p_j) - max over zeros of the same

    eye_height_v = max over j of h; best_phase_s = the p_j that gives it (the first, on a
    tie); eye_width_ui = (number of contiguous phases around the best one with h > 0,
    counted in both directions and wrapping from the end of one UI to the start of the
    next) / n_phases. A closed eye gives a height <= 0 and width 0.
    Returns (eye_height_v, eye_width_ui, best_phase_s). Needs one 1 and one 0 among the
    bits; every sample time must lie within t_s.
    """
    t, v = _waveform(t_s, v_v)
    bits = _bits("tx_bits", tx_bits)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("the bits need at least one 1 and one 0 to open an eye")
    ui = _scalar("ui_s", ui_s)
    if not ui > 0.0:
        raise ValueError(f"ui_s must be positive, got {ui}")
    m = _count("n_phases", n_phases, lo=2)
    ones = bits == 1
    heights = np.empty(m)
    for j in range(m):
        vk = sample_levels(t, v, t_first_s, ui, bits.size, j * ui / m)
        heights[j] = vk[ones].min() - vk[~ones].max()
    jb = int(np.argmax(heights))
    if not heights[jb] > 0.0:
        return float(heights[jb]), 0.0, jb * ui / m
    is_open = heights > 0.0
    if np.all(is_open):
        return float(heights[jb]), 1.0, jb * ui / m
    open_count = 1
    for step in (1, -1):
        j = (jb + step) % m
        while is_open[j]:
            open_count += 1
            j = (j + step) % m
    return float(heights[jb]), open_count / m, jb * ui / m


def energy_pj_per_bit(t_s, p_w, t0_s, t1_s, n_bits):
    """Supply energy per bit.

        E = (1/n_bits) * integral from t0 to t1 of p(t) dt,  in pJ

    p is the power drawn from the supplies (positive when drawn), integrated by the
    trapezoid rule on the record, with the ends interpolated at t0 and t1. Raises
    ValueError if [t0, t1] is empty or outside the record, or if the energy is negative
    (power of the wrong sign).
    """
    t, p = _waveform(t_s, p_w, "p_w")
    a = _scalar("t0_s", t0_s)
    b = _scalar("t1_s", t1_s)
    n = _count("n_bits", n_bits, lo=1)
    if not b > a:
        raise ValueError(f"t1_s {b} is not after t0_s {a}")
    if a < t[0] or b > t[-1]:
        raise ValueError(f"[{a:.4g}, {b:.4g}] s falls outside the record")
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    pw = np.concatenate(([np.interp(a, t, p)], p[inside], [np.interp(b, t, p)]))
    e_j = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)))
    if e_j < 0.0:
        raise ValueError(f"energy {e_j:.4g} J is negative: power of the wrong sign")
    return e_j / n * 1e12


# the driver's figures from its near-end decks

_ZOUT_ORDER = (("p", "high"), ("p", "low"), ("n", "high"), ("n", "low"))


def _figure(meas, name):
    key = name.lower()
    if key not in meas:
        raise ValueError(f"figure {name} is missing")
    return _scalar(name, meas[key])


def zout_figures(meas):
    """The four output impedances [P high, P low, N high, N low] from the impedance deck's
    readings driver_zout_v_<side>_<state>_<plus|minus> and driver_zout_i_...: each is
    zout_ohm of its plus and minus readings. Raises ValueError on any missing figure."""
    if not isinstance(meas, dict):
        raise ValueError("meas must be a dict of figure name -> value")
    low = {str(k).lower(): v for k, v in meas.items()}
    zout = []
    for side, state in _ZOUT_ORDER:
        tag = f"{side}_{state}"
        zout.append(
            zout_ohm(
                _figure(low, f"driver_zout_v_{tag}_plus"),
                _figure(low, f"driver_zout_i_{tag}_plus"),
                _figure(low, f"driver_zout_v_{tag}_minus"),
                _figure(low, f"driver_zout_i_{tag}_minus"),
            )
        )
    return zout


def driver_figures(meas, ku, kd, n_list):
    """The driver figures from the near-end decks' printed figures.

    meas maps each printed name to its value (names as ngspice prints them; case is
    ignored). ku, kd are the counts the decks ran at.
      zout_ohm        [P high, P low, N high, N low]: zout_ohm of the readings
                      driver_zout_v_<side>_<state>_<plus|minus> and driver_zout_i_...
      return_loss_db  return_loss_db(driver_rl_zre_ohm + j driver_rl_zim_ohm), 100 ohm
      deemph_db       [N of n_list]: deemph_db(driver_deemph_vt_n<N>, driver_deemph_vs_n<N>)
      deemph_max_db   the largest of deemph_db
      deemph_error_db [N of n_list]: |deemph_db - slice_ratio_db(ku, kd, N)|
    Raises ValueError on any missing or non-finite figure.
    """
    if not isinstance(meas, dict):
        raise ValueError("meas must be a dict of figure name -> value")
    low = {str(k).lower(): v for k, v in meas.items()}
    zout = zout_figures(meas)
    z = complex(_figure(low, "driver_rl_zre_ohm"), _figure(low, "driver_rl_zim_ohm"))
    rl = return_loss_db(z, 100.0)
    deemph = []
    error = []
    settings = [_count("n", n) for n in n_list]
    if not settings:
        raise ValueError("n_list names no de-emphasis setting")
    for n in settings:
        d = deemph_db(
            _figure(low, f"driver_deemph_vt_n{n}"), _figure(low, f"driver_deemph_vs_n{n}")
        )
        deemph.append(d)
        error.append(abs(d - slice_ratio_db(ku, kd, n)))
    return {
        "zout_ohm": zout,
        "return_loss_db": rl,
        "deemph_db": deemph,
        "deemph_max_db": max(deemph),
        "deemph_error_db": error,
    }
