import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import ndtri

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import measure  # noqa: E402
import pulse  # noqa: E402
import sweeps  # noqa: E402
from model import stateye  # noqa: E402

UI = sweeps.UI_S
DT = UI / 64


def grid(n_ui=12):
    return np.arange(int(n_ui * 64) + 1) * DT


def unit_step(t, start_s, level=1.0):
    return np.where(t >= start_s - 1e-15, level, 0.0)


def rectangle(height_v, start_s, width_s, dt_s=1e-12, length_s=4 * UI):
    t = np.arange(int(round(length_s / dt_s)) + 1) * dt_s
    return t, np.where((t >= start_s) & (t < start_s + width_s), height_v, 0.0)


# counts and share
@pytest.mark.parametrize("corner, counts", [("tt", (11, 11)), ("slow", (13, 13)), ("fast", (9, 10))])
def test_counts_found_on_the_replica_tables(corner, counts):
    assert sweeps.counts_found(os.path.join(ROOT, f"tests/cases/replica_{corner}.txt")) == counts


def test_counts_found_keep_ku_and_kd_apart_both_ways_round(tmp_path):
    """Pull-up drops 8 % above the pull-down's: Ku = 12, Kd = 11; with the columns swapped the
    counts swap too."""
    path = os.path.join(ROOT, "tests/cases/replica_unequal.txt")
    assert sweeps.counts_found(path) == (12, 11)
    lines = open(path).read().splitlines()
    swapped = lines[:5] + [" ".join([k, up, dn]) for k, dn, up in (r.split() for r in lines[5:])]
    (tmp_path / "swapped.txt").write_text("\n".join(swapped) + "\n")
    assert sweeps.counts_found(str(tmp_path / "swapped.txt")) == (11, 12)


def test_counts_of_a_garbled_table_fail(tmp_path):
    bad = tmp_path / "replica.txt"
    lines = open(os.path.join(ROOT, "tests/cases/replica_tt.txt")).read().splitlines()
    bad.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        sweeps.counts_found(str(bad))
    with pytest.raises(OSError):
        sweeps.counts_found(str(tmp_path / "missing.txt"))


@pytest.mark.parametrize("ku, kd, n, share", [(11, 11, 2, 2 / 11), (10, 12, 3, 0.275), (12, 12, 0, 0.0)])
def test_post_share(ku, kd, n, share):
    w = sweeps.post_share(ku, kd, n)
    assert w == pytest.approx(share, rel=1e-12)
    # a repeated bit over a transition bit is the slice ratio's level
    assert 1 - 2 * w == pytest.approx(10 ** (-measure.slice_ratio_db(ku, kd, n) / 20), rel=1e-12)


def test_post_share_without_a_steady_level_fails():
    with pytest.raises(ValueError):
        sweeps.post_share(4, 4, 2)
    with pytest.raises(ValueError):
        sweeps.post_share(0, 4, 1)


# pulses formed from edges
def test_pulse_from_edges_lasts_one_ui():
    t = grid()
    r = unit_step(t, 0.0)
    f = unit_step(t, 0.0, 0.5)          # a falling edge of half the swing
    p = sweeps.pulse_from_edges_v(t, r, f, UI)
    assert np.interp(0.5 * UI, t, p) == pytest.approx(1.0)
    assert np.interp(1.5 * UI, t, p) == pytest.approx(0.5)
    p2 = sweeps.pulse_from_edges_v(t, r, r, 2 * UI)
    assert np.interp(1.5 * UI, t, p2) == pytest.approx(1.0)
    assert np.interp(2.5 * UI, t, p2) == pytest.approx(0.0)


def test_pulse_from_edges_is_the_transistor_pulse_of_a_linear_driver():
    t = grid()
    tau = 60e-12
    edge = np.where(t > 0, 1 - np.exp(-t / tau), 0.0)
    p = sweeps.pulse_from_edges_v(t, edge, edge, UI)
    expected = edge - np.where(t > UI, 1 - np.exp(-(t - UI) / tau), 0.0)
    assert np.max(np.abs(p - expected)) < 1e-9


def test_deemphasis_pulse_subtracts_the_post_share_one_ui_later():
    t = grid()
    p = unit_step(t, 0.0) - unit_step(t, UI)
    p_n = sweeps.deemphasis_pulse_v(t, p, UI, 0.2)
    assert np.interp(0.5 * UI, t, p_n) == pytest.approx(0.8)
    assert np.interp(1.5 * UI, t, p_n) == pytest.approx(-0.2)
    assert np.interp(2.5 * UI, t, p_n) == pytest.approx(0.0)
    # a run of ones settles at the transition level less twice the share
    ones = sum(np.interp(4.5 * UI - k * UI, t, p_n, left=0.0) for k in range(5))
    assert ones == pytest.approx(1 - 2 * 0.2)


def test_deemphasis_zero_level():
    assert sweeps.deemphasis_zero_v(-0.5, 0.25) == pytest.approx(-0.25)
    assert sweeps.deemphasis_zero_v(-0.5, 0.0) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        sweeps.deemphasis_zero_v(-0.5, 0.5)
    with pytest.raises(ValueError):
        sweeps.deemphasis_zero_v(None, 0.1)


def test_formed_pulses_reject_bad_input():
    t = grid()
    r = unit_step(t, 0.0)
    with pytest.raises(ValueError):
        sweeps.pulse_from_edges_v(t, r[:-1], r, UI)
    with pytest.raises(ValueError):
        sweeps.pulse_from_edges_v(t[::-1], r, r, UI)
    with pytest.raises(ValueError):
        sweeps.pulse_from_edges_v(t, r, r, 0.0)
    with pytest.raises(ValueError):
        sweeps.deemphasis_pulse_v(t, np.where(t > UI, np.nan, r), UI, 0.1)
    with pytest.raises(ValueError):
        sweeps.deemphasis_pulse_v(t, r, UI, -0.1)


# the wide bathtub
def test_wide_bathtub_of_a_rectangle_is_jitter_limited():
    """Noise far below the cursor: BER is 0 inside the rectangle and 1/2 outside, so the width
    at 1e-12 is W - 2 sigma_t Q^-1(2e-12), as in stateye's own test."""
    width_s = 0.8 * UI
    t, p = rectangle(0.2, 0.7 * UI, width_s)
    phase, ber = sweeps.bathtub_wide(t, p, -0.1, UI, noise_v=1e-4, jitter_s=2e-12)
    expected = (width_s - 2 * 2e-12 * -ndtri(2e-12)) / UI
    assert stateye.eye_width_ui(phase, ber, UI) == pytest.approx(expected, abs=1.5 / 512)


def test_wide_bathtub_keeps_an_eye_that_opens_before_the_main_cursor_half_a_ui():
    """The peak sits at the rectangle's end: the eye reaches 0.85 UI before it, which both the
    +/- 1 UI scan and stateye.bathtub, centred on the eye, keep whole."""
    t, p = rectangle(0.2, 0.7 * UI, UI)
    p = np.where((t >= 1.6 * UI) & (t < 1.7 * UI), 0.21, p)
    phase, ber = sweeps.bathtub_wide(t, p, -0.1, UI, noise_v=1e-4, jitter_s=2e-12)
    wide = stateye.eye_width_ui(phase, ber, UI)
    centred = stateye.eye_width_ui(*stateye.bathtub(t, p, -0.1, noise_v=1e-4, jitter_s=2e-12), UI)
    assert wide == pytest.approx((UI - 2 * 2e-12 * -ndtri(2e-12)) / UI, abs=1.5 / 512)
    assert centred == pytest.approx(wide, abs=1.5 / 512)


def test_wide_bathtub_outside_the_record_fails():
    t, p = rectangle(0.2, 0.1 * UI, 0.5 * UI)
    with pytest.raises(ValueError):
        sweeps.bathtub_wide(t, p, -0.1, UI)


# closing rate: unequal values in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_closing_rate_is_the_lowest_closed_rate_above_three(order):
    rates = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    widths = np.array([0.0, 0.6, 0.7, 0.2, 0.0, 0.0])
    assert sweeps.closing_rate_gbps(rates[::order], widths[::order]) == 5.0


def test_closing_rate_none_and_bad_input():
    assert sweeps.closing_rate_gbps([3.0, 4.0], [0.5, 0.1]) is None
    with pytest.raises(ValueError):
        sweeps.closing_rate_gbps([3.0, 4.0], [0.5])
    with pytest.raises(ValueError):
        sweeps.closing_rate_gbps([3.0, np.nan], [0.5, 0.1])


# impedance statistics
@pytest.mark.parametrize("order", [1, -1])
def test_zout_statistics_known_values(order):
    z = np.array([44.9, 45.0, 50.0, 55.0, 55.1, 52.0])[::order]
    s = sweeps.zout_statistics(z)
    assert s["min"] == 44.9 and s["max"] == 55.1
    assert s["mean"] == pytest.approx(302.0 / 6)
    assert s["sigma"] == pytest.approx(np.sqrt(np.sum((z - 302.0 / 6) ** 2) / 5))
    assert s["outside"] == 2


def test_zout_statistics_bad_input():
    for bad in ([], [50.0], None, [50.0, np.nan], "50 51"):
        with pytest.raises(ValueError):
            sweeps.zout_statistics(bad)
    with pytest.raises(ValueError):
        sweeps.zout_statistics([50.0, 51.0], 55.0, 45.0)


def test_figure_lines():
    figures = sweeps.figure_lines("lane.py: words\nzout_ohm = 50.1\nzout_ohm = 49.9\ncal_ku = 11\n")
    assert figures == {"zout_ohm": [50.1, 49.9], "cal_ku": [11.0]}
    with pytest.raises(ValueError):
        sweeps.figure_lines("zout_ohm = fifty\n")
    with pytest.raises(ValueError):
        sweeps.figure_lines("zout_ohm = nan\n")


def write_samples(root, zouts, counts=(11, 11)):
    for seed, z in enumerate(zouts, 1):
        folder = root / "spec" / "blocks" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        lines = [f"cal_ku = {counts[0]}", f"cal_kd = {counts[1]}", "cal_fail = 0"]
        lines += [f"zout_ohm = {v}" for v in z]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    rows = ["row,where,value,unit,netlist"] + [
        f"zout_mismatch,tt sample {seed},{v},ohm,configured" for seed, z in enumerate(zouts, 1) for v in z]
    rows += ["zout,tt,50.1,ohm,configured"]
    (root / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def test_mismatch_rows_from_a_run(tmp_path):
    write_samples(tmp_path, [[50.1, 50.2, 50.3, 50.4], [44.0, 50.0, 50.0, 56.0]])
    stats, info = sweeps.mismatch_rows(str(tmp_path), "tt", 2)
    assert stats["min"] == 44.0 and stats["max"] == 56.0 and stats["outside"] == 2
    assert info == {"values": 8, "samples": 2, "counts": {"11 / 11": 2}, "cal_fail": 0,
                    "outside_samples": 1}


def test_mismatch_rows_fail_on_a_missing_or_short_sample(tmp_path):
    write_samples(tmp_path, [[50.1, 50.2, 50.3, 50.4], [50.0, 50.0, 50.0]])
    with pytest.raises(ValueError):
        sweeps.mismatch_rows(str(tmp_path), "tt", 2)
    with pytest.raises(ValueError):
        sweeps.mismatch_rows(str(tmp_path), "tt", 3)


def test_mismatch_rows_fail_where_signoff_disagrees(tmp_path):
    write_samples(tmp_path, [[50.1, 50.2, 50.3, 50.4], [50.5, 50.6, 50.7, 50.8]])
    csv_path = tmp_path / "spec" / "values.csv"
    csv_path.write_text(csv_path.read_text().replace("50.8,", "51.8,"))
    with pytest.raises(ValueError):
        sweeps.mismatch_rows(str(tmp_path), "tt", 2)
    csv_path.unlink()
    with pytest.raises(ValueError):
        sweeps.mismatch_rows(str(tmp_path), "tt", 2)


# edge deck and its reader
def test_edge_deck_holds_a_rising_and_a_falling_driver():
    text = sweeps.edge_deck(11, 11, "chan9db", [".include h", ".include n"])
    assert text.count(" tx_driver") == 2 and "chan9db" in text
    assert "v(farpr) v(farnr) v(farpf) v(farnf)" in text
    lines = text.splitlines()
    rising = lines[lines.index("vdmr sdmr 0 pwl(") + 1]
    falling = lines[lines.index("vdmf sdmf 0 pwl(") + 1]
    assert rising.startswith("+ 0.000p 0 ") and falling.startswith("+ 0.000p {vdd} ")
    with pytest.raises(ValueError):
        sweeps.edge_deck(17, 11, "chan9db", [])
    with pytest.raises(ValueError):
        sweeps.edge_deck(11, 11, "chan12db", [])


def edge_vectors(channel="chan6db", tau=80e-12, low=-0.45, high=0.45):
    t = np.arange(0, pulse.stop_time_s(channel) + 1e-12, 2e-12)
    t0 = pulse.LEAD_UI * UI
    rise = np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    v_r = low + (high - low) * rise
    v_f = high - (high - low) * 0.9 * rise
    return {"time": t, "v(farpr)": v_r / 2, "v(farnr)": -v_r / 2,
            "v(farpf)": v_f / 2, "v(farnf)": -v_f / 2}


def test_read_edges_known_answer():
    t, r, f, low, high = sweeps.read_edges(edge_vectors(), "chan6db")
    assert low == pytest.approx(-0.45) and high == pytest.approx(0.45)
    assert r[-1] == pytest.approx(0.9, rel=1e-6)
    assert f[-1] == pytest.approx(0.81, rel=1e-6)          # positive going, 90 % of the swing
    assert np.interp(80e-12, t, r) == pytest.approx(0.9 * (1 - np.exp(-1)), rel=1e-3)


def test_read_edges_fails_on_missing_or_garbled_vectors():
    v = edge_vectors()
    with pytest.raises(ValueError):
        sweeps.read_edges({k: x for k, x in v.items() if k != "v(farpf)"}, "chan6db")
    with pytest.raises(ValueError):
        sweeps.read_edges({k: x[: x.size // 2] for k, x in v.items()}, "chan6db")
    with pytest.raises(ValueError):
        sweeps.read_edges(edge_vectors(tau=20e-9), "chan6db")       # still moving at the end
    swapped = dict(v, **{"v(farpr)": v["v(farpf)"], "v(farnr)": v["v(farnf)"]})
    with pytest.raises(ValueError):
        sweeps.read_edges(swapped, "chan6db")
    with pytest.raises(ValueError):
        sweeps.read_edges(v, "chan3db")


# saved runs
def save_corner(root, corner="slow", channel="chan6db", **change):
    folder = root / "spec" / sweeps.BENCH / corner / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    t = grid()
    p = unit_step(t, 0.0) - unit_step(t, UI)
    arrays = dict(corner=corner, channel=channel, ku=12, kd=12, n=np.array([0, 1]), t_s=t,
                  pulse_v=np.array([p, p]), v_zero_v=np.array([-0.5, -0.4]), tree="commit x")
    arrays.update(change)
    sweeps.save_run(str(folder / f"pulses_{channel}.npz"), **arrays)
    sweeps.save_run(str(folder / f"edges_{channel}.npz"), corner=corner, channel=channel, ku=12,
                    kd=12, t_s=t, rise_v=unit_step(t, 0.0), fall_v=unit_step(t, 0.0), v_low_v=-0.5,
                    v_high_v=0.5, tree="commit x")


def test_read_corner_checks_what_it_reads(tmp_path):
    save_corner(tmp_path)
    p, e = sweeps.read_corner(str(tmp_path), "slow", "chan6db")
    assert int(p["ku"]) == 12 and p["pulse_v"].shape == (2, grid().size)
    with pytest.raises(ValueError):
        sweeps.read_corner(str(tmp_path), "slow", "chan9db")         # no such file
    with pytest.raises(ValueError):
        sweeps.read_corner(str(tmp_path), "tt", "chan6db")
    save_corner(tmp_path, corner="slow", v_zero_v=np.array([-0.5]))
    with pytest.raises(ValueError):
        sweeps.read_corner(str(tmp_path), "slow", "chan6db")


def test_load_run_missing_key(tmp_path):
    path = str(tmp_path / "x.npz")
    sweeps.save_run(path, t_s=np.arange(3.0))
    with pytest.raises(ValueError):
        sweeps.load_run(path, ("t_s", "pulse_v"))
    (tmp_path / "garbled.npz").write_text("not a numpy file")
    with pytest.raises(ValueError):
        sweeps.load_run(str(tmp_path / "garbled.npz"), ("t_s",))


def test_corner_runs():
    assert sweeps.corner_runs(["tt=/a", "slow=/b"]) == {"tt": "/a", "slow": "/b"}
    for bad in (["tt"], ["=/a"], ["tt="], []):
        with pytest.raises(ValueError):
            sweeps.corner_runs(bad)


@pytest.mark.parametrize("what", ["deemphasis", "rate", "channel-rate", "formation"])
def test_a_sweep_without_its_run_fails(tmp_path, what):
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sweeps.py"), what,
                           f"tt={tmp_path}"], capture_output=True, text=True,
                          timeout=60)  # measured 0.8 to 1.1 s
    assert proc.returncode != 0 and "FAILED" in proc.stderr


def test_the_bathtub_plot_without_its_run_fails(tmp_path):
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "bathtub_plot.py"),
                           str(tmp_path), "--out", str(tmp_path / "b.png")], capture_output=True, text=True,
                          timeout=60)  # measured 0.8 s
    assert proc.returncode != 0 and not (tmp_path / "b.png").exists()


# trailing edge, eye with the scan on the eye, decks at another rate
@pytest.mark.parametrize("delay_ps", [0.0, 12.0])
def test_trailing_edge_time(delay_ps):
    t = np.arange(2001) * 1e-12
    p = np.interp(t, [100e-12, 200e-12, 400e-12 + delay_ps * 1e-12, 500e-12 + delay_ps * 1e-12],
                  [0.0, 0.8, 0.8, 0.0])
    assert sweeps.trailing_edge_time_s(t, p) == pytest.approx(450e-12 + delay_ps * 1e-12, abs=1e-15)
    with pytest.raises(ValueError):
        sweeps.trailing_edge_time_s(t, np.where(t > 300e-12, 0.8, 0.0))


def test_prbs7_eye_centred_keeps_an_eye_that_opens_before_the_scan():
    from model import eye
    t, p = rectangle(0.2, 0.7 * UI, 0.8 * UI, dt_s=UI / 640, length_s=4 * UI)
    p = np.where((t >= 1.4 * UI) & (t < 1.5 * UI), 0.21, p)     # the peak at the end
    height, width = sweeps.prbs7_eye_centred(t, p, -0.1, UI)
    assert width == pytest.approx(0.8, abs=1.5 / 64)
    assert height == pytest.approx(0.21, abs=1e-9)                # the bump less the zeros
    # the model's own scan is centred on the eye too, so it reads the same width
    assert eye.prbs7_eye(t, p, -0.1, UI)[1] == pytest.approx(width, abs=1e-12)


def test_pulse_rate_restores_pulse_py():
    saved = pulse.UI_S, dict(pulse.TAIL_UI), pulse.FINE_UI
    with sweeps.pulse_rate(UI / 2):
        assert pulse.UI_S == UI / 2
        assert pulse.TAIL_UI == {"chan6db": 82, "chan9db": 97}      # 14500 and 17000 ps
        assert pulse.stop_time_s("chan6db") == pytest.approx(14.5e-9)
    with sweeps.pulse_rate(1e-9 / 7):
        assert pulse.TAIL_UI == {"chan6db": 100, "chan9db": 114}    # 15000 and 17000 ps
    with pytest.raises(RuntimeError):
        with sweeps.pulse_rate(UI / 3):
            raise RuntimeError("inside")
    assert (pulse.UI_S, pulse.TAIL_UI, pulse.FINE_UI) == saved
    assert sweeps.rate_tag(4.5) == "4p5" and sweeps.rate_tag(8.0) == "8"


def save_rate(root, corner, channel, rate, t, p, v0=-0.5):
    folder = root / "spec" / sweeps.RATE_BENCH / corner / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    sweeps.save_run(str(folder / f"rate_{channel}_{sweeps.rate_tag(rate)}.npz"), corner=corner,
                    channel=channel, ku=12, kd=12, rate_gbps=rate, t_s=t, pulse_v=p, v_zero_v=v0, tree="x")


def test_rate_rows_from_transistor_pulses(tmp_path, monkeypatch):
    """A clean pulse at 3 Gb/s and one that the driver shrank to 2 mV at 4 Gb/s: the eye is open
    at the first and closed at the second, which is the closing rate."""
    monkeypatch.setattr(sweeps, "CHANNELS", {"chan6db": "6 dB"})
    t = np.arange(8 * 640 + 1) * UI / 640
    for rate, height in ((3.0, 0.8), (4.0, 0.002)):
        ui = 1e-9 / rate
        p = np.interp(t, [1e-9, 1e-9 + 40e-12, 1e-9 + ui, 1e-9 + ui + 40e-12], [0.0, height, height, 0.0])
        save_rate(tmp_path, "slow", "chan6db", rate, t, p, -height / 2)
    rows, closing = sweeps.rate_rows({"slow": str(tmp_path)}, (3.0, 4.0))
    assert [r[2] for r in rows] == ["3", "4"]
    assert float(rows[0][4]) == pytest.approx(800.0) and float(rows[1][4]) == pytest.approx(2.0)
    assert rows[0][5] == "0" and float(rows[0][8]) > 0.8          # no ISI: N 0, wide open
    assert float(rows[1][8]) == 0.0
    assert closing == {("slow", "chan6db"): 4.0}
    with pytest.raises(ValueError):
        sweeps.rate_rows({"slow": str(tmp_path)}, (3.0, 5.0))       # no run at 5 Gb/s
    save_rate(tmp_path, "slow", "chan6db", 4.0, t, np.zeros(t.size) + 0.1)
    with pytest.raises(ValueError):
        sweeps.rate_rows({"tt": str(tmp_path)}, (3.0,))
