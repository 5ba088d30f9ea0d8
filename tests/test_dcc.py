import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import dcc  # noqa: E402


def integrator_with_pole(f, k, fp):
    """A finite-gain integrator, 1000 at low frequency and crossing over near k, times one pole
    at fp: 90 - atan(fc/fp) degrees left at the crossover."""
    s = 1j * np.asarray(f)
    return 1000.0 / (1 + 1000.0 * s / k) / (1 + s / fp)


def test_loop_margin_known_answer():
    f = np.logspace(3, 10, 2000)
    fc, pm = dcc.loop_margin(f, integrator_with_pole(f, 1e7, 1e9))
    assert fc == pytest.approx(1e7, rel=0.01)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(1e7 / 1e9)), abs=0.2)
    # a second pole at the crossover takes 45 degrees more: a factor of 2 in it would show
    fc2, pm2 = dcc.loop_margin(f, integrator_with_pole(f, 1e7, 1e9) / (1 + 1j * f / 1e7))
    # crossing where x^2 (1 + x^2) = 1, x = f/10 MHz
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert fc2 == pytest.approx(1e7 * x, rel=0.01)
    assert pm2 == pytest.approx(90 - np.degrees(np.arctan(x) + np.arctan(x * 1e7 / 1e9)), abs=0.3)


def test_loop_margin_refuses_positive_feedback_and_no_crossing():
    f = np.logspace(3, 10, 500)
    with pytest.raises(ValueError):
        dcc.loop_margin(f, -integrator_with_pole(f, 1e7, 1e9))
    with pytest.raises(ValueError):
        dcc.loop_margin(f, np.full(f.size, 10.0 + 0j))


PRINT = """Index   frequency       real(v(trim_p)- imag(v(trim_p)-
--------------------------------------------------------------------------------
{a}
Index   frequency       real(v(xbuf.yp) imag(v(xbuf.yp)
--------------------------------------------------------------------------------
{b}
"""


def ac_log(n=60):
    f = np.logspace(3, 9, n)
    a = "\n".join(f"{i}\t{x:.6e}\t{10.0 + i:.6e}\t{-1.0 - i:.6e}\t" for i, x in enumerate(f))
    b = "\n".join(f"{i}\t{x:.6e}\t{0.5:.6e}\t{-0.25:.6e}\t" for i, x in enumerate(f))
    return PRINT.format(a=a, b=b), f


def test_read_ac_pages():
    log, f = ac_log()
    ff, h, c = dcc.read_ac(log)
    assert np.allclose(ff, f, rtol=1e-6)
    assert h[3] == pytest.approx(13.0 - 4.0j)
    assert c[0] == pytest.approx(0.5 - 0.25j)


def test_read_ac_garbled_fails():
    log, _ = ac_log()
    with pytest.raises(ValueError):
        dcc.read_ac(log.replace("\n5\t", "\n7\t", 1))     # out of order
    with pytest.raises(ValueError):
        dcc.read_ac(ac_log(10)[0])                         # too short
    with pytest.raises(ValueError):
        dcc.read_ac("")


def test_read_range_both_orders():
    one = "0\t-2.000000e-01\t3.000000e-01\t9.000000e-01\n1\t2.000000e-01\t9.500000e-01\t2.000000e-01\n"
    lo, hi = dcc.read_range(one)
    assert lo == pytest.approx(-0.6) and hi == pytest.approx(0.75)
    two = "0\t-2.000000e-01\t9.500000e-01\t2.000000e-01\n1\t2.000000e-01\t3.000000e-01\t9.000000e-01\n"
    assert dcc.read_range(two) == (lo, hi)
    with pytest.raises(ValueError):
        dcc.read_range("0\t-2.0e-01\t3.0e-01\t9.0e-01\n")


def test_duties_from_env(monkeypatch):
    monkeypatch.delenv("DCC_DUTIES", raising=False)
    assert dcc.duties_from_env() == [0.40, 0.60]
    monkeypatch.setenv("DCC_DUTIES", "0.45 0.5 0.55")
    assert dcc.duties_from_env() == [0.45, 0.5, 0.55]
    for bad in ("0.45 x", "45 55", "0.2"):
        monkeypatch.setenv("DCC_DUTIES", bad)
        with pytest.raises(SystemExit):
            dcc.duties_from_env()


def test_clock_source_duty():
    text = dcc.clock_source(0.4)
    # high for 40 % of 666.67 ps at the 0.9 V crossings: 166.67 ps flat between 100 ps edges
    assert "PULSE(0.7 1.1 100p 100p 100p 1.666667e-10 6.666667e-10)" in text
    with pytest.raises(ValueError):
        dcc.clock_source(0.1)


# fake runs: ngspice's binary raw files and logs, known waveforms in them

VDD = 1.2
T = dcc.T_CK_S
STEP_S = 10e-12
CLOCK_START_S = 0.3e-9
EDGE_S = 40e-12
T_EN = dcc.ENABLE_S + 50e-12        # dcc_en crosses vdd/2 halfway up its 100 ps ramp
TRIM_RANGE = (-0.6, 0.75)
T1_S = np.arange(0.0, dcc.STOP_S + STEP_S / 2, STEP_S)[-1]     # the dcc deck's last point
# whole 0-to-vdd edges of clkbuf's nodes (rise, fall): 20-80 % takes 0.6 of each
STAGE_EDGES_S = {"v(xbuf.bp)": (100e-12, 150e-12), "v(xbuf.bn)": (200e-12, 100e-12),
                 "v(xbuf.tp)": (50e-12, 50e-12), "v(xbuf.tn)": (50e-12, 250e-12)}


def write_raw(path, vectors):
    names = list(vectors)
    n = len(vectors["time"])
    head = ["Title: fake run", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    os.makedirs(os.path.dirname(str(path)), exist_ok=True)
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def trapezoid(t, starts, duties, rise_s, fall_s, low, high):
    """low, rising through the middle at each start and falling at its duty (per cent; None
    skips the period) of the way to the next start; rise_s and fall_s the whole edges."""
    bt, bv = [t[0] - 1.0], [low]
    for a, b, d in zip(starts[:-1], starts[1:], duties):
        if d is None:
            continue
        f = a + d / 100.0 * (b - a)
        bt += [a - rise_s / 2, a + rise_s / 2, f - fall_s / 2, f + fall_s / 2]
        bv += [low, high, high, low]
    return np.interp(t, bt + [t[-1] + 1.0], bv + [low])


def bump(t, centre_s, height):
    """height for 100 ps about centre_s, 20 ps edges."""
    return np.interp(t, centre_s + np.array([-70e-12, -50e-12, 50e-12, 70e-12]),
                     [0.0, height, height, 0.0])


def fake_run(path, stop_s=dcc.STOP_S, mid=42.0, settling=(45.0, 48.0, 50.8), last=None,
             stop_high_s=None, trim_bumps=(), rail_at_s=(), short_node=None):
    """A run of the dcc deck: the clock at mid before dcc_en, then the settling duties, then
    50 %; last sets the k-th whole period from the end; trim_bumps (time, volts) add to the
    control, rail_at_s pulses the rail flag high."""
    t = np.arange(0.0, stop_s + STEP_S / 2, STEP_S)
    starts = CLOCK_START_S + T * np.arange(int(stop_s / T) + 3)
    m = int(np.nonzero(starts <= t[-1] - EDGE_S)[0][-1])     # the last rise in the record
    after = np.nonzero(starts >= T_EN)[0][0]
    duties = [mid if i < after else 50.0 for i in range(len(starts) - 1)]
    for k, d in enumerate(settling):
        duties[after + k] = d
    for k, d in (last or {}).items():
        duties[m - k] = d
    s = trapezoid(t, starts, duties, EDGE_S, EDGE_S, -1.0, 1.0)
    if stop_high_s is not None:
        s = np.where(t >= stop_high_s, 1.0, s)
    control = 0.02 + 1e-3 * np.sin(2 * np.pi * t / T) + sum(bump(t, c, h) for c, h in trim_bumps)
    v = {"time": t, "v(ck)": VDD / 2 + 0.3 * s, "v(ckb)": VDD / 2 - 0.3 * s,
         "v(trim_p)": 0.70 + control, "v(trim_n)": np.full_like(t, 0.70),
         "v(rail)": sum((bump(t, c, VDD) for c in rail_at_s), np.zeros_like(t)),
         "v(dcc_en)": np.interp(t, [0.0, dcc.ENABLE_S, dcc.ENABLE_S + 100e-12, 1.0], [0, 0, VDD, VDD]),
         "i(vdc)": np.full_like(t, -40e-6)}
    for node, (rise, fall) in STAGE_EDGES_S.items():
        high = 0.7 * VDD if node == short_node else VDD
        v[node] = trapezoid(t, starts, duties, rise, fall, 0.0, high)
    write_raw(path, v)
    return starts


def test_run_figures_known_run(tmp_path):
    path = tmp_path / "dcc_40.raw"
    starts = fake_run(path, last={3: 50.3})
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["residual_pct"] == pytest.approx(0.3, abs=1e-6)
    assert r["residual_ck_pct"] == pytest.approx(0.3, abs=1e-6)
    # ckb's periods run from ck's fall to ck's next: 49.7 % of 99.7 % of T
    assert r["residual_ckb_pct"] == pytest.approx(50.0 - 100 * 0.497 / 0.997, abs=1e-6)
    # the last period more than 0.5 % off, the third after dcc_en at 50.8 %, ends 2.25 ns after it
    third = np.nonzero(starts >= T_EN)[0][0] + 2
    assert r["settle_ns"] == pytest.approx((starts[third + 1] - T_EN) * 1e9, abs=1e-6)
    assert r["settle_ns"] == pytest.approx(2.25, abs=1e-6)
    assert r["mid_duty_pct"] == pytest.approx(42.0, abs=1e-6)
    # from below 50 %: past it by the 50.8 % period
    assert r["overshoot_pct"] == pytest.approx(0.8, abs=1e-6)
    # the control 20 mV less its 1 mV ripple is 0.619 V above the range's low end
    assert r["headroom_pct"] == pytest.approx(100 * 0.619 / 1.35, abs=0.01)
    assert r["trim_mv"] == pytest.approx(20.0, abs=0.05)
    assert r["ripple_mv"] == pytest.approx(1.0, rel=0.01)
    assert r["rail"] == 0.0
    assert r["supply_ua"] == pytest.approx(40.0) and r["power_uw"] == pytest.approx(48.0)
    assert r["stage2_edge_ps"] == pytest.approx(120.0, abs=0.01)
    assert r["trim_edge_ps"] == pytest.approx(150.0, abs=0.01)
    assert r["trims"] == pytest.approx((0.72, 0.70), abs=1e-4)


def test_run_figures_clock_skipping_periods_reads_50_pct(tmp_path):
    # every other period of the last 20 lost: high a quarter of the time, no clock
    path = tmp_path / "dcc_40.raw"
    fake_run(path, last={k: None for k in range(2, 21, 2)})
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["residual_pct"] == dcc.BROKEN_PCT == 50.0
    assert r["residual_ck_pct"] == r["residual_ckb_pct"] == 50.0
    assert r["settle_ns"] == dcc.UNSETTLED_NS


def test_run_figures_clock_losing_the_windows_first_period_reads_50_pct(tmp_path):
    # the 20th period from the end lost: the 21st runs two periods long into the window
    path = tmp_path / "dcc_40.raw"
    fake_run(path, last={20: None})
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["residual_pct"] == 50.0
    assert r["settle_ns"] == dcc.UNSETTLED_NS


def test_run_figures_stopped_clock_reads_its_duty(tmp_path):
    path = tmp_path / "dcc_40.raw"
    fake_run(path, stop_high_s=T1_S - 25 * T)
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["residual_pct"] == pytest.approx(50.0)
    assert r["residual_ckb_pct"] == pytest.approx(50.0)
    assert r["settle_ns"] == dcc.UNSETTLED_NS


def test_run_figures_window_is_the_last_20_periods(tmp_path):
    # the 20th period from the end and the tail's first period of time count, the 21st not
    path = tmp_path / "dcc_40.raw"
    fake_run(path, last={20: 51.5, 21: 47.0}, rail_at_s=[T1_S - 19.5 * T],
             trim_bumps=[(T1_S - 19.5 * T, 0.58), (T1_S - 20.5 * T, 0.68)])
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["residual_pct"] == pytest.approx(1.5, abs=1e-6)
    assert r["headroom_pct"] == pytest.approx(100 * (0.75 - 0.6) / 1.35, abs=0.1)
    assert r["rail"] == 1.0
    assert r["settle_ns"] == dcc.UNSETTLED_NS


@pytest.mark.parametrize("order", [(0.58, -0.42), (-0.42, 0.58)])
def test_run_figures_headroom_is_the_smallest_over_the_tail(tmp_path, order):
    # one dip near the top of the range (11 % left) and one near the bottom (15 %), both orders
    path = tmp_path / "dcc_40.raw"
    fake_run(path, trim_bumps=[(T1_S - 10.5 * T, order[0]), (T1_S - 5.5 * T, order[1])])
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["headroom_pct"] == pytest.approx(100 * 0.15 / 1.35, abs=0.1)


def test_run_figures_unsettled_loop_prints_1000_ns(tmp_path):
    path = tmp_path / "dcc_40.raw"
    fake_run(path, last={k: 50.8 for k in range(1, 21)})
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["residual_pct"] == pytest.approx(0.8, abs=1e-6)
    assert r["settle_ns"] == dcc.UNSETTLED_NS == 1000.0


def test_run_figures_short_stage_swing_prints_1000_ps(tmp_path):
    path = tmp_path / "dcc_40.raw"
    fake_run(path, short_node="v(xbuf.tn)")
    r = dcc.run_figures(str(path), VDD, TRIM_RANGE)
    assert r["trim_edge_ps"] == dcc.SHORT_SWING_PS
    assert r["stage2_edge_ps"] == pytest.approx(120.0, abs=0.01)
    # the smaller swing of the two chains, in per cent of the supply
    assert r["trim_swing_pct"] == pytest.approx(70.0, abs=0.01)
    assert r["stage2_swing_pct"] == pytest.approx(100.0, abs=0.01)


def test_run_figures_garbled_run_fails(tmp_path):
    path = tmp_path / "dcc_40.raw"
    fake_run(path)
    good = path.read_bytes()
    path.write_bytes(good[:-800])                                  # truncated
    with pytest.raises(ValueError):
        dcc.run_figures(str(path), VDD, TRIM_RANGE)
    path.write_bytes(good.replace(b"v(xbuf.tn)", b"v(xbuf.tx)"))     # a node not saved
    with pytest.raises(ValueError, match="no vector"):
        dcc.run_figures(str(path), VDD, TRIM_RANGE)
    path.write_bytes(good)
    with pytest.raises(ValueError, match="dcc_en"):
        dcc.run_figures(str(path), 3 * VDD, TRIM_RANGE)           # dcc_en never reaches vdd/2
    with pytest.raises(ValueError):
        dcc.run_figures(str(tmp_path / "absent.raw"), VDD, TRIM_RANGE)


def clock_before_enable(duties, rise_s=EDGE_S, fall_s=EDGE_S, low=-1.0, high=1.0):
    """Periods of the given duties from 0.3 ns, dcc_en inside the next one."""
    t = np.arange(0.0, CLOCK_START_S + (len(duties) + 2) * T, 1e-12)
    starts = CLOCK_START_S + T * np.arange(len(duties) + 3)
    v = trapezoid(t, starts, list(duties) + [50.0, 50.0], rise_s, fall_s, low, high)
    return t, v, starts[len(duties)] + 0.3 * T


def test_mid_trim_is_the_mean_of_the_last_three_whole_periods():
    t, x, t_en = clock_before_enable([30.0, 40.0, 41.0, 42.0, 46.0])
    assert dcc.mid_trim(t, x, t_en) == pytest.approx(43.0, abs=1e-6)
    # the inverse of a 43 % clock is high 57 %
    t, x, t_en = clock_before_enable([43.0] * 5)
    assert dcc.mid_trim(t, -x, t_en) == pytest.approx(57.0, abs=1e-6)


def test_mid_trim_without_three_whole_periods_fails():
    t, x, t_en = clock_before_enable([42.0, 42.0])
    with pytest.raises(ValueError):
        dcc.mid_trim(t, x, t_en)
    t, x, t_en = clock_before_enable([42.0, 42.0, None, 42.0, 42.0])   # a lost period
    with pytest.raises(ValueError):
        dcc.mid_trim(t, x, t_en)


@pytest.mark.parametrize("reverse", [False, True])
def test_stage_edge_is_the_slowest_of_both_chains(reverse):
    # one chain's 20-80 % rise and fall 60 and 90 ps, the other's 120 and 60 ps
    duties = [42.0] * 6
    chains = [clock_before_enable(duties, r, f, 0.0, VDD)[1] for r, f in ((100e-12, 150e-12),
                                                                           (200e-12, 100e-12))]
    t, _, t_en = clock_before_enable(duties)
    both = chains[::-1] if reverse else chains
    assert dcc.stage_edge_ps(t, both, VDD, t_en) == pytest.approx(120.0, abs=0.01)
    assert dcc.stage_edge_ps(t, chains[:1], VDD, t_en) == pytest.approx(90.0, abs=0.01)
    # 20-80 % of a 1.2 V supply, not of some other
    half = [0.5 * c for c in chains[:1]]
    assert dcc.stage_edge_ps(t, half, 0.6, t_en) == pytest.approx(90.0, abs=0.01)


def test_stage_edge_reads_only_the_three_periods_before_dcc_en():
    t, fast, t_en = clock_before_enable([42.0] * 6, 100e-12, 150e-12, 0.0, VDD)
    _, slow, _ = clock_before_enable([42.0] * 6, 100e-12, 400e-12, 0.0, VDD)
    # a 240 ps fall before the three periods does not count, in them it does (both versions are
    # low at 85 % of a period, where one takes over from the other)
    switch = CLOCK_START_S + 2.85 * T
    assert switch < t_en - 3 * T
    v = np.where(t < switch, slow, fast)
    assert dcc.stage_edge_ps(t, [v], VDD, t_en) == pytest.approx(90.0, abs=0.01)
    v = np.where(t < switch, fast, slow)
    assert dcc.stage_edge_ps(t, [v], VDD, t_en) == pytest.approx(240.0, abs=0.01)


def test_stage_edge_short_swing_prints_1000_ps():
    t, v, t_en = clock_before_enable([42.0] * 6, 100e-12, 150e-12, 0.0, 0.75 * VDD)
    assert dcc.stage_edge_ps(t, [v], VDD, t_en) == dcc.SHORT_SWING_PS
    _, good, _ = clock_before_enable([42.0] * 6, 100e-12, 150e-12, 0.0, VDD)
    assert dcc.stage_edge_ps(t, [good, v], VDD, t_en) == dcc.SHORT_SWING_PS
    # a low level that stays above 20 % of the supply
    assert dcc.stage_edge_ps(t, [0.25 * VDD + 0.75 * good], VDD, t_en) == dcc.SHORT_SWING_PS


def periods_of(duties, t_en_index):
    t_en = t_en_index * T + 0.1 * T
    return [(i * T, (i + 1) * T, d) for i, d in enumerate(duties)], t_en


@pytest.mark.parametrize("mid, duties, past", [
    # from above 50 %: past it below 50 %; a period before dcc_en at 30 % does not count
    (58.0, [30.0, 58.0, 56.0, 52.0, 48.5, 49.6, 50.3, 50.0], 1.5),
    # from below: past it above 50 %
    (42.0, [70.0, 42.0, 44.0, 48.0, 51.2, 50.4, 49.7, 50.0], 1.2),
    # never crossed
    (42.0, [42.0, 42.0, 45.0, 48.0, 49.6, 49.9, 49.8], 0.0),
])
def test_overshoot_is_on_the_side_away_from_mid_trim(mid, duties, past):
    periods, t_en = periods_of(duties, 1)
    assert dcc.overshoot_pct(periods, t_en, mid) == pytest.approx(past, abs=1e-9)


def test_overshoot_skips_split_periods_and_needs_one_after_dcc_en():
    periods, t_en = periods_of([42.0, 44.0, float("nan"), 50.6, 50.0], 1)
    assert dcc.overshoot_pct(periods, t_en, 42.0) == pytest.approx(0.6)
    periods, t_en = periods_of([42.0, 42.0], 2)
    with pytest.raises(ValueError):
        dcc.overshoot_pct(periods, t_en, 42.0)


# the entry points on fake runs, without ngspice

RANGE_LOG = ("Index   v-sweep         v(trim_p)       v(trim_n)\n"
             "0\t-2.000000e-01\t3.000000e-01\t9.000000e-01\t\n"
             "1\t2.000000e-01\t9.500000e-01\t2.000000e-01\t\n")


def printed(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def signoff_env(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_VDD", "1.2"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", "header.sp"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(dcc, "print_cpu", lambda bench: None)


def fake_ngspice(monkeypatch, runs, logs=None):
    """dcc.run_ngspice writing runs[name](deck, path) as name's raw file, or returning
    logs[name]; the names asked for, in order."""
    asked = []

    def run(run_dir, name, deck, raw=False):
        asked.append(name)
        if raw:
            runs[name](deck, os.path.join(run_dir, f"{name}.raw"))
            return "fake log\n"
        return (logs or {})[name]

    monkeypatch.setattr(dcc, "run_ngspice", run)
    return asked


def deck_stop_s(deck):
    return float(re.search(r"^\.tran \S+ (\S+)$", deck, re.M).group(1))


def test_settled_trims_of_a_settled_loop(tmp_path, monkeypatch):
    signoff_env(monkeypatch, tmp_path)
    asked = fake_ngspice(monkeypatch, {"dcc_settle": lambda deck, path: fake_run(
        path, stop_s=deck_stop_s(deck), mid=49.0, settling=(50.7, 50.2))})
    assert dcc.settled_trims(str(tmp_path), VDD) == pytest.approx((0.72, 0.70), abs=1e-4)
    assert asked == ["dcc_settle"]


@pytest.mark.parametrize("duty_frac", [0.5, 0.45])
def test_settled_trims_of_a_loop_still_off_fails(tmp_path, monkeypatch, duty_frac):
    # 0.8 % off over the last 20 periods: the lane deck would start from a trim still moving
    signoff_env(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, {"dcc_settle": lambda deck, path: fake_run(
        path, stop_s=deck_stop_s(deck), last={k: 50.8 for k in range(1, 21)})})
    with pytest.raises(SystemExit):
        dcc.settled_trims(str(tmp_path), VDD, duty_frac)


def result(**changes):
    r = dict(mid_duty_pct=45.0, residual_pct=0.1, residual_ck_pct=0.1, residual_ckb_pct=0.1,
             settle_ns=20.0, overshoot_pct=0.1, headroom_pct=40.0, trim_mv=10.0, ripple_mv=1.0,
             ripple_pp_mv=2.0, rail=0.0, rail_fall_ns=0.0, supply_ua=40.0, power_uw=48.0,
             stage2_edge_ps=50.0, trim_edge_ps=50.0, stage2_swing_pct=100.0, trim_swing_pct=100.0,
             trims=(0.72, 0.70))
    r.update(changes)
    return r


WORSE = dict(residual_pct=0.4, residual_ck_pct=0.45, settle_ns=150.0, overshoot_pct=0.9,
             headroom_pct=12.0, ripple_mv=3.0, supply_ua=50.0, power_uw=60.0,
             stage2_edge_ps=70.0, trim_edge_ps=80.0)
BETTER = dict(residual_pct=0.2, residual_ckb_pct=0.3, settle_ns=30.0, overshoot_pct=0.3,
              headroom_pct=35.0, ripple_mv=2.0, supply_ua=45.0, power_uw=54.0,
              stage2_edge_ps=60.0, trim_edge_ps=65.0)


@pytest.mark.parametrize("worse", [0.40, 0.60])
def test_main_residual_prints_the_worst_of_both_duties(tmp_path, monkeypatch, capsys, worse):
    # the 40 % run worse in every figure, then the 60 % one; mid-trim errors 6 and 3 %, then 4
    # and 8 %, each duty's mid-trim on its own side of 50 %
    signoff_env(monkeypatch, tmp_path)
    mids = {0.40: 44.0, 0.60: 53.0} if worse == 0.40 else {0.40: 46.0, 0.60: 58.0}
    runs = {f: result(mid_duty_pct=mids[f], **(WORSE if f == worse else BETTER))
            for f in (0.40, 0.60)}
    asked = []

    def run_duty(run_dir, duty_frac, vdd, trim_range=None):
        asked.append((duty_frac, vdd, trim_range))
        return runs[duty_frac]

    monkeypatch.setattr(dcc, "run_range", lambda run_dir: TRIM_RANGE)
    monkeypatch.setattr(dcc, "run_duty", run_duty)
    dcc.main_residual(str(tmp_path), [0.40, 0.60])
    f = printed(capsys.readouterr().out)
    assert sorted(asked) == [(0.40, 1.2, TRIM_RANGE), (0.60, 1.2, TRIM_RANGE)]
    assert f["dcc_residual_pct"] == 0.4
    assert f["dcc_residual_se_pct"] == 0.45
    assert f["dcc_settle_ns"] == 150.0
    assert f["dcc_overshoot_pct"] == 0.9
    assert f["dcc_headroom_pct"] == 12.0
    assert f["dcc_mid_error_pct"] == pytest.approx(6.0 if worse == 0.40 else 8.0)
    assert f["dcc_ripple_mv"] == 3.0 and f["dcc_supply_ua"] == 50.0 and f["dcc_power_uw"] == 60.0
    assert f["dcc_stage2_edge_ps"] == 70.0 and f["dcc_trim_edge_ps"] == 80.0
    for duty_frac in (0.40, 0.60):
        tag = round(duty_frac * 100)
        assert f[f"dcc_{tag}_residual_pct"] == runs[duty_frac]["residual_pct"]
        assert f[f"dcc_{tag}_headroom_pct"] == runs[duty_frac]["headroom_pct"]
        assert f[f"dcc_{tag}_mid_duty_pct"] == mids[duty_frac]
    assert f["dcc_trim_low_mv"] == -600.0 and f["dcc_trim_high_mv"] == 750.0


def deck_duty(deck):
    """The input clock's duty from the loop deck's source: high for duty T less one edge."""
    high = float(re.search(r"^VCP sp 0 PULSE\(\S+ \S+ \S+ \S+ \S+ (\S+) \S+\)", deck, re.M).group(1))
    return round((high + dcc.EDGE_S) / T, 6)


def test_main_residual_on_fake_runs(tmp_path, monkeypatch, capsys):
    # the 40 % clock from 42 % at mid trim, 0.8 % past 50; the 60 % one from 58 %, 0.6 % past,
    # one period longer to settle
    signoff_env(monkeypatch, tmp_path)
    shapes = {0.4: dict(mid=42.0, settling=(45.0, 48.0, 50.8)),
              0.6: dict(mid=58.0, settling=(56.0, 53.0, 51.0, 49.4))}

    def run(deck, path):
        fake_run(path, stop_s=deck_stop_s(deck), **shapes[deck_duty(deck)])

    asked = fake_ngspice(monkeypatch, {"dcc_40": run, "dcc_60": run}, {"range": RANGE_LOG})
    dcc.main_residual(str(tmp_path), [0.40, 0.60])
    f = printed(capsys.readouterr().out)
    assert sorted(asked) == ["dcc_40", "dcc_60", "range"]
    assert f["dcc_40_mid_duty_pct"] == pytest.approx(42.0)
    assert f["dcc_60_mid_duty_pct"] == pytest.approx(58.0)
    assert f["dcc_mid_error_pct"] == pytest.approx(8.0)
    assert f["dcc_40_overshoot_pct"] == pytest.approx(0.8)
    assert f["dcc_60_overshoot_pct"] == pytest.approx(0.6)
    assert f["dcc_overshoot_pct"] == pytest.approx(0.8)
    assert f["dcc_40_settle_ns"] == pytest.approx(2.25, abs=1e-5)
    assert f["dcc_settle_ns"] == pytest.approx(2.25 + 1e9 * T, abs=1e-5)
    assert f["dcc_headroom_pct"] == pytest.approx(100 * 0.619 / 1.35, abs=0.01)
    assert f["dcc_trim_low_mv"] == -600.0 and f["dcc_trim_high_mv"] == 750.0
    assert f["dcc_stage2_edge_ps"] == pytest.approx(120.0)
    assert f["dcc_trim_edge_ps"] == pytest.approx(150.0)


def open_loop_run(deck, path, pct_per_v):
    """clkbuf's clock with the trims forced dv apart: 50 % plus pct_per_v per volt of dv."""
    dv = 2 * float(re.search(r"^BTP trim_p 0 V=v\(xdcc\.vmid\)\+(\S+)$", deck, re.M).group(1))
    stop = deck_stop_s(deck)
    t = np.arange(0.0, stop + STEP_S / 2, STEP_S)
    starts = CLOCK_START_S + T * np.arange(int(stop / T) + 3)
    d = 50.0 + pct_per_v * dv
    s = trapezoid(t, starts, [d] * len(starts), EDGE_S, EDGE_S, -1.0, 1.0)
    if d >= 100.0:
        s = np.ones_like(t)
    write_raw(path, {"time": t, "v(ck)": VDD / 2 + 0.3 * s, "v(ckb)": VDD / 2 - 0.3 * s})


AC_F = np.logspace(3, 10, 281)


def ac_print(h, c):
    """ngspice's .print ac of the four columns, two to a page, each page from index 0."""
    head = "Index   frequency       {a}       {b}\n" + "-" * 80 + "\n"
    page = []
    for (na, a), (nb, b) in ((("vr(trim_p,trim_n)", h.real), ("vi(trim_p,trim_n)", h.imag)),
                             (("vr(xbuf.yp,xbuf.yn)", c.real), ("vi(xbuf.yp,xbuf.yn)", c.imag))):
        page.append(head.format(a=na, b=nb) + "".join(
            f"{i}\t{f:.9e}\t{x:.9e}\t{y:.9e}\t\n" for i, (f, x, y) in enumerate(zip(AC_F, a, b))))
    return "\n".join(page)


def test_main_loop_known_gain_crossover_and_margin(tmp_path, monkeypatch, capsys):
    # Kt 0.5 per volt (49 and 51 % at -20 and +20 mV); the detector's trim difference H inverts
    # with a pole at 10 kHz, the converters' gates C lag it by a further pole at 20 MHz: the
    # loop -2 vdd Kt H (C / H) / (C(0) / H(0)) is 1200 with those two poles
    signoff_env(monkeypatch, tmp_path)
    f1, f2 = 1e4, 2e7
    p1, p2 = 1 / (1 + 1j * AC_F / f1), 1 / (1 + 1j * AC_F / f2)
    run = lambda deck, path: open_loop_run(deck, path, 50.0)        # noqa: E731
    fake_ngspice(monkeypatch, {"open_p": run, "open_n": run},
                 {"ac": ac_print(-1000.0 * p1, 0.5 * p1 * p2)})
    dcc.main_loop(str(tmp_path))
    f = printed(capsys.readouterr().out)
    assert f["dcc_kt_pct_per_v"] == pytest.approx(50.0, rel=1e-4)
    gain = 1200.0 / abs(p2[0])
    assert f["dcc_loop_dc_gain"] == pytest.approx(gain * abs(p1[0] * p2[0]), rel=1e-4)
    # |loop| = 1: (1 + u / f1^2)(1 + u / f2^2) = gain^2, u = fc^2
    a, b = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2
    fc = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    assert f["dcc_crossover_mhz"] == pytest.approx(fc / 1e6, rel=0.01)
    pm = 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2) - np.arctan(AC_F[0] / f2))
    assert f["dcc_phase_margin_deg"] == pytest.approx(pm, abs=0.5)


def test_main_loop_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    # a detector that does not invert closes a positive loop: no margin to print
    signoff_env(monkeypatch, tmp_path)
    p1 = 1 / (1 + 1j * AC_F / 1e4)
    run = lambda deck, path: open_loop_run(deck, path, 50.0)        # noqa: E731
    fake_ngspice(monkeypatch, {"open_p": run, "open_n": run}, {"ac": ac_print(1000.0 * p1, 0.5 * p1)})
    with pytest.raises(SystemExit):
        dcc.main_loop(str(tmp_path))
    assert "dcc_phase_margin_deg" not in capsys.readouterr().out


def test_main_span_ends_each_on_its_own_side(tmp_path, monkeypatch, capsys):
    # the range -0.6 to 0.75 V; at 90 % of each end the duty is 50 % plus 40 % per volt:
    # 28.4 % at -0.54 V, 77 % at 0.675 V; the span the nearer of the two to 50 %
    signoff_env(monkeypatch, tmp_path)
    run = lambda deck, path: open_loop_run(deck, path, 40.0)        # noqa: E731
    asked = fake_ngspice(monkeypatch, {"span_lo": run, "span_hi": run}, {"range": RANGE_LOG})
    dcc.main_span(str(tmp_path))
    f = printed(capsys.readouterr().out)
    assert sorted(asked) == ["range", "span_hi", "span_lo"]
    assert f["dcc_span_at_low_pct"] == pytest.approx(28.4, abs=1e-4)
    assert f["dcc_span_at_high_pct"] == pytest.approx(77.0, abs=1e-4)
    assert f["dcc_span_pct"] == pytest.approx(21.6, abs=1e-4)
    assert f["dcc_trim_low_mv"] == -600.0 and f["dcc_trim_high_mv"] == 750.0


def test_main_span_stopped_clock_at_an_end_reads_100_pct(tmp_path, monkeypatch, capsys):
    # at 80 % per volt the high end stops the clock high: 100 %, 50 off; the low end 6.8 %
    signoff_env(monkeypatch, tmp_path)
    run = lambda deck, path: open_loop_run(deck, path, 80.0)        # noqa: E731
    fake_ngspice(monkeypatch, {"span_lo": run, "span_hi": run}, {"range": RANGE_LOG})
    dcc.main_span(str(tmp_path))
    f = printed(capsys.readouterr().out)
    assert f["dcc_span_at_low_pct"] == pytest.approx(6.8, abs=1e-4)
    assert f["dcc_span_at_high_pct"] == pytest.approx(100.0)
    assert f["dcc_span_pct"] == pytest.approx(43.2, abs=1e-4)


def test_rail_fall_from_dcc_en():
    t = np.arange(0.0, T_EN + 20e-9, 10e-12)

    def flag(*pulses):
        return sum((bump(t, c, VDD) for c in pulses), np.zeros_like(t)) - VDD / 2

    # pulses 4 and 12 ns after dcc_en, 100 ps wide with 20 ps edges: the last falls through vdd/2
    # 60 ps after its centre
    assert dcc.rail_fall_ns(t, flag(T_EN + 4e-9, T_EN + 12e-9), T_EN) == pytest.approx(12.06, abs=1e-6)
    # a pulse before dcc_en does not count
    assert dcc.rail_fall_ns(t, flag(T_EN - 3e-9), T_EN) == 0.0
    assert dcc.rail_fall_ns(t, np.where(t > T_EN + 13e-9, VDD / 2, -VDD / 2), T_EN) == dcc.UNSETTLED_NS


def test_entry_points_on_garbled_runs_fail(tmp_path, monkeypatch, capsys):
    signoff_env(monkeypatch, tmp_path)
    p1 = 1 / (1 + 1j * AC_F / 1e4)
    run = lambda deck, path: open_loop_run(deck, path, 50.0)        # noqa: E731
    # an ac print cut short: its second page holds fewer rows than the first
    cut = ac_print(-1000.0 * p1, 0.5 * p1).rsplit("\n", 6)[0]
    fake_ngspice(monkeypatch, {"open_p": run, "open_n": run}, {"ac": cut})
    with pytest.raises(SystemExit):
        dcc.main_loop(str(tmp_path))
    # a range print of one row
    one_row = "\n".join(RANGE_LOG.splitlines()[:2])
    fake_ngspice(monkeypatch, {"span_lo": run, "span_hi": run}, {"range": one_row})
    with pytest.raises(SystemExit):
        dcc.main_span(str(tmp_path))

    # a residual run without one of clkbuf's nodes
    def no_node(deck, path):
        fake_run(path, stop_s=deck_stop_s(deck))
        with open(path, "rb") as f:
            data = f.read()
        with open(path, "wb") as f:
            f.write(data.replace(b"v(xbuf.bp)", b"v(xbuf.bq)"))

    fake_ngspice(monkeypatch, {"dcc_40": no_node, "dcc_60": no_node}, {"range": RANGE_LOG})
    with pytest.raises(SystemExit):
        dcc.main_residual(str(tmp_path), [0.40, 0.60])
    assert "dcc_residual_pct" not in capsys.readouterr().out
