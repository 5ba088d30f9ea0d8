import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import duty  # noqa: E402

T = 2.0 / 3e9


def clock(duty_frac, periods=30, edge=30e-12, t_start=0.1e-9, step=1e-12, swing=0.6):
    """A trapezoid clock about zero, high for duty_frac of each period at its zero crossings."""
    t = np.arange(0.0, t_start + periods * T, step)
    ph = np.mod(t - t_start, T)
    high = duty_frac * T
    v = np.where(ph < high, swing, -swing)
    # linear edges centred on the crossings
    f = np.clip((high + edge / 2 - ph) / edge, 0, 1)
    v = np.where(ph < edge / 2, swing * (2 * np.clip((ph + edge / 2) / edge, 0, 1) - 1), v)
    v = np.where(np.abs(ph - high) < edge / 2, swing * (2 * f - 1), v)
    v = np.where(ph > T - edge / 2, swing * (2 * np.clip((ph - T + edge / 2) / edge, 0, 1) - 1), v)
    return t, v


def test_known_duty():
    t, v = clock(0.47)
    d = duty.period_duties(t, v)
    assert len(d) >= 25
    assert all(abs(x - 47.0) < 0.05 for _, _, x in d)
    assert duty.residual_pct(d, 20) == pytest.approx(3.0, abs=0.05)


def test_edges_not_swapped():
    # the inverse of a 47 % clock is high 53 %: a swapped rising and falling edge would read 47
    t, v = clock(0.47)
    d = duty.period_duties(t, -v)
    assert all(abs(x - 53.0) < 0.05 for _, _, x in d)


def test_residual_picks_the_worst_of_the_last_periods():
    seq = [(i * T, (i + 1) * T, 50.0 + e) for i, e in enumerate([5.0, 0.1, -0.3, 0.2])]
    assert duty.residual_pct(seq, 3) == pytest.approx(0.3)
    rev = [(i * T, (i + 1) * T, 50.0 + e) for i, e in enumerate([5.0, 0.2, -0.3, 0.1])]
    assert duty.residual_pct(rev, 3) == pytest.approx(0.3)
    assert duty.residual_pct(seq, 4) == pytest.approx(5.0)


def test_settle_time():
    errs = [10.0, 3.0, 0.8, -0.6, 0.2, 0.1, -0.1, 0.05]
    seq = [(i * T, (i + 1) * T, 50.0 + e) for i, e in enumerate(errs)]
    # the last period off by more than 0.5 % ends at 4 T
    assert duty.settle_s(seq, 0.0, 0.5, 3) == pytest.approx(4 * T)
    assert duty.settle_s(seq, 2 * T, 0.5, 3) == pytest.approx(2 * T)
    late = seq + [(8 * T, 9 * T, 50.7)]
    assert duty.settle_s(late, 0.0, 0.5, 3) is None


def test_worst_both_orders():
    assert duty.worst([0.2, 0.4]) == 0.4
    assert duty.worst([0.4, 0.2]) == 0.4


def test_tone_amplitude():
    t = np.linspace(0, 20 * T, 20001)
    v = 2e-3 * np.sin(2 * np.pi * t / T + 0.3) + 0.7
    assert duty.tone_amplitude(t, v, 1 / T, 0.0, 20 * T) == pytest.approx(2e-3, rel=1e-3)
    assert duty.tone_amplitude(t, v, 2 / T, 0.0, 20 * T) < 1e-5
    with pytest.raises(ValueError):
        duty.tone_amplitude(t, v, 1 / T, 0.0, 19.5 * T)


def test_headroom():
    assert duty.headroom_pct(0.0, -0.4, 0.4) == pytest.approx(50.0)
    assert duty.headroom_pct(0.32, -0.4, 0.4) == pytest.approx(10.0)
    assert duty.headroom_pct(-0.32, -0.4, 0.4) == pytest.approx(10.0)
    # unequal ends, both ways round
    assert duty.headroom_pct(0.1, -0.2, 0.6) == pytest.approx(37.5)
    assert duty.headroom_pct(-0.1, -0.6, 0.2) == pytest.approx(37.5)
    assert duty.headroom_pct(0.1, -0.6, 0.2) == pytest.approx(12.5)
    assert duty.headroom_pct(0.5, -0.4, 0.4) < 0
    with pytest.raises(ValueError):
        duty.headroom_pct(0.1, 0.4, -0.4)


def test_stopped_clock():
    t = np.linspace(0, 10 * T, 1001)
    assert duty.high_fraction_pct(t, np.full_like(t, 0.3), 0, 10 * T) == 100.0
    assert duty.high_fraction_pct(t, np.full_like(t, -0.3), 0, 10 * T) == 0.0


def test_bad_input_fails():
    t, v = clock(0.5)
    with pytest.raises(ValueError):
        duty.period_duties(t, v[:-1])
    with pytest.raises(ValueError):
        duty.period_duties(t[::-1], v)
    with pytest.raises(ValueError):
        duty.period_duties(t, np.where(np.isfinite(v), np.nan, v))
    with pytest.raises(ValueError):
        duty.residual_pct(duty.period_duties(t, v), 100)
    # a glitch: two falling crossings in one period
    g = v.copy()
    i = np.searchsorted(t, 0.1e-9 + 5 * T + 0.1 * T)
    g[i:i + 3] = -0.6
    with pytest.raises(ValueError):
        duty.period_duties(t, g)


def test_regular_and_split_periods():
    seq = [(i * T, (i + 1) * T, 50.0) for i in range(5)]
    assert duty.regular(seq, T, 5)
    long = seq[:-1] + [(4 * T, 6 * T, 50.0)]
    assert not duty.regular(long, T, 5)
    assert duty.regular(long, T, 1) is False
    split = seq + [(5 * T, 6 * T, float("nan"))]
    assert not duty.regular(split, T, 3)
    with pytest.raises(ValueError):
        duty.residual_pct(split, 3)
    # a period with no single fall counts as off while settling
    after = split + [(i * T, (i + 1) * T, 50.1) for i in range(6, 9)]
    assert duty.settle_s(after, 0.0, 0.5, 3) == pytest.approx(6 * T)


def pwl(points, step=1e-12):
    """A piecewise-linear waveform through (time, volts) points."""
    tp, vp = zip(*points)
    t = np.arange(tp[0], tp[-1] + step / 2, step)
    return t, np.interp(t, tp, vp)


# 0 to 1.2 V; whole edges 100, 200, 100 ps up and 150, 75 ps down: 20-80 % takes 0.6 of each
EDGES = [(0.0, 0.0), (0.2e-9, 0.0), (0.3e-9, 1.2), (0.6e-9, 1.2), (0.75e-9, 0.0), (1.0e-9, 0.0),
         (1.2e-9, 1.2), (1.5e-9, 1.2), (1.575e-9, 0.0), (1.8e-9, 0.0), (1.9e-9, 1.2),
         (2.3e-9, 1.2)]


def test_edge_times_slowest_rise_and_fall():
    t, v = pwl(EDGES)
    rise, fall = duty.edge_times(t, v, 0.24, 0.96, 0.0, t[-1])
    assert rise == pytest.approx(120e-12, abs=1e-15)
    assert fall == pytest.approx(90e-12, abs=1e-15)
    # the inverse: its rises are the falls
    rise, fall = duty.edge_times(t, 1.2 - v, 0.24, 0.96, 0.0, t[-1])
    assert (rise, fall) == (pytest.approx(90e-12, abs=1e-15), pytest.approx(120e-12, abs=1e-15))


def test_edge_times_reads_its_window_only():
    # from 1.4 ns: the 45 ps fall and the 60 ps rise; an edge cut by the window's start is none
    t, v = pwl(EDGES)
    rise, fall = duty.edge_times(t, v, 0.24, 0.96, 1.4e-9, t[-1])
    assert rise == pytest.approx(60e-12, abs=1e-15)
    assert fall == pytest.approx(45e-12, abs=1e-15)
    rise, fall = duty.edge_times(t, v, 0.24, 0.96, 1.1e-9, t[-1])
    assert rise == pytest.approx(60e-12, abs=1e-15)


def test_edge_times_short_swing_is_none():
    # a pulse to 0.7 V, short of 0.96: no whole rise; the falls are whole
    t, v = pwl(EDGES[:6] + [(1.1e-9, 0.7), (1.2e-9, 0.0), (1.4e-9, 0.0), (1.5e-9, 1.2),
                            (1.8e-9, 1.2)])
    rise, fall = duty.edge_times(t, v, 0.24, 0.96, 0.0, t[-1])
    assert rise is None
    assert fall == pytest.approx(90e-12, abs=1e-15)
    # a dip to 0.5 V, short of 0.24: no whole fall
    t, v = pwl(EDGES[:4] + [(0.7e-9, 0.5), (0.8e-9, 1.2), (1.0e-9, 1.2), (1.1e-9, 0.0),
                            (1.3e-9, 0.0)])
    rise, fall = duty.edge_times(t, v, 0.24, 0.96, 0.0, t[-1])
    assert rise == pytest.approx(60e-12, abs=1e-15)
    assert fall is None
    # no edge at all
    assert duty.edge_times(t, np.full_like(t, 0.6), 0.24, 0.96, 0.0, t[-1]) == (None, None)


def test_edge_times_garbled_input_fails():
    t, v = pwl(EDGES)
    with pytest.raises(ValueError):
        duty.edge_times(t, v, 0.24, 0.96, 0.0, t[-1] + 1e-9)      # window past the record
    with pytest.raises(ValueError):
        duty.edge_times(t, v, 0.24, 0.96, 1e-9, 0.5e-9)            # window backwards
    with pytest.raises(ValueError):
        duty.edge_times(t, v, 0.96, 0.24, 0.0, t[-1])              # levels swapped
    with pytest.raises(ValueError):
        duty.edge_times(t, v[:-1], 0.24, 0.96, 0.0, t[-2])          # lengths differ
    with pytest.raises(ValueError):
        duty.edge_times(t, np.where(t > 1e-9, np.nan, v), 0.24, 0.96, 0.0, t[-1])
