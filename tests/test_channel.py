"""Tests of the channel model (benches/channel.sp) and of its measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))

import channel_plot as cp  # noqa: E402

PEAK_TOL = 0.01      # |peak_sim - peak_ref| / peak_ref
RMS_TOL = 0.005      # rms(v_sim - v_ref) / peak_ref over the window
WINDOW_UI = 20       # comparison window from t = 0, in UI

N_SAMPLES = 4096     # FFT length: 20.48 ns at 5 ps, long enough for the pulse to decay
DT_S = 5e-12         # FFT sample step: Nyquist 100 GHz, above the ladder's 40 GHz cut-off
T0_S = 100e-12       # start of the source's rising edge
EDGE_S = 40e-12      # source edges, 0-100 %
TMAX_S = 1e-12       # transient step limit


def ac_sweep_for_fft() -> str:
    """.ac points on the rfft grid k / (N dt), k = 0..N/2."""
    return f"lin {N_SAMPLES // 2 + 1} 0 {(N_SAMPLES // 2) / (N_SAMPLES * DT_S):.12g}"


def pulses_agree(t_s, v_sim, v_ref) -> bool:
    peak_err, rms_err = cp.pulse_mismatch(t_s, v_sim, v_ref, WINDOW_UI * cp.UI_S)
    return peak_err <= PEAK_TOL and rms_err <= RMS_TOL


@pytest.fixture(scope="module", params=["chan6db", "chan9db"])
def pulse_pair(request, tmp_path_factory):
    """(t, transient pulse, inverse-FFT pulse) of one channel on the uniform grid."""
    channel = request.param
    folder = tmp_path_factory.mktemp(f"pulse_{channel}")
    t_s = np.arange(N_SAMPLES) * DT_S
    tran = cp.run_deck(cp.pulse_deck(channel, 1.0, T0_S, cp.UI_S, EDGE_S,
                                     N_SAMPLES * DT_S, TMAX_S), folder, "pulse")
    if tran["time"][-1] < t_s[-1]:
        raise cp.NgspiceOutputError("the transient stopped before the window's end")
    v_sim = np.interp(t_s, tran["time"], tran["v(fp)"] - tran["v(fn)"])
    f_hz, s21 = cp.sdd21(channel, folder, ac_sweep_for_fft())
    assert np.allclose(f_hz, np.arange(N_SAMPLES // 2 + 1) / (N_SAMPLES * DT_S), rtol=1e-9)
    v_src = cp.trapezoid_pulse_v(t_s, 1.0, T0_S, cp.UI_S, EDGE_S)
    v_ref = cp.pulse_from_s21(s21 / 2.0, v_src)   # H = SDD21 / 2 for a 1 V differential source
    return channel, t_s, v_sim, v_ref


# loss at the half-rate frequency

@pytest.mark.parametrize("channel, target_db, tol_db",
                         [("chan6db", -6.0, 0.2), ("chan9db", -9.0, 0.3)])
def test_sdd21_at_1g5(channel, target_db, tol_db, tmp_path):
    f_hz, s21 = cp.sdd21(channel, tmp_path, "lin 1 1.5g 1.5g")
    loss_db = cp.loss_db_at(f_hz, s21, cp.F_HALF_RATE_HZ)
    print(f"{channel}_sdd21_1g5_db = {loss_db:.3f}")
    assert abs(loss_db - target_db) <= tol_db


def test_sides_balanced_and_not_crossed(tmp_path):
    """At 10 MHz the differential gain is positive real-ish and no common mode appears."""
    vec = cp.run_deck(cp.sdd21_deck("chan6db", "lin 1 10meg 10meg"), tmp_path, "balance")
    vd = vec["v(fp)"][0] - vec["v(fn)"][0]
    vc = (vec["v(fp)"][0] + vec["v(fn)"][0]) / 2
    assert vd.real > 0.3 and abs(np.angle(vd)) < 0.2
    assert abs(vc) < 1e-9 * abs(vd)


def test_pad_esd_is_200ff(tmp_path):
    deck = f""".include {cp.CHANNEL_SP}
V1 pad 0 dc 0 ac 1
X1 pad 0 pad_esd
.save i(V1)
.ac lin 1 1g 1g
.end
"""
    vec = cp.run_deck(deck, tmp_path, "pad")
    c_f = abs(vec["i(v1)"][0]) / (2 * np.pi * 1e9)
    assert c_f == pytest.approx(200e-15, rel=1e-6)


def section_z_y(tmp_path, f_hz_list):
    """Series Z and shunt Y of one chan_sec, from .ac: Z with the far end shorted (its shunt
    then carries nothing), Y with both ends tied."""
    z = []
    y = []
    for f in f_hz_list:
        deck = f""".include {cp.CHANNEL_SP}
Vz a 0 dc 0 ac 1
Xz a b 0 chan_sec
Vb b 0 dc 0
Vy c 0 dc 0 ac 1
Xy c c 0 chan_sec
.save i(Vz) i(Vy)
.ac lin 1 {f:.9g} {f:.9g}
.end
"""
        vec = cp.run_deck(deck, tmp_path, "section")
        z.append(-1.0 / vec["i(vz)"][0])     # ngspice's source current flows in at +
        y.append(-vec["i(vy)"][0])
    return np.array(z), np.array(y)


def test_section_follows_skin_and_dielectric_laws(tmp_path):
    """R(f) = Rdc sqrt(1 + f / 100 MHz) within 3 % from 0.1 to 20 GHz; G(f) = 2 pi f C0 0.02
    within 3 % from 1 to 20 GHz; Im Y / omega = C0 = 0.16 pF within 1 % at 20 GHz."""
    f_hz = np.array([0.1e9, 0.3e9, 1e9, 1.5e9, 3e9, 6e9, 10e9, 20e9])
    z, y = section_z_y(tmp_path, f_hz)
    r_dc = 0.905
    r_law = r_dc * np.sqrt(1 + f_hz / 100e6)
    g_law = 2 * np.pi * f_hz * 0.16e-12 * 0.02
    assert np.max(np.abs(z.real / r_law - 1)) < 0.03
    high = f_hz >= 1e9
    assert np.max(np.abs(y.real[high] / g_law[high] - 1)) < 0.03
    assert y.imag[-1] / (2 * np.pi * f_hz[-1]) == pytest.approx(0.16e-12, rel=0.01)


@pytest.mark.parametrize("channel, n_sections", [("chan6db", 25), ("chan9db", 37)])
def test_ladder_close_to_continuous_line(channel, n_sections, tmp_path):
    """The ladder's SDD21 against a continuous line with the same Z and Y per section:
    within 2 % of the line's loss in dB up to 5 GHz (the band a 333 ps pulse uses); the
    difference at 10 GHz is printed, not judged."""
    f_hz = np.array([0.5e9, 1.5e9, 3e9, 5e9, 10e9])
    z, y = section_z_y(tmp_path, f_hz)
    gamma_len = n_sections * np.sqrt(z * y)
    zc = np.sqrt(z / y)
    a = np.cosh(gamma_len)
    b = zc * np.sinh(gamma_len)
    c = np.sinh(gamma_len) / zc
    s21_line = 2.0 / (2 * a + b / cp.Z_SIDE_OHM + c * cp.Z_SIDE_OHM)
    ladder_db = []
    for f in f_hz:
        fl, s = cp.sdd21(channel, tmp_path, f"lin 1 {f:.9g} {f:.9g}")
        ladder_db.append(cp.loss_db_at(fl, s, f))
    diff_db = np.array(ladder_db) - 20 * np.log10(np.abs(s21_line))
    for f, d in zip(f_hz, diff_db):
        print(f"{channel}_ladder_minus_line_{f / 1e9:g}ghz_db = {d:.3f}")
    line_db = 20 * np.log10(np.abs(s21_line))
    band = f_hz <= 5e9
    assert np.all(np.abs(diff_db[band]) <= 0.02 * np.abs(line_db[band]))


def test_group_delay_at_1g5(tmp_path):
    """A few hundred ps: -d(phase)/d(omega) of SDD21 at 1.5 GHz."""
    for channel, lo_s, hi_s in [("chan6db", 200e-12, 300e-12), ("chan9db", 296e-12, 450e-12)]:
        f_hz, s = cp.sdd21(channel, tmp_path, "lin 3 1.49g 1.51g")
        phase = np.unwrap(np.angle(s))
        delay_s = -(phase[2] - phase[0]) / (2 * np.pi * (f_hz[2] - f_hz[0]))
        print(f"{channel}_group_delay_1g5_ps = {delay_s * 1e12:.1f}")
        assert lo_s < delay_s < hi_s


# transient pulse against the inverse FFT of S21

def test_pulse_matches_inverse_fft_of_s21(pulse_pair):
    channel, t_s, v_sim, v_ref = pulse_pair
    peak_err, rms_err = cp.pulse_mismatch(t_s, v_sim, v_ref, WINDOW_UI * cp.UI_S)
    print(f"{channel}_pulse_peak_v = {v_sim.max():.4f}")
    print(f"{channel}_pulse_peak_error_pct = {100 * peak_err:.4f}")
    print(f"{channel}_pulse_rms_error_pct = {100 * rms_err:.4f}")
    assert peak_err <= PEAK_TOL and rms_err <= RMS_TOL
    # the response has decayed inside the FFT window (no wrap-around)
    assert np.max(np.abs(v_ref[N_SAMPLES // 2:])) < 1e-3 * np.max(v_ref)


def test_comparison_rejects_wrong_pulses_on_the_simulated_pulse(pulse_pair):
    _, t_s, v_sim, v_ref = pulse_pair
    one_ui = int(round(cp.UI_S / DT_S))
    assert pulses_agree(t_s, v_sim, v_ref)
    assert not pulses_agree(t_s, 2.0 * v_sim, v_ref)
    assert not pulses_agree(t_s, v_sim, 2.0 * v_ref)
    assert not pulses_agree(t_s, np.roll(v_sim, one_ui), v_ref)
    assert not pulses_agree(t_s, np.roll(v_sim, -one_ui), v_ref)
    assert not pulses_agree(t_s, -v_sim, v_ref)


# known answers for the measurement functions

def test_pulse_from_s21_known_answers():
    t_s = np.arange(N_SAMPLES) * DT_S
    v_src = cp.trapezoid_pulse_v(t_s, 1.0, T0_S, cp.UI_S, EDGE_S)
    f_hz = np.arange(N_SAMPLES // 2 + 1) / (N_SAMPLES * DT_S)
    assert np.allclose(cp.pulse_from_s21(np.full(f_hz.size, 0.5 + 0j), v_src), 0.5 * v_src,
                       atol=1e-12)
    delay = 20                                   # a pure delay of 20 samples (100 ps)
    h_delay = np.exp(-2j * np.pi * f_hz * delay * DT_S)
    assert np.allclose(cp.pulse_from_s21(h_delay, v_src), np.roll(v_src, delay), atol=1e-9)
    with pytest.raises(ValueError):
        cp.pulse_from_s21(h_delay[:-1], v_src)
    h_bad = h_delay.copy()
    h_bad[7] = np.nan
    with pytest.raises(ValueError):
        cp.pulse_from_s21(h_bad, v_src)


def test_trapezoid_source_known_answers():
    t_s = np.array([0.0, 100e-12, 120e-12, 140e-12, 300e-12, 453.3e-12, 473.3e-12, 1e-9])
    v = cp.trapezoid_pulse_v(t_s, 1.0, T0_S, cp.UI_S, EDGE_S)
    assert np.allclose(v, [0, 0, 0.5, 1, 1, 0.5, 0, 0], atol=1e-9)


def test_comparison_known_answers():
    t_s = np.arange(N_SAMPLES) * DT_S
    ref = np.exp(-0.5 * ((t_s - 600e-12) / 120e-12) ** 2)   # a smooth pulse, peak 1 at 600 ps
    one_ui = int(round(cp.UI_S / DT_S))
    assert cp.pulse_mismatch(t_s, ref, ref, WINDOW_UI * cp.UI_S) == (0.0, 0.0)
    assert pulses_agree(t_s, 1.005 * ref, ref)                 # 0.5 % of gain is within
    peak_err, _ = cp.pulse_mismatch(t_s, 2.0 * ref, ref, WINDOW_UI * cp.UI_S)
    assert peak_err == pytest.approx(1.0)
    peak_err, _ = cp.pulse_mismatch(t_s, ref, 2.0 * ref, WINDOW_UI * cp.UI_S)
    assert peak_err == pytest.approx(0.5)
    assert not pulses_agree(t_s, 2.0 * ref, ref)
    assert not pulses_agree(t_s, np.roll(ref, one_ui), ref)
    assert not pulses_agree(t_s, ref, np.roll(ref, one_ui))
    assert not pulses_agree(t_s, -ref, ref)


def test_comparison_rejects_garbled_input():
    t_s = np.arange(N_SAMPLES) * DT_S
    ref = np.exp(-0.5 * ((t_s - 600e-12) / 120e-12) ** 2)
    window = WINDOW_UI * cp.UI_S
    bad = ref.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        cp.pulse_mismatch(t_s, bad, ref, window)
    with pytest.raises(ValueError):
        cp.pulse_mismatch(t_s, ref[:-1], ref, window)
    with pytest.raises(ValueError):
        cp.pulse_mismatch(t_s[:100], ref[:100], ref[:100], window)     # window not covered
    with pytest.raises(ValueError):
        cp.pulse_mismatch(t_s, ref, np.zeros_like(ref), window)         # no reference peak
    with pytest.raises(ValueError):
        cp.pulse_mismatch(t_s, np.array([]), np.array([]), window)


# missing or garbled ngspice output raises

def test_missing_raw_raises(tmp_path):
    with pytest.raises(cp.NgspiceOutputError):
        cp.read_ascii_raw(tmp_path / "none.raw")


def test_garbled_raw_raises(tmp_path):
    cp.run_deck(cp.sdd21_deck("chan6db", "lin 5 1g 2g"), tmp_path, "good")
    good = (tmp_path / "good.raw").read_text()
    assert len(cp.read_ascii_raw(tmp_path / "good.raw")["frequency"]) == 5
    lines = good.splitlines()
    cases = {
        "truncated": "\n".join(lines[:-3]) + "\n",
        "not_a_number": good.replace("e+09", "e+0x", 1),
        "nan": "\n".join(lines[:-1] + ["\tnan,0.0"]) + "\n",
        "no_values": good.split("Values:")[0],
        "no_header": "\n".join(l for l in lines if not l.startswith("No. Points")) + "\n",
        "empty": "",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(text)
        with pytest.raises(cp.NgspiceOutputError):
            cp.read_ascii_raw(path)


def test_failed_ngspice_run_raises(tmp_path):
    deck = f""".include {cp.CHANNEL_SP}
V1 a 0 dc 0 ac 1
X1 a b 0 nokit_channel
R1 b 0 50
.ac lin 1 1g 1g
.end
"""
    with pytest.raises(cp.NgspiceOutputError):
        cp.run_deck(deck, tmp_path, "bad")
