import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402
import pulse  # noqa: E402
from model import eye  # noqa: E402

UI = eye.UI_S
STEPS = 64
DT = UI / STEPS


def knot_pulse(cursors, t_main_ui=2.0, length_ui=12):
    """A pulse that is linear between its cursors: p(t_main + j UI) = cursors[j], 0 one UI
    before the main cursor and after the last one."""
    t = np.arange(length_ui * STEPS + 1) * DT
    knots_t = (t_main_ui + np.arange(-1, len(cursors) + 1)) * UI
    knots_v = np.concatenate(([0.0], cursors, [0.0]))
    return t, np.interp(t, knots_t, knots_v, left=0.0, right=0.0)


# superposition

def test_waveform_places_each_bit_later():
    t, p = knot_pulse([0.4, -0.1])
    t_out, v = eye.prbs_waveform_v(t, p, [1, 0, 1, 0, 0], -0.2)
    at = lambda k: float(np.interp((2.0 + k) * UI, t_out, v))   # noqa: E731
    assert at(0) == pytest.approx(-0.2 + 0.4)
    assert at(1) == pytest.approx(-0.2 - 0.1)
    assert at(2) == pytest.approx(-0.2 + 0.4)
    assert at(3) == pytest.approx(-0.2 - 0.1)
    assert at(4) == pytest.approx(-0.2)
    assert v[0] == pytest.approx(-0.2)


def test_waveform_all_zeros_is_the_zero_level():
    t, p = knot_pulse([0.4, 0.1])
    _, v = eye.prbs_waveform_v(t, p, [0] * 20, -0.25)
    assert np.allclose(v, -0.25)


# inner eye: known answers

@pytest.mark.parametrize("c1", [-0.08, 0.08])
def test_eye_height_is_main_less_post(c1):
    t, p = knot_pulse([0.4, c1])
    height, _ = eye.prbs7_eye(t, p, -0.2)
    assert height == pytest.approx(0.4 - abs(c1), abs=1e-9)


def test_eye_without_isi_is_open_but_at_the_crossing():
    t, p = knot_pulse([0.5])
    height, width = eye.prbs7_eye(t, p, -0.25)
    assert height == pytest.approx(0.5, abs=1e-9)
    assert width == pytest.approx(63 / 64)


def brute_force_width(c0, c1, n_phases=64):
    """h(x) for knot pulses, x the offset from the bit centre in UI, over every 4-bit pattern
    around the bit: the level at x >= 0 mixes bits k and k + 1, at x < 0 bits k - 1 and k."""
    open_phases = 0
    for j in range(n_phases):
        x = j / n_phases - 0.5
        ones, zeros = [], []
        for b in itertools.product((0, 1), repeat=4):     # b[k-2], b[k-1], b[k], b[k+1]
            level = lambda i: b[i] * c0 + b[i - 1] * c1   # noqa: E731
            v = (1 - x) * level(2) + x * level(3) if x >= 0 else (1 + x) * level(2) - x * level(1)
            (ones if b[2] else zeros).append(v)
        if min(ones) - max(zeros) > 0:
            open_phases += 1
    return open_phases / n_phases


def test_eye_width_with_a_post_cursor():
    t, p = knot_pulse([0.4, -0.12])
    _, width = eye.prbs7_eye(t, p, -0.14)
    assert width == pytest.approx(brute_force_width(0.4, -0.12))
    assert width < 0.9


def test_eye_doubles_with_the_pulse():
    t, p = knot_pulse([0.3, -0.05, 0.02])
    h1, w1 = eye.prbs7_eye(t, p, -0.1)
    h2, w2 = eye.prbs7_eye(t, 2 * p, -0.2)
    assert h2 == pytest.approx(2 * h1)
    assert w2 == w1


def lopsided_pulse(peak_late):
    """One lobe of 0.3 V over 49 phases (0.766 UI), its one peak of 0.4 V at the lobe's last
    phase or its first, and -0.05 V at the phase either side, so that a scan about the peak
    holds only 33 or 32 of the open phases. It is shorter than a UI, so it carries no ISI and
    h(phi) = p(phi)."""
    t = np.arange(12 * STEPS + 1) * DT
    p = np.zeros(t.size)
    p[64:113] = 0.3
    p[112 if peak_late else 64] = 0.4
    p[63] = p[113] = -0.05
    return t, p


@pytest.mark.parametrize("peak_late", [True, False])
def test_eye_width_is_scanned_on_the_eye_not_the_peak(peak_late):
    t, p = lopsided_pulse(peak_late)
    height, width = eye.prbs7_eye(t, p, -0.2)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert width == pytest.approx(49 / 64)


@pytest.mark.parametrize("peak_late, centre", [(True, -24), (False, 24)])
def test_eye_centre_from_the_main_cursor(peak_late, centre):
    t, p = lopsided_pulse(peak_late)
    bits = measure.prbs7(eye.SENT_BITS)
    t_wave, v_wave = eye.prbs_waveform_v(t, p, bits, -0.2)
    first = eye.FIRST_COMPARED_BIT
    compared = bits[first:first + eye.COMPARED_BITS]
    t_main = first * UI + eye.main_cursor_time_s(t, p)
    assert eye.eye_centre_phase(t_wave, v_wave, compared, t_main) == centre


def test_eye_centre_of_a_closed_eye_is_the_main_cursor():
    t, p = knot_pulse([0.2, 0.3, 0.2])
    bits = measure.prbs7(eye.SENT_BITS)
    t_wave, v_wave = eye.prbs_waveform_v(t, p, bits, -0.3)
    assert eye.eye_centre_phase(t_wave, v_wave, bits[60:187], 63 * UI) == 0
    assert eye.prbs7_eye(t, p, -0.3) == pytest.approx((-0.1, 0.0))


@pytest.mark.parametrize("heights, run", [
    ([-1, 1, 1, 1, -1, 1, 1, 1, 1, 1, -1], (5, 5)),
    ([-1, 1, 1, 1, 1, 1, -1, 1, 1, 1, -1], (1, 5)),
    ([1, 1, -1, 0, 1, 1, 1], (4, 3)),
    ([1, 1, 1, 0, 1, 1], (0, 3)),
    ([0.2, -0.1, 0.3], (0, 1)),
    ([0, 0.1, 0], (1, 1)),
    ([0, -0.1, 0], (0, 0)),
])
def test_widest_open_run(heights, run):
    assert eye.widest_open_run(heights) == run


def test_eye_is_the_lanes_bits():
    assert eye.SENT_BITS == lane.N_WORDS * lane.WORD_BITS
    assert eye.FIRST_COMPARED_BIT == lane.FIRST_COMPARED_BIT
    assert eye.COMPARED_BITS == lane.COMPARED_BITS
    bits = measure.prbs7(eye.SENT_BITS)
    compared = bits[eye.FIRST_COMPARED_BIT:eye.FIRST_COMPARED_BIT + eye.COMPARED_BITS]
    assert np.array_equal(compared, lane.compared_bits())


def test_cursors_from_the_peak():
    t, p = knot_pulse([0.4, -0.1, 0.03])
    assert eye.main_cursor_time_s(t, p) == pytest.approx(2.0 * UI)
    assert np.allclose(eye.cursors_v(t, p, UI, 2), [0.4, -0.1, 0.03])


# best N

@pytest.mark.parametrize("heights, best", [
    ([0.30, 0.42, 0.35], 1),
    ([0.35, 0.42, 0.30], 1),
    ([0.42, 0.30, 0.35], 0),
    ([0.35, 0.30, 0.42], 2),
    ([0.40, 0.40, 0.10], 0),
    ([0.10, 0.40, 0.40], 1),
])
def test_best_n(heights, best):
    assert eye.best_n(heights) == best


# bad input

@pytest.mark.parametrize("heights", [[], None, "0.4", [0.3, np.nan], [[0.1, 0.2]]])
def test_best_n_rejects_garbled(heights):
    with pytest.raises(ValueError):
        eye.best_n(heights)
    with pytest.raises(ValueError):
        eye.widest_open_run(heights)


def test_eye_rejects_garbled_pulses():
    t, p = knot_pulse([0.4, -0.1])
    with pytest.raises(ValueError):
        eye.prbs7_eye(t[:-1], p, -0.2)                 # lengths differ
    with pytest.raises(ValueError):
        eye.prbs7_eye(t, np.where(t > UI, np.nan, p), -0.2)
    with pytest.raises(ValueError):
        eye.prbs7_eye(t, -np.abs(p), 0.2)              # no positive main cursor
    with pytest.raises(ValueError):
        eye.prbs7_eye(t ** 1.01, p, -0.2)              # not a uniform grid
    with pytest.raises(ValueError):
        eye.prbs7_eye(t, p, None)
    with pytest.raises(ValueError):
        eye.prbs_waveform_v(t, p, [0, 1, 2], -0.2)
    with pytest.raises(ValueError):
        eye.inner_eye(t, p, -0.2, [0, 1] * 10, 15, 10)  # compared bits beyond those sent
    t_wave, v_wave = eye.prbs_waveform_v(t, p, [0, 1] * 10, -0.2)
    with pytest.raises(ValueError):
        eye.eye_centre_phase(t_wave, v_wave, [0, 1, 2], 2 * UI)
    with pytest.raises(ValueError):
        eye.eye_centre_phase(t_wave, v_wave, [0, 1] * 10, 0.5 * UI)   # scan before the record


# the pulse bench's deck and reader

def deck_lines(ku, kd, n_values, channel="chan6db"):
    return pulse.pulse_deck(ku, kd, n_values, channel, ["* models", "* cells"]).splitlines()


def tied_high(lines, kind, n):
    high = set()
    for line in lines:
        parts = line.split()
        if parts and parts[0].startswith(f"r{kind}{n}_"):
            if parts[2] == "vddp":
                high.add(int(parts[0].split("_")[1]))
            assert parts[3] == str(pulse.CONTROL_OHM)
    return high


def test_deck_slice_controls():
    lines = deck_lines(12, 10, [0, 4])
    assert tied_high(lines, "up", 4) == set(range(12))
    assert tied_high(lines, "dn", 4) == set(range(10))
    assert tied_high(lines, "sel", 4) == {6, 7, 8, 9}
    assert tied_high(lines, "sel", 0) == set()


def test_deck_loads_and_channel():
    lines = deck_lines(11, 11, [2], "chan9db")
    text = "\n".join(lines)
    for expected in ("xpadp2 padp2 0 pad_esd", "xpadn2 padn2 0 pad_esd",
                     "xch2 padp2 padn2 farp2 farn2 0 chan9db", "xfarp2 farp2 0 pad_esd",
                     "xfarn2 farn2 0 pad_esd", "rrx2 farp2 farn2 100", "rdm2 sdm dm2 200",
                     "rdpb2 sdpb dpb2 200"):
        assert expected in text
    assert lines[0].startswith("sst-tx pulse responses")


def source_level(lines, name, t_s):
    start = next(i for i, l in enumerate(lines) if l.startswith(f"v{name} s{name} 0 pwl("))
    pairs = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        tokens = line[1:].split()
        pairs += [(float(tokens[k][:-1]) * 1e-12, tokens[k + 1]) for k in range(0, len(tokens), 2)]
    times = np.array([p[0] for p in pairs])
    assert np.all(np.diff(times) > 0)
    values = np.array([1.0 if p[1] == "{vdd}" else 0.0 for p in pairs])
    return float(np.interp(t_s, times, values))


def test_deck_sends_one_bit_with_the_post_a_ui_later():
    lines = deck_lines(11, 11, [1])
    t0 = pulse.LEAD_UI * UI
    for k, (dm, dp) in enumerate([(0, 0), (1, 0), (0, 1), (0, 0)]):
        t = t0 + (k - 0.5) * UI
        assert source_level(lines, "dm", t) == dm
        assert source_level(lines, "dmb", t) == 1 - dm
        assert source_level(lines, "dp", t) == dp
        assert source_level(lines, "dpb", t) == 1 - dp
    assert source_level(lines, "dm", t0 - pulse.EDGE_S / 2) == pytest.approx(0, abs=1e-4)
    assert source_level(lines, "dm", t0) == pytest.approx(0.5, abs=1e-4)
    assert source_level(lines, "dm", t0 + pulse.EDGE_S / 2) == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("codes", [(11, 11, [6]), (11, 11, [0, 0]), (17, 11, [0]), (11, 11, []),
                                   (11, 11, [-1]), (11.0, 11, [0])])
def test_deck_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        pulse.pulse_deck(*codes, "chan6db", [])


def test_deck_rejects_unknown_channel():
    with pytest.raises(ValueError):
        pulse.pulse_deck(11, 11, [0], "chan12db", [])


def synthetic_vectors(n_values, channel, t_main_ui=2.3, tail=0.0, v0=-0.3):
    """Vectors as the deck's raw file holds them, with a known pulse at each N."""
    t = np.linspace(0, pulse.stop_time_s(channel), 40001)
    start = pulse.LEAD_UI * UI
    vectors = {"time": t}
    pulses = {}
    for n in n_values:
        p = np.interp(t - start, [(t_main_ui - 1) * UI, t_main_ui * UI, (t_main_ui + 1) * UI],
                      [0.0, 0.5 - 0.05 * n, -0.02 * n], left=0.0, right=0.0)
        p = p + tail * (t > start + 3 * UI) * (0.5 - 0.05 * n)
        vectors[f"v(farp{n})"] = 0.6 + (v0 + p) / 2
        vectors[f"v(farn{n})"] = 0.6 - (v0 + p) / 2
        pulses[n] = p
    return vectors, pulses


def test_reader_known_pulse():
    vectors, pulses = synthetic_vectors([0, 3], "chan6db")
    t, read, zeros = pulse.read_pulses(vectors, [0, 3], "chan6db")
    assert np.allclose(np.diff(t), UI / pulse.SAMPLES_PER_UI)
    assert t[0] == 0.0 and t[-1] >= pulse.TAIL_UI["chan6db"] * UI
    for n in (0, 3):
        assert zeros[n] == pytest.approx(-0.3)
        assert eye.main_cursor_time_s(t, read[n]) == pytest.approx(2.3 * UI, abs=UI / 64)
        assert np.allclose(eye.cursors_v(t, read[n], UI, 1), [0.5 - 0.05 * n, -0.02 * n],
                           atol=2e-3)


def test_reader_rejects_a_long_tail():
    vectors, _ = synthetic_vectors([0], "chan6db", tail=0.012)
    with pytest.raises(ValueError, match="tail"):
        pulse.read_pulses(vectors, [0], "chan6db")
    vectors, _ = synthetic_vectors([0], "chan6db", tail=0.008)
    pulse.read_pulses(vectors, [0], "chan6db")


def test_reader_rejects_missing_and_short():
    vectors, _ = synthetic_vectors([0, 2], "chan6db")
    with pytest.raises(ValueError):
        pulse.read_pulses(vectors, [0, 1], "chan6db")
    short = {k: v[:30000] for k, v in vectors.items()}
    with pytest.raises(ValueError):
        pulse.read_pulses(short, [0, 2], "chan6db")
    with pytest.raises(ValueError):
        pulse.read_pulses({k: v for k, v in vectors.items() if k != "time"}, [0], "chan6db")


def test_reader_rejects_a_moving_zero_level():
    vectors, _ = synthetic_vectors([0], "chan6db")
    t = vectors["time"]
    drift = 0.01 * (t < pulse.LEAD_UI * UI) * t / (pulse.LEAD_UI * UI)
    vectors["v(farp0)"] = vectors["v(farp0)"] + drift
    with pytest.raises(ValueError, match="zero level"):
        pulse.read_pulses(vectors, [0], "chan6db")
