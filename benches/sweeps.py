#!/usr/bin/env python3
"""Sweeps of the link model and of the calibrated impedance, run outside CI."""

import argparse
import contextlib
import csv
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import lane  # noqa: E402
import measure  # noqa: E402
import pulse  # noqa: E402
import runner  # noqa: E402
from model import calibration  # noqa: E402
from model import eye  # noqa: E402
from model import stateye  # noqa: E402
from spice_raw import read_raw  # noqa: E402

UI_S = lane.UI_S
CHANNELS = {"chan6db": "6 dB", "chan9db": "9 dB"}
BENCH = "pulse_sweep"
RATE_BENCH = "rate_pulse"
BASE_CONFIG = "signoff/lane.toml"
REPLICA_TABLE = "tests/cases/replica_{corner}.txt"

# pulse decks hold up to this many drivers, one for each N
DRIVERS_PER_DECK = 3

# the bit rates of the rate sweep, Gb/s: the driver's own pulse of a lone 1 is simulated at each
RATES_GBPS = (2.0, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0)
RATE_FROM_GBPS = 3.0

# the rates at which the pulses formed from the edges (a driver without memory) are taken
CHANNEL_RATES_GBPS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 14.0,
                      16.0, 20.0, 24.0)

# the statistical eye is scanned over the main cursor +/- 1 UI: its open part can reach past
# half a UI before the main cursor
SCAN_UI = 1.0
PHASES_PER_UI = stateye.PHASES_PER_UI

ZOUT_MIN_OHM = 45.0
ZOUT_MAX_OHM = 55.0
ZOUT_ROW = "zout_mismatch"

FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def say(text):
    print(f"sweeps.py: {text}".replace("=", ":"), file=sys.stderr)


def fail(text):
    say(f"FAILED: {text}")
    sys.exit(1)


# counts and de-emphasis share

def counts_found(table_path):
    """Counts (Ku, Kd) that the calibration model finds on a replica table: each mode's search
    result, the smallest count whose drop does not exceed V(rcal) by the comparator's trip point.
    Raises ValueError where the calibration fails (a count outside 8..16)."""
    table = calibration.read_replica_table(table_path)
    decisions = calibration.table_decisions(table)
    ku, kd, cal_fail = calibration.calibrated_counts(calibration.search_result(decisions[1]),
                                                     calibration.search_result(decisions[0]))
    if cal_fail:
        raise ValueError(f"{table_path}: the calibration fails on this table")
    return ku, kd


def post_share(ku, kd, n):
    """Share of the differential drive that the N post legs carry:

        w = (N / Ku + N / Kd) / 2

    so that a transition bit has the level 1 and a repeated bit 1 - 2w, the slice ratio's
    1 - N/Ku - N/Kd."""
    ku_ = measure._count("ku", ku, lo=1)
    kd_ = measure._count("kd", kd, lo=1)
    n_ = measure._count("n", n)
    share = (n_ / ku_ + n_ / kd_) / 2
    if not share < 0.5:
        raise ValueError(f"N = {n_} leaves no steady level at Ku = {ku_}, Kd = {kd_}")
    return share


# pulses at another rate

def _grid(t_s, *vectors):
    t = measure._vector("t_s", t_s, 3)
    out = []
    for name, v in vectors:
        a = measure._vector(name, v, 3)
        if a.size != t.size:
            raise ValueError(f"t_s has {t.size} points, {name} {a.size}")
        out.append(a)
    step = np.diff(t)
    if not np.all(step > 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("t_s is not a uniform increasing grid")
    return t, out


def _delayed(t, v, delay_s):
    return np.interp(t - delay_s, t, v, left=0.0)


def pulse_from_edges_v(t_s, rise_v, fall_v, ui_s):
    """Far-end pulse of a lone 1 lasting one UI, from the far-end responses to one rising and
    one falling edge of the data:

        p(t) = r(t) - f(t - UI)

    r = v_rise - v_low and f = v_high - v_fall, both from 0 before the edge (t = 0, the edge's
    50 % point at the source) to the swing; a response is 0 before its record."""
    t, (r, f) = _grid(t_s, ("rise_v", rise_v), ("fall_v", fall_v))
    ui = measure._scalar("ui_s", ui_s)
    if not ui > 0:
        raise ValueError("ui_s must be positive")
    return r - _delayed(t, f, ui)


def deemphasis_pulse_v(t_s, pulse_v, ui_s, share):
    """Pulse with the post legs carrying a share w of the drive, the complement of the bit
    before:

        p_N(t) = (1 - w) p(t) - w p(t - UI)"""
    t, (p,) = _grid(t_s, ("pulse_v", pulse_v))
    ui = measure._scalar("ui_s", ui_s)
    w = measure._scalar("share", share)
    if not ui > 0 or not 0 <= w < 0.5:
        raise ValueError(f"ui_s must be positive and share in 0..0.5, got {ui}, {w}")
    return (1 - w) * p - w * _delayed(t, p, ui)


def deemphasis_zero_v(v_zero_v, share):
    """All-zeros level with the post legs carrying a share w: v0_N = (1 - 2w) v0."""
    w = measure._scalar("share", share)
    if not 0 <= w < 0.5:
        raise ValueError(f"share must lie in 0..0.5, got {w}")
    return (1 - 2 * w) * measure._scalar("v_zero_v", v_zero_v)


# eyes with the scan placed on the eye

# the PRBS7 eye's UI scan is tried at these shifts from the main cursor's (UI)
SCAN_SHIFTS_UI = np.arange(-8, 9) / 16


def prbs7_eye_centred(t_s, pulse_v, v_zero_v, ui_s):
    """The model's PRBS7 inner eye (eye.prbs7_eye: 127 bits, 64 phases) with its UI scan started
    at each of SCAN_SHIFTS_UI from where eye.prbs7_eye starts it, half a UI before the main
    cursor. A scan that starts inside the open eye counts only the part after its start, so
    the widest of these is the eye's width:

        (height_v, width_ui) = max over s of eye.inner_eye with t_first + s UI"""
    t, (p,) = _grid(t_s, ("pulse_v", pulse_v))
    ui = measure._scalar("ui_s", ui_s)
    if not ui > 0:
        raise ValueError("ui_s must be positive")
    bits = measure.prbs7(eye.SENT_BITS)
    t_wave, v_wave = eye.prbs_waveform_v(t, p, bits, v_zero_v, ui)
    compared = bits[eye.FIRST_COMPARED_BIT:eye.FIRST_COMPARED_BIT + eye.COMPARED_BITS]
    t_first = eye.FIRST_COMPARED_BIT * ui + eye.main_cursor_time_s(t, p) - ui / 2
    height, width = -np.inf, 0.0
    for shift in SCAN_SHIFTS_UI:
        h, w, _ = measure.inner_eye(t_wave, v_wave, compared, t_first + shift * ui, ui)
        height, width = max(height, h), max(width, w)
    return float(height), float(width)


# statistical eye over a wider scan

def bathtub_wide(t_s, pulse_v, v_zero_v, ui_s, scan_ui=SCAN_UI, phases_per_ui=PHASES_PER_UI,
                 noise_v=stateye.NOISE_V, jitter_s=stateye.JITTER_S):
    """Bit error ratio against sampling phase over the main cursor +/- scan_ui, as
    stateye.bathtub computes it before it keeps the UI centred on the eye's middle:

        BER(phi) = BER_J of stateye.decision_ber(phi)

    Returns (phase_s, ber), phase measured from the bit's leading edge at the source."""
    t, (p,) = _grid(t_s, ("pulse_v", pulse_v))
    ui = measure._scalar("ui_s", ui_s)
    span = measure._scalar("scan_ui", scan_ui)
    steps = measure._count("phases_per_ui", phases_per_ui, lo=8)
    sigma_t = measure._scalar("jitter_s", jitter_s)
    if not ui > 0 or not span > 0 or not sigma_t > 0:
        raise ValueError("ui_s, scan_ui and jitter_s must be positive")
    dt = ui / steps
    reach = int(np.ceil(stateye.JITTER_SPAN * sigma_t / dt))
    half = int(round(span * steps))
    phase = eye.main_cursor_time_s(t, p) + np.arange(-half - reach, half + reach + 1) * dt
    if phase[0] < t[0] or phase[-1] > t[-1]:
        raise ValueError("the scan reaches outside the pulse's record")
    ber = stateye.decision_ber(t, p, v_zero_v, phase, ui, noise_v)
    return stateye.jittered_ber(phase, ber, sigma_t)


def eye_width_1e12_ui(t_s, pulse_v, v_zero_v, ui_s):
    """Eye width at an estimated BER of 1e-12 (UI), 2 mV rms noise and 2 ps rms jitter, from
    the wide bathtub (stateye.eye_width_ui)."""
    phase, ber = bathtub_wide(t_s, pulse_v, v_zero_v, ui_s)
    return stateye.eye_width_ui(phase, ber, ui_s)


def trailing_edge_time_s(t_s, pulse_v):
    """Time at which the pulse falls through half its peak after the peak, interpolated
    between grid points, s."""
    t, (p,) = _grid(t_s, ("pulse_v", pulse_v))
    peak = int(np.argmax(p))
    half = 0.5 * p[peak]
    below = np.flatnonzero(p[peak:] < half)
    if not p[peak] > 0 or below.size == 0:
        raise ValueError("the pulse does not fall through half its peak")
    k = peak + int(below[0])
    return float(t[k - 1] + (p[k - 1] - half) / (p[k - 1] - p[k]) * (t[k] - t[k - 1]))


def closing_rate_gbps(rates_gbps, widths_ui, from_gbps=RATE_FROM_GBPS):
    """The lowest rate at or above from_gbps whose eye width is 0; None if none is."""
    rates = measure._vector("rates_gbps", rates_gbps)
    widths = measure._vector("widths_ui", widths_ui)
    if rates.size != widths.size:
        raise ValueError(f"{rates.size} rates, {widths.size} widths")
    closed = sorted(r for r, w in zip(rates, widths) if r >= from_gbps and not w > 0)
    return float(closed[0]) if closed else None


# mismatch samples

def zout_statistics(zout_ohm, lo_ohm=ZOUT_MIN_OHM, hi_ohm=ZOUT_MAX_OHM):
    """Least, greatest, mean and sigma (the sample standard deviation, n - 1) of the impedances,
    and how many lie outside lo..hi (the ends inside)."""
    z = measure._vector("zout_ohm", zout_ohm, 2)
    lo = measure._scalar("lo_ohm", lo_ohm)
    hi = measure._scalar("hi_ohm", hi_ohm)
    if not lo < hi:
        raise ValueError(f"lo_ohm {lo} is not below hi_ohm {hi}")
    return {"min": float(z.min()), "max": float(z.max()), "mean": float(z.mean()),
            "sigma": float(z.std(ddof=1)), "outside": int(np.count_nonzero((z < lo) | (z > hi)))}


def figure_lines(text):
    """{name: [values]} of the `name = number` lines of a log; a value that is not a number
    raises ValueError."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise ValueError(f"{m.group(1)} = {m.group(2)} is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"{m.group(1)} is not finite")
        figures.setdefault(m.group(1).lower(), []).append(value)
    return figures


def sample_figures(run_dir, corner, samples):
    """Each mismatch sample's figures from its command.log under a signoff sim of the blocks
    bench: [(seed, {name: [values]})], seeds 1..samples. A sample without its log, its four
    impedances or its counts raises ValueError."""
    out = []
    for seed in range(1, measure._count("samples", samples, lo=2) + 1):
        path = os.path.join(run_dir, "spec", "blocks", f"{corner}_sample_{seed}", "command.log")
        try:
            with open(path) as f:
                figures = figure_lines(f.read())
        except OSError as err:
            raise ValueError(f"sample {seed}: {err}") from None
        if len(figures.get("zout_ohm", [])) != 4:
            count = len(figures.get("zout_ohm", []))
            raise ValueError(f"sample {seed}: {count} impedances in {path}, want 4")
        for name in ("cal_ku", "cal_kd", "cal_fail"):
            if len(figures.get(name, [])) != 1:
                raise ValueError(f"sample {seed}: no single {name} in {path}")
        out.append((seed, figures))
    return out


def signoff_row_values(run_dir, row):
    """[(where, value)] of one row in signoff's spec/values.csv."""
    path = os.path.join(run_dir, "spec", "values.csv")
    try:
        with open(path, newline="") as f:
            entries = list(csv.DictReader(f))
    except OSError as err:
        raise ValueError(f"{path}: {err}") from None
    values = []
    for entry in entries:
        if entry.get("row") == row:
            values.append((entry.get("where", ""), measure._scalar(f"{row} value", float(entry["value"]))))
    if not values:
        raise ValueError(f"{path} holds no value of row {row}")
    return values


# pulse and edge responses on transistors (the pulse_sweep bench)

def edge_sources(suffix, rising):
    """dm steps once at LEAD_UI (rising: 0 to 1, else 1 to 0), dp one UI later, 40 ps edges,
    with the extra source corners that hold ngspice's step short while the edges pass."""
    lines = []
    t0 = pulse.LEAD_UI * pulse.UI_S
    for name, start_ui, true_side in (("dm", 0, True), ("dmb", 0, False), ("dp", 1, True),
                                      ("dpb", 1, False)):
        before, after = ("0", "{vdd}") if true_side == rising else ("{vdd}", "0")
        t_edge = t0 + start_ui * pulse.UI_S
        points = [(0.0, before), (t_edge - pulse.EDGE_S / 2, before),
                  (t_edge + pulse.EDGE_S / 2, after)]
        if name == "dm":
            times = np.arange(t0 + pulse.FINE_UI[0] * pulse.UI_S, t0 + pulse.FINE_UI[1] * pulse.UI_S,
                              pulse.FINE_STEP_S)
            points += [(float(t), before if t < t0 else after) for t in times
                       if abs(t - t0) > pulse.EDGE_S / 2 + 1e-13]
            points.sort()
        pairs = [f"{t * 1e12:.3f}p {v}" for t, v in points]
        lines.append(f"v{name}{suffix} s{name}{suffix} 0 pwl(")
        lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        lines.append("+ )")
    return lines


def edge_deck(ku, kd, channel, header):
    """Text of the edge deck: two tx_drivers at N = 0 and the counts ku, kd, one fed a rising
    edge (suffix r) and one a falling edge (suffix f), each through 200 ohm, with the pulse
    deck's pads, channel and far-end load."""
    pulse.check_codes(ku, kd, [0], channel)
    lines = [f"sst-tx edge responses: Ku {ku}, Kd {kd}, N 0, {channel}", *header,
             f".include {os.path.join(ROOT, 'spice', 'tx_driver.sp')}",
             f".include {os.path.join(ROOT, 'benches', 'channel.sp')}", "",
             "* supplies", "vvddp vddp 0 {vdd}", "vvddtx vddtx 0 {vdd}"]
    for s, rising in (("r", True), ("f", False)):
        lines += ["", f"* {'rising' if rising else 'falling'} edge", *edge_sources(s, rising),
                  f"rdm{s} sdm{s} dm{s} {pulse.SOURCE_OHM}", f"rdmb{s} sdmb{s} dmb{s} {pulse.SOURCE_OHM}",
                  f"rdp{s} sdp{s} dp{s} {pulse.SOURCE_OHM}", f"rdpb{s} sdpb{s} dpb{s} {pulse.SOURCE_OHM}",
                  *pulse.slice_controls(s, ku, kd, 0), *pulse.driver_to_receiver(s, channel)]
    lines += ["", ".save v(farpr) v(farnr) v(farpf) v(farnf)",
              f".tran {pulse.TRAN_STEP_S * 1e12:g}p {pulse.stop_time_s(channel) * 1e12:.3f}p", ".end"]
    return "\n".join(lines) + "\n"


def read_edges(vectors, channel):
    """Far-end differential responses to the rising and the falling edge, from the edge deck's
    vectors, on the pulse grid t = k UI / 64 from the edge's 50 % point at the source:

        r(t) = v_r(t + LEAD_UI UI) - v_low,   f(t) = v_high - v_f(t + LEAD_UI UI)

    v_low and v_high are the levels over the UI before the edge. Returns (t_s, rise_v, fall_v,
    v_low_v, v_high_v). Raises ValueError on a missing vector, a short record, a level that moves
    before the edge, or a response still moving by 1 % of the swing over its last UI."""
    if channel not in pulse.TAIL_UI:
        raise ValueError(f"channel {channel!r} is not one of {', '.join(pulse.TAIL_UI)}")
    if not isinstance(vectors, dict) or "time" not in vectors:
        raise ValueError("the vectors hold no time")
    t = np.asarray(vectors["time"], dtype=float)
    t_edge = pulse.LEAD_UI * UI_S
    t_stop = pulse.stop_time_s(channel)
    if t.size < 2 or t[-1] < t_stop * (1 - 1e-9):
        raise ValueError(f"the record ends at {t[-1]:.4g} s, before {t_stop:.4g} s")
    grid = np.arange(int(round(pulse.TAIL_UI[channel] * pulse.SAMPLES_PER_UI)) + pulse.SAMPLES_PER_UI + 1) \
        * UI_S / pulse.SAMPLES_PER_UI
    before = (t >= t_edge - pulse.EDGE_S / 2 - UI_S) & (t <= t_edge - pulse.EDGE_S / 2)
    if np.count_nonzero(before) < 2:
        raise ValueError("too few points before the edge for its starting level")
    levels, responses = {}, {}
    for s in ("r", "f"):
        for node in (f"v(farp{s})", f"v(farn{s})"):
            if node not in vectors:
                raise ValueError(f"the vectors lack {node}")
        v = np.asarray(vectors[f"v(farp{s})"], dtype=float) - np.asarray(vectors[f"v(farn{s})"], dtype=float)
        start = float(np.mean(v[before]))
        response = np.interp(t_edge + grid, t, v) - start
        if s == "f":
            response = -response
        swing = float(response[-1])
        if not swing > 0:
            raise ValueError(f"the {'rising' if s == 'r' else 'falling'} edge does not swing the right way")
        if float(np.ptp(v[before])) > pulse.ZERO_SPREAD_LIMIT * swing:
            raise ValueError(f"edge {s}: the level moves before the edge")
        tail = float(np.ptp(response[-pulse.SAMPLES_PER_UI - 1:]))
        if not tail < pulse.TAIL_LIMIT * swing:
            raise ValueError(f"edge {s}: the response still moves by {tail / swing * 100:.2f} % of "
                             f"its swing over the last UI")
        levels[s], responses[s] = start, response
    return grid, responses["r"], responses["f"], levels["r"], levels["f"]


def save_run(path, **arrays):
    np.savez(path, **arrays)


def load_run(path, keys):
    """The named arrays of a saved sweep file; a missing file or key raises ValueError."""
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [k for k in keys if k not in data.files]
            if missing:
                raise ValueError(f"{path} lacks {', '.join(missing)}")
            return {k: np.array(data[k]) for k in keys}
    except (OSError, EOFError) as err:
        raise ValueError(f"{path}: {err}") from None


PULSE_KEYS = ("corner", "channel", "ku", "kd", "n", "t_s", "pulse_v", "v_zero_v", "tree")
EDGE_KEYS = ("corner", "channel", "ku", "kd", "t_s", "rise_v", "fall_v", "v_low_v", "v_high_v", "tree")


def run_bench(jobs):
    """The pulse_sweep bench at one corner (run under signoff): the counts of the calibration
    model on the corner's replica table, the far-end pulse responses at N = 0 up to the clamp
    and the edge responses at N = 0, on both channels; each saved in $SIGNOFF_DIR/sweep."""
    corner = runner.env("SIGNOFF_CORNER")
    run_dir = os.path.join(runner.env("SIGNOFF_DIR"), "sweep")
    os.makedirs(run_dir, exist_ok=True)
    try:
        ku, kd = counts_found(os.path.join(ROOT, REPLICA_TABLE.format(corner=corner)))
    except (OSError, ValueError) as err:
        fail(f"counts at {corner}: {err}")
    n_values = list(range(lane.clamp_n(ku, kd) + 1))
    header = runner.header_lines()
    runner.PARALLEL_RUNS = jobs
    tree = tree_state()

    def pulse_job(channel, group):
        folder = os.path.join(run_dir, f"pulse_{channel}_n{'_'.join(map(str, group))}")
        try:
            return pulse.run_pulses(folder, "pulse", ku, kd, group, channel, header)
        except ValueError as err:
            fail(f"pulses {channel} N {group}: {err}")

    def edge_job(channel):
        folder = os.path.join(run_dir, f"edge_{channel}")
        text = edge_deck(ku, kd, channel, header)
        cpu_s = runner.run_ngspice_cpu(folder, "edge", text, raw=True)[1]
        try:
            return read_edges(read_raw(os.path.join(folder, "edge.raw")), channel), cpu_s
        except ValueError as err:
            fail(f"edges {channel}: {err}")

    groups = [n_values[i:i + DRIVERS_PER_DECK] for i in range(0, len(n_values), DRIVERS_PER_DECK)]
    jobs_list = [(ch, g) for ch in CHANNELS for g in groups]
    results = runner.run_parallel([lambda j=j: pulse_job(*j) for j in jobs_list]
                                + [lambda ch=ch: edge_job(ch) for ch in CHANNELS])
    cpu_s = 0.0
    for channel in CHANNELS:
        tag = channel[4:]
        pulses, zeros, grid = {}, {}, None
        for (ch, _), ((t_s, p, z), cpu) in zip(jobs_list, results):
            if ch == channel:
                grid = t_s
                pulses.update(p)
                zeros.update(z)
                cpu_s += cpu
        save_run(os.path.join(run_dir, f"pulses_{channel}.npz"), corner=corner, channel=channel,
                 ku=ku, kd=kd, n=np.array(n_values), t_s=grid,
                 pulse_v=np.array([pulses[n] for n in n_values]),
                 v_zero_v=np.array([zeros[n] for n in n_values]), tree=tree)
        (t_e, rise, fall, low, high), cpu = results[len(jobs_list) + list(CHANNELS).index(channel)]
        cpu_s += cpu
        save_run(os.path.join(run_dir, f"edges_{channel}.npz"), corner=corner, channel=channel,
                 ku=ku, kd=kd, t_s=t_e, rise_v=rise, fall_v=fall, v_low_v=low, v_high_v=high,
                 tree=tree)
        for n in n_values:
            height, width = eye.prbs7_eye(grid, pulses[n], zeros[n], UI_S)
            runner.figure(f"sweep_eye_n{n}_{tag}_mv", height * 1e3)
            runner.figure(f"sweep_width_n{n}_{tag}_ui", width)
        formed = pulse_from_edges_v(t_e, rise, fall, UI_S)
        runner.figure(f"sweep_edge_pulse_error_{tag}_mv", float(np.max(np.abs(formed - pulses[0]))) * 1e3)
    runner.figure("sweep_ku", ku)
    runner.figure("sweep_kd", kd)
    runner.figure("sweep_sim_cpu_s", cpu_s)
    say(f"{corner}: Ku {ku}, Kd {kd} from the calibration model on {REPLICA_TABLE.format(corner=corner)}; "
        f"pulses at N {n_values[0]} to {n_values[-1]} and edges at N 0, chan6db and chan9db")


def _whole_ps_tail(tail_ui, ui_s):
    for tail in range(tail_ui, tail_ui + 1000):
        stop_ps = (pulse.LEAD_UI + 1 + tail) * ui_s * 1e12
        if abs(stop_ps - round(stop_ps)) < 1e-6:
            return tail
    raise ValueError(f"no record of {tail_ui} UI or a little more ends on a whole ps at UI {ui_s:.4g} s")


@contextlib.contextmanager
def pulse_rate(ui_s):
    """pulse.py's decks and reader at another UI, the record and the window of 5 ps source
    corners at least as long in time as at 3 Gb/s. The record ends on a whole ps, which the
    deck's .tran line writes exactly."""
    saved = pulse.UI_S, dict(pulse.TAIL_UI), pulse.FINE_UI
    scale = saved[0] / ui_s
    pulse.UI_S = ui_s
    pulse.TAIL_UI = {ch: _whole_ps_tail(int(np.ceil(n * scale)), ui_s) for ch, n in saved[1].items()}
    pulse.FINE_UI = (saved[2][0], saved[2][1] * scale)
    try:
        yield
    finally:
        pulse.UI_S, pulse.TAIL_UI, pulse.FINE_UI = saved


def rate_tag(rate_gbps):
    return f"{rate_gbps:g}".replace(".", "p")


def run_rate_bench(jobs):
    """The rate_pulse bench at one corner (run under signoff): the far-end pulse of a lone 1 at
    each rate of RATES_GBPS, N = 0, the counts of the calibration model, both channels;
    each saved in $SIGNOFF_DIR/sweep. The decks are written and read one at a time, as pulse_rate
    changes pulse.py's UI."""
    corner = runner.env("SIGNOFF_CORNER")
    run_dir = os.path.join(runner.env("SIGNOFF_DIR"), "sweep")
    os.makedirs(run_dir, exist_ok=True)
    try:
        ku, kd = counts_found(os.path.join(ROOT, REPLICA_TABLE.format(corner=corner)))
    except (OSError, ValueError) as err:
        fail(f"counts at {corner}: {err}")
    header = runner.header_lines()
    runner.PARALLEL_RUNS = jobs
    tree = tree_state()
    cases = [(channel, rate) for channel in CHANNELS for rate in RATES_GBPS]
    texts = {}
    for channel, rate in cases:
        with pulse_rate(1e-9 / rate):
            texts[channel, rate] = pulse.pulse_deck(ku, kd, [0], channel, header)

    def folder(channel, rate):
        return os.path.join(run_dir, f"rate_{channel}_{rate_tag(rate)}")

    cpu = runner.run_parallel([lambda c=c: runner.run_ngspice_cpu(folder(*c), "pulse", texts[c], raw=True)[1]
                             for c in cases])
    errors = []
    for channel, rate in cases:
        with pulse_rate(1e-9 / rate):
            try:
                vectors = read_raw(os.path.join(folder(channel, rate), "pulse.raw"))
                t_s, pulses, zeros = pulse.read_pulses(vectors, [0], channel)
            except ValueError as err:
                errors.append(f"{rate:g} Gb/s, {channel}: {err}")
                continue
        save_run(os.path.join(run_dir, f"rate_{channel}_{rate_tag(rate)}.npz"), corner=corner,
                 channel=channel, ku=ku, kd=kd, rate_gbps=rate, t_s=t_s, pulse_v=pulses[0],
                 v_zero_v=zeros[0], tree=tree)
        runner.figure(f"rate_main_{rate_tag(rate)}_{channel[4:]}_mv", float(np.max(pulses[0])) * 1e3)
    runner.figure("rate_sim_cpu_s", sum(cpu))
    if errors:
        fail("the pulse at " + "; ".join(errors))
    rates = ", ".join(f"{r:g}" for r in RATES_GBPS)
    say(f"{corner}: Ku {ku}, Kd {kd}; pulses of a lone 1 at N 0 at {rates} Gb/s")


RATE_KEYS = ("corner", "channel", "ku", "kd", "rate_gbps", "t_s", "pulse_v", "v_zero_v", "tree")


# runs under signoff

def write_config(path, jobs):
    """A configuration that includes signoff/lane.toml and adds the pulse_sweep and rate_pulse
    benches."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    lines = ["# generated by benches/sweeps.py run; never committed", f'include = "{BASE_CONFIG}"']
    for name, mode in ((BENCH, "bench"), (RATE_BENCH, "rate-bench")):
        lines += ["", "[[bench]]", f'name = "{name}"',
                  f'command = ".venv/bin/python benches/sweeps.py {mode} --jobs {jobs}"',
                  'cell = ["predrv", "sst_out"]', "minutes = 90"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    check = subprocess.run(["signoff", "validate", path], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        fail(f"signoff validate {path}: {check.stdout}{check.stderr}")


def run_dir_files(run_dir, corner, channel):
    folder = os.path.join(run_dir, "spec", BENCH, corner, "sweep")
    return os.path.join(folder, f"pulses_{channel}.npz"), os.path.join(folder, f"edges_{channel}.npz")


def corner_runs(pairs):
    """{corner: run folder} from CORNER=FOLDER arguments."""
    runs = {}
    for pair in pairs:
        corner, sep, folder = pair.partition("=")
        if not sep or not corner or not folder:
            raise ValueError(f"'{pair}' is not CORNER=FOLDER")
        runs[corner] = folder
    if not runs:
        raise ValueError("no run given")
    return runs


def read_corner(run_dir, corner, channel):
    """The saved pulses and edges of one corner and channel, checked against each other."""
    pulses_path, edges_path = run_dir_files(run_dir, corner, channel)
    p = load_run(pulses_path, PULSE_KEYS)
    e = load_run(edges_path, EDGE_KEYS)
    for d, path in ((p, pulses_path), (e, edges_path)):
        if str(d["corner"]) != corner or str(d["channel"]) != channel:
            raise ValueError(f"{path} holds {d['corner']} {d['channel']}, not {corner} {channel}")
    if int(p["ku"]) != int(e["ku"]) or int(p["kd"]) != int(e["kd"]):
        raise ValueError(f"{run_dir}: pulses and edges at different counts")
    if p["pulse_v"].shape != (p["n"].size, p["t_s"].size) or p["v_zero_v"].shape != p["n"].shape:
        raise ValueError(f"{pulses_path}: arrays of mismatched shapes")
    return p, e


# the sweeps

def deemphasis_rows(runs, channel):
    """One channel's eyes at each corner and N: the model's PRBS7 height and width as the blocks
    bench computes them (the scan centred on the eye), the width with the scan started at each of
    SCAN_SHIFTS_UI, and the 1e-12 width from stateye (one UI centred on the eye) and from the +/- 1 UI scan. The
    best N is the blocks bench's, the largest height."""
    rows = []
    for corner, run_dir in runs.items():
        p, _ = read_corner(run_dir, corner, channel)
        t = p["t_s"]
        ku, kd = int(p["ku"]), int(p["kd"])
        n_values = [int(n) for n in p["n"]]
        eyes = []
        for k in range(len(n_values)):
            pulse_v, v0 = p["pulse_v"][k], p["v_zero_v"][k]
            height, width = eye.prbs7_eye(t, pulse_v, v0, UI_S)
            eyes.append((height, width, prbs7_eye_centred(t, pulse_v, v0, UI_S)[1],
                         stateye.statistical_eye_width_ui(t, pulse_v, v0, UI_S),
                         eye_width_1e12_ui(t, pulse_v, v0, UI_S)))
        best = eye.best_n([e[0] for e in eyes])
        for k, n in enumerate(n_values):
            height, width, centred, clipped, wide = eyes[k]
            rows.append([corner, f"{ku} / {kd}", str(n) + (" (best)" if k == best else ""),
                         f"{measure.slice_ratio_db(ku, kd, n):.2f}", f"{height * 1e3:.1f}",
                         f"{width:.3f}", f"{centred:.3f}", f"{clipped:.3f}", f"{wide:.3f}"])
    return rows


def channel_rate_rows(runs, rates_gbps=CHANNEL_RATES_GBPS):
    """rate_rows' table from the pulses formed from the edges (a driver without memory) in
    place of the driver's own pulse at each rate."""
    rows, closing = [], {}
    for corner, run_dir in runs.items():
        for channel in CHANNELS:
            p, e = read_corner(run_dir, corner, channel)
            ku, kd = int(p["ku"]), int(p["kd"])
            t = e["t_s"]
            widths = []
            for rate in rates_gbps:
                ui = 1e-9 / rate
                base = pulse_from_edges_v(t, e["rise_v"], e["fall_v"], ui)
                results = eyes_at_rate(t, base, float(e["v_low_v"]), ui, ku, kd)
                rows.append(rate_cells(corner, channel, rate, base, results, widths))
            closing[corner, channel] = closing_rate_gbps(rates_gbps, widths)
    return rows, closing


def rate_cells(corner, channel, rate, base, results, widths):
    """One row of a rate table from the eyes (height, width, 1e-12 width) at each N; appends
    the widest 1e-12 width to widths."""
    best = eye.best_n([r[0] for r in results])
    widest = int(np.argmax([r[2] for r in results]))
    widths.append(results[widest][2])
    say(f"{corner} {channel} {rate:g} Gb/s: best N {best}, widest 1e-12 eye "
        f"{results[widest][2]:.3f} UI at N {widest}")
    return [corner, CHANNELS[channel], f"{rate:g}", f"{1e3 / rate:.1f}", f"{np.max(base) * 1e3:.1f}",
            str(best), f"{results[best][0] * 1e3:.1f}", f"{results[best][1]:.3f}",
            f"{results[best][2]:.3f}", f"{results[widest][2]:.3f} (N {widest})"]


def eyes_at_rate(t_s, base_v, v_zero_v, ui_s, ku, kd):
    """(height, width with the scan on the eye, 1e-12 width) at each N from 0 to the clamp,
    the post legs' share applied to the pulse base_v of N = 0."""
    results = []
    for n in range(lane.clamp_n(ku, kd) + 1):
        w = post_share(ku, kd, n)
        p_n = deemphasis_pulse_v(t_s, base_v, ui_s, w)
        v0 = deemphasis_zero_v(v_zero_v, w)
        height, width = prbs7_eye_centred(t_s, p_n, v0, ui_s)
        results.append((height, width, eye_width_1e12_ui(t_s, p_n, v0, ui_s)))
    return results


def rate_rows(runs, rates_gbps=RATES_GBPS):
    """Per corner and channel, at each rate, from the driver's transistor pulse of a lone 1 at
    that rate (the rate_pulse bench) and the post legs' share: the main cursor at N = 0, the best
    N by PRBS7 eye height (the lane's rule) with its height, its width with the scan on the eye
    and its 1e-12 width (+/- 1 UI scan), and the widest 1e-12 eye over N. Returns the rows and
    {(corner, channel): closing rate, Gb/s, or None}."""
    rows, closing = [], {}
    for corner, run_dir in runs.items():
        for channel in CHANNELS:
            widths = []
            for rate in rates_gbps:
                path = os.path.join(run_dir, "spec", RATE_BENCH, corner, "sweep",
                                    f"rate_{channel}_{rate_tag(rate)}.npz")
                r = load_run(path, RATE_KEYS)
                if (str(r["corner"]), str(r["channel"]), float(r["rate_gbps"])) != (corner, channel, rate):
                    raise ValueError(f"{path} is not of {corner}, {channel}, {rate:g} Gb/s")
                ku, kd = int(r["ku"]), int(r["kd"])
                results = eyes_at_rate(r["t_s"], r["pulse_v"], float(r["v_zero_v"]), 1e-9 / rate, ku, kd)
                rows.append(rate_cells(corner, channel, rate, r["pulse_v"], results, widths))
            closing[corner, channel] = closing_rate_gbps(rates_gbps, widths)
    return rows, closing


def formation_rows(runs):
    """The pulse formed from the edges (and the post legs' share) against the transistor pulse
    at 3 Gb/s, at each N: the largest difference, how much later the formed pulse falls through
    half its peak, and the PRBS7 eye height and 1e-12 width of both."""
    rows = []
    for corner, run_dir in runs.items():
        for channel in CHANNELS:
            p, e = read_corner(run_dir, corner, channel)
            ku, kd = int(p["ku"]), int(p["kd"])
            t = p["t_s"]
            if not np.allclose(t, e["t_s"]):
                raise ValueError(f"{corner} {channel}: pulses and edges on different grids")
            base = pulse_from_edges_v(t, e["rise_v"], e["fall_v"], UI_S)
            for k, n in enumerate(p["n"]):
                w = post_share(ku, kd, int(n))
                formed = deemphasis_pulse_v(t, base, UI_S, w)
                v0 = deemphasis_zero_v(float(e["v_low_v"]), w)
                simulated = p["pulse_v"][k]
                h_sim = eye.prbs7_eye(t, simulated, p["v_zero_v"][k], UI_S)[0]
                h_formed = eye.prbs7_eye(t, formed, v0, UI_S)[0]
                w_sim = eye_width_1e12_ui(t, simulated, p["v_zero_v"][k], UI_S)
                w_formed = eye_width_1e12_ui(t, formed, v0, UI_S)
                shift = trailing_edge_time_s(t, formed) - trailing_edge_time_s(t, simulated)
                rows.append([corner, CHANNELS[channel], str(int(n)),
                             f"{np.max(np.abs(formed - simulated)) * 1e3:.1f}",
                             f"{np.max(simulated) * 1e3:.1f}", f"{shift * 1e12:.1f}",
                             f"{h_sim * 1e3:.1f}", f"{h_formed * 1e3:.1f}",
                             f"{w_sim:.3f}", f"{w_formed:.3f}"])
    return rows


def mismatch_rows(run_dir, corner, samples):
    """The mismatch samples' impedances: statistics over every value and over each sample's
    farthest from 50 ohm, the counts found, and signoff's own values of the row, which must
    agree."""
    figures = sample_figures(run_dir, corner, samples)
    values = [z for _, f in figures for z in f["zout_ohm"]]
    signoff_values = [v for where, v in signoff_row_values(run_dir, ZOUT_ROW) if "sample" in where]
    if sorted(np.round(signoff_values, 3)) != sorted(np.round(values, 3)):
        raise ValueError(f"signoff's {ZOUT_ROW} values differ from the samples' logs")
    stats = zout_statistics(values)
    counts = {}
    for _, f in figures:
        key = f"{int(f['cal_ku'][0])} / {int(f['cal_kd'][0])}"
        counts[key] = counts.get(key, 0) + 1
    failed = sum(int(f["cal_fail"][0]) for _, f in figures)
    outside_samples = sum(1 for _, f in figures
                          if any(not ZOUT_MIN_OHM <= z <= ZOUT_MAX_OHM for z in f["zout_ohm"]))
    return stats, {"values": len(values), "samples": len(figures), "counts": counts,
                   "cal_fail": failed, "outside_samples": outside_samples}


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)


def tree_state():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.rstrip("\n")
    changed = git("status", "--porcelain", "--", "spice", "benches", "signoff", "model", "tests/cases")
    files = " ".join(line[3:] for line in changed.splitlines())
    return f"commit {git('rev-parse', '--short', 'HEAD') or 'unknown'}" + (
        f", with these files changed or new: {files}" if files else "")


def run_signoff(config, bench, corner, out):
    """One signoff sim of one bench at one corner; returns (exit, wall s)."""
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", out]
    say(f"start {corner}: {' '.join(cmd)}")
    start = time.monotonic()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(f"{out}.log", "w") as f:
        code = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    say(f"done {corner}: exit {code}, wall {wall:.0f} s, log {out}.log")
    return code, wall


def main():
    parser = argparse.ArgumentParser(description="sweeps of the link model")
    sub = parser.add_subparsers(dest="what", required=True)
    for name, text in (("bench", "the pulse_sweep bench"), ("rate-bench", "the rate_pulse bench")):
        bench = sub.add_parser(name, help=f"{text} (under signoff)")
        bench.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side")
    run = sub.add_parser("run", help="a bench at each corner, through signoff sim")
    run.add_argument("--out", required=True)
    run.add_argument("--bench", default=BENCH, choices=(BENCH, RATE_BENCH))
    run.add_argument("--corner", default=",".join(lane.CORNERS))
    run.add_argument("--jobs", type=int, default=1)
    for name in ("deemphasis", "rate", "channel-rate", "formation"):
        p = sub.add_parser(name)
        p.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    mismatch = sub.add_parser("mismatch", help="statistics of a signoff sim of blocks with samples")
    mismatch.add_argument("run_dir")
    mismatch.add_argument("--corner", default="tt")
    mismatch.add_argument("--samples", type=int, required=True)
    args = parser.parse_args()

    if args.what in ("bench", "rate-bench"):
        if not 1 <= args.jobs <= 3:
            fail("--jobs takes 1 to 3")
        (run_bench if args.what == "bench" else run_rate_bench)(args.jobs)
        return 0
    if args.what == "run":
        config = os.path.join(args.out, "sweeps.toml")
        write_config(config, args.jobs)
        say(f"tree: {tree_state()}")
        codes = []
        for corner in args.corner.split(","):
            code, _ = run_signoff(config, args.bench, corner, os.path.join(args.out, corner))
            codes.append(code)
        return 1 if any(codes) else 0
    try:
        if args.what == "deemphasis":
            runs = corner_runs(args.runs)
            for channel, name in CHANNELS.items():
                print(f"{name} channel\n")
                print(markdown(["corner", "Ku / Kd", "N", "slice ratio dB", "height mV",
                                "width UI", "width UI, scan on the eye", "1e-12 width UI, scan centred on the eye",
                                "1e-12 width UI, scan +/- 1 UI"], deemphasis_rows(runs, channel)))
                print()
        elif args.what == "formation":
            rows = formation_rows(corner_runs(args.runs))
            print(markdown(["corner", "channel", "N", "largest difference mV", "main cursor mV",
                            "formed falls later by ps", "height, transistor pulse mV",
                            "height, formed mV", "1e-12 width, transistor pulse UI",
                            "1e-12 width, formed UI"], rows))
        elif args.what in ("rate", "channel-rate"):
            runs = corner_runs(args.runs)
            rates = RATES_GBPS if args.what == "rate" else CHANNEL_RATES_GBPS
            rows, closing = (rate_rows if args.what == "rate" else channel_rate_rows)(runs)
            print(markdown(["corner", "channel", "rate Gb/s", "UI ps", "main cursor, N 0 mV", "best N",
                            "height mV", "width UI, scan on the eye", "1e-12 width UI",
                            "widest 1e-12 width UI"], rows))
            print()
            unclosed = []
            for (corner, channel), rate in closing.items():
                print(f"- {corner}, {CHANNELS[channel]}: the 1e-12 eye is closed from "
                      + (f"{rate:g} Gb/s" if rate else f"no rate up to {rates[-1]:g} Gb/s"))
                if rate is None:
                    unclosed.append(f"{corner} {channel}")
            # the driver's own pulse must close the eye within its rates; without memory the
            # channel may stay open past the source's 40 ps edges, which is a result
            if unclosed and args.what == "rate":
                fail(f"the 1e-12 eye did not close by {rates[-1]:g} Gb/s: {', '.join(unclosed)}")
        elif args.what == "mismatch":
            stats, info = mismatch_rows(args.run_dir, args.corner, args.samples)
            print(markdown(["samples", "values", "min ohm", "max ohm", "mean ohm", "sigma ohm",
                            f"values outside {ZOUT_MIN_OHM:g}..{ZOUT_MAX_OHM:g} ohm",
                            "samples outside", "counts found Ku / Kd", "cal_fail"],
                           [[str(info["samples"]), str(info["values"]), f"{stats['min']:.3f}",
                             f"{stats['max']:.3f}", f"{stats['mean']:.3f}", f"{stats['sigma']:.3f}",
                             str(stats["outside"]), str(info["outside_samples"]),
                             ", ".join(f"{k}: {v}" for k, v in sorted(info["counts"].items())),
                             str(info["cal_fail"])]]))
    except ValueError as err:
        fail(str(err))
    return 0


if __name__ == "__main__":
    sys.exit(main())
