"""Differential S21 of the bench channel from its RLGC sections, cascaded as two-ports by
scikit-rf."""

import numpy as np
import skrf

Z_SIDE_OHM = 50.0
SECTIONS = {"chan6db": 25, "chan9db": 37}

# one 8 ps section of benches/channel.sp (chan_sec), values as typed there
R_DC_OHM = 0.905
L_EXTERNAL_H = 0.4e-9
SKIN_CELLS = ((0.667, 1.062e-9), (1.477, 0.3917e-9), (4.399, 0.1945e-9), (12.13, 0.08936e-9))
C_SHUNT_F = 0.16e-12
DEBYE_BRANCHES = ((60.01e3, 5.304e-15), (12.88e3, 3.531e-15), (1.224e3, 5.201e-15))

# the half shunt at each end of the ladder (chan_shunt_half)
C_HALF_F = 0.08e-12
DEBYE_HALF = ((120.0e3, 2.652e-15), (25.76e3, 1.765e-15), (2.448e3, 2.600e-15))


def _frequency(f_hz):
    f = np.asarray(f_hz, dtype=float) if not isinstance(f_hz, (str, bytes)) else None
    if f is None or f.ndim != 1 or f.size < 1 or not np.all(np.isfinite(f)):
        raise ValueError("f_hz must be a 1-D array of finite frequencies")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("f_hz must be positive and increasing")
    return f


def series_impedance_ohm(f_hz):
    """Series branch of one section, skin loss and internal inductance:

        Z = Rdc + j w L0 + sum_k R_k j w L_k / (R_k + j w L_k)"""
    w = 2j * np.pi * _frequency(f_hz)
    z = R_DC_OHM + w * L_EXTERNAL_H
    for r, l in SKIN_CELLS:
        z = z + r * w * l / (r + w * l)
    return z


def shunt_admittance_s(f_hz, c_f=C_SHUNT_F, debye=DEBYE_BRANCHES):
    """Shunt branch, capacitance and dielectric loss:

        Y = j w C0 + sum_k 1 / (R_k + 1 / (j w C_k))"""
    w = 2j * np.pi * _frequency(f_hz)
    y = w * c_f
    for r, c in debye:
        y = y + 1.0 / (r + 1.0 / (w * c))
    return y


def _two_port(f_hz, abcd):
    frequency = skrf.Frequency.from_f(f_hz, unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z_SIDE_OHM), z0=Z_SIDE_OHM)


def series_two_port(f_hz, z_ohm):
    """Two-port of a series impedance: ABCD = [[1, Z], [0, 1]]."""
    abcd = np.zeros((len(f_hz), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1.0
    abcd[:, 0, 1] = z_ohm
    return _two_port(f_hz, abcd)


def shunt_two_port(f_hz, y_s):
    """Two-port of a shunt admittance: ABCD = [[1, 0], [Y, 1]]."""
    abcd = np.zeros((len(f_hz), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1.0
    abcd[:, 1, 0] = y_s
    return _two_port(f_hz, abcd)


def line_network(f_hz, channel):
    """One side of the channel as scikit-rf's cascade of the ladder's two-ports:

        Y/2, (Z, Y) x (n - 1), Z, Y/2     n = 25 (chan6db) or 37 (chan9db)"""
    if channel not in SECTIONS:
        raise ValueError(f"channel {channel!r} is not one of {', '.join(SECTIONS)}")
    f = _frequency(f_hz)
    half = shunt_two_port(f, shunt_admittance_s(f, C_HALF_F, DEBYE_HALF))
    series = series_two_port(f, series_impedance_ohm(f))
    shunt = shunt_two_port(f, shunt_admittance_s(f))
    parts = [half] + [series, shunt] * (SECTIONS[channel] - 1) + [series, half]
    return skrf.network.cascade_list(parts)


def sdd21(f_hz, channel):
    """Differential S21 of the channel, 100 ohm differential reference, pads not included. The
    two sides are identical and uncoupled, so SDD21 is S21 of one side at 50 ohm."""
    return line_network(f_hz, channel).s[:, 1, 0]


def sdd21_db(f_hz, channel):
    """|SDD21| in dB: 20 lg |SDD21|."""
    return 20.0 * np.log10(np.abs(sdd21(f_hz, channel)))
