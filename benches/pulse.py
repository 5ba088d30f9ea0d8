#!/usr/bin/env python3
"""Far-end single-bit pulse response of tx_driver on transistors at Ku = Kd = 11, N = 2, and the
link model's PRBS7 eye from it."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from runner import env, header_lines, print_cpu, run_ngspice_cpu  # noqa: E402
from spice_raw import read_raw  # noqa: E402
from model import eye  # noqa: E402

UI_S = 1.0 / 3e9
SAMPLES_PER_UI = 64
LEAD_UI = 4                 # zeros before the one, from the operating point
EDGE_S = 40e-12
SOURCE_OHM = 200            # mux2's output resistance
CONTROL_OHM = 1000
TAIL_UI = {"chan6db": 40, "chan9db": 48}
TAIL_LIMIT = 0.01           # of the main cursor, over the record's last UI
ZERO_SPREAD_LIMIT = 1e-3    # of the main cursor, over the UI before the one
FINE_STEP_S = 5e-12
# from the one's leading edge: the edges pass the far end in this window (main and post edges at
# the near end by 2.3 UI, 0.6 UI of channel after them). against (-0.25, 5.0) it moved the model
# eye by at most 0.05 mV and cut the CPU by a quarter (Benches, CPU)
FINE_UI = (-0.25, 3.5)
TRAN_STEP_S = 20e-12

BENCH_CODES = (11, 11)
# the row's setting alone: the N = 0 pulse that the bench also simulated until 0ef11c4 fed no
# row, and the blocks bench forms N = 0 at each corner's calibrated counts
BENCH_N = 2
BENCH_CHANNEL = "chan6db"


def say(text):
    print(f"pulse.py: {text}".replace("=", ":"), file=sys.stderr)


def fail(text):
    say(f"FAILED: {text}")
    sys.exit(1)


def _whole(x):
    return not isinstance(x, bool) and isinstance(x, (int, np.integer))


def check_settings(n_values, channel):
    if len(n_values) == 0 or len(set(n_values)) != len(n_values):
        raise ValueError(f"n_values {n_values!r} must list distinct settings")
    for n in n_values:
        if not _whole(n) or not 0 <= n <= 7:
            raise ValueError(f"N = {n!r} is not a post-leg count of 0 to 7")
    if channel not in TAIL_UI:
        raise ValueError(f"channel {channel!r} is not one of {', '.join(TAIL_UI)}")


def check_codes(ku, kd, n_values, channel):
    for name, k in (("ku", ku), ("kd", kd)):
        if not _whole(k) or not 1 <= k <= 16:
            raise ValueError(f"{name} = {k!r} is not a count of 1 to 16 legs")
    check_settings(n_values, channel)
    if max(n_values) > (min(ku, kd) - 1) // 2:
        raise ValueError(f"N = {max(n_values)} is above floor((min(ku, kd) - 1) / 2)")


def stop_time_s(channel):
    return (LEAD_UI + 1 + TAIL_UI[channel]) * UI_S


def data_sources():
    """dm carries one 1 among zeros, in UI LEAD_UI; dp is dm one UI later; 40 ps edges centred on
    the UI boundaries."""
    lines = []
    for name, start_ui, high in (("dm", LEAD_UI, True), ("dmb", LEAD_UI, False),
                                 ("dp", LEAD_UI + 1, True), ("dpb", LEAD_UI + 1, False)):
        rest, one = ("0", "{vdd}") if high else ("{vdd}", "0")
        t0 = start_ui * UI_S
        t1 = t0 + UI_S
        points = [(0.0, rest), (t0 - EDGE_S / 2, rest), (t0 + EDGE_S / 2, one),
                  (t1 - EDGE_S / 2, one), (t1 + EDGE_S / 2, rest)]
        if name == "dm":
            points = sorted(points + step_guide_points(t0, t1, rest, one))
        pairs = [f"{t * 1e12:.3f}p {v}" for t, v in points]
        lines.append(f"v{name} s{name} 0 pwl(")
        lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        lines.append("+ )")
    return lines


def step_guide_points(t0, t1, rest, one):
    """Extra corners of dm's source every 5 ps while the edges pass, each at the level the source
    holds there. ngspice stops at every corner and takes small steps after it, so the corners
    hold the step short through the edges and let it grow to 20 ps in the tail, where the
    driver is still."""
    times = np.arange(t0 + FINE_UI[0] * UI_S, t0 + FINE_UI[1] * UI_S, FINE_STEP_S)
    points = []
    for t in times:
        if abs(t - t0) <= EDGE_S / 2 + 1e-13 or abs(t - t1) <= EDGE_S / 2 + 1e-13:
            continue
        points.append((float(t), one if t0 < t < t1 else rest))
    return points


def slice_controls(suffix, ku, kd, n):
    """Static slice controls through 1 kohm: en_up[i] = i < ku, en_dn[i] = i < kd and
    sel[i] for min(ku, kd) - n <= i < min(ku, kd)."""
    both = min(ku, kd)
    lines = []
    for i in range(16):
        lines.append(f"rup{suffix}_{i} up{suffix}_{i} {'vddp' if i < ku else '0'} {CONTROL_OHM}")
        lines.append(f"rdn{suffix}_{i} dn{suffix}_{i} {'vddp' if i < kd else '0'} {CONTROL_OHM}")
        lines.append(f"rsel{suffix}_{i} sel{suffix}_{i} "
                     f"{'vddp' if both - n <= i < both else '0'} {CONTROL_OHM}")
    return lines


def driver_to_receiver(s, channel):
    """Lines of one tx_driver (suffix s) with its pads, the channel, the far-end pads and the
    100 ohm receiver."""
    return [f"xdrv{s} dm{s} dmb{s} dp{s} dpb{s}",
            "+ " + " ".join(f"up{s}_{i}" for i in range(16)),
            "+ " + " ".join(f"dn{s}_{i}" for i in range(16)),
            "+ " + " ".join(f"sel{s}_{i}" for i in range(16)),
            f"+ padp{s} padn{s} vddp vddtx 0 tx_driver",
            f"xpadp{s} padp{s} 0 pad_esd", f"xpadn{s} padn{s} 0 pad_esd",
            f"xch{s} padp{s} padn{s} farp{s} farn{s} 0 {channel}",
            f"xfarp{s} farp{s} 0 pad_esd", f"xfarn{s} farn{s} 0 pad_esd",
            f"rrx{s} farp{s} farn{s} 100"]


def pulse_deck(ku, kd, n_values, channel, header):
    """Text of the pulse-response deck: one tx_driver for each N of n_values at the counts ku, kd,
    each fed the single one through its own 200 ohm, with 200 fF at its pads, the channel
    (chan6db or chan9db), 200 fF at the far pads and 100 ohm across them. header: the lines that
    bring in the corner's models and the leaf cells (predrv, sst_out)."""
    check_codes(ku, kd, n_values, channel)
    n_list = ", ".join(str(n) for n in n_values)
    lines = [f"sst-tx pulse responses: Ku {ku}, Kd {kd}, N {n_list}, {channel}", *header,
             f".include {os.path.join(ROOT, 'spice', 'tx_driver.sp')}",
             f".include {os.path.join(ROOT, 'benches', 'channel.sp')}", "",
             "* supplies", "vvddp vddp 0 {vdd}", "vvddtx vddtx 0 {vdd}", "",
             "* one 1 among zeros", *data_sources()]
    for n in n_values:
        s = str(n)
        lines += ["", f"* n = {n}",
                  f"rdm{s} sdm dm{s} {SOURCE_OHM}", f"rdmb{s} sdmb dmb{s} {SOURCE_OHM}",
                  f"rdp{s} sdp dp{s} {SOURCE_OHM}", f"rdpb{s} sdpb dpb{s} {SOURCE_OHM}",
                  *slice_controls(s, ku, kd, n), *driver_to_receiver(s, channel)]
    lines += ["", ".save " + " ".join(f"v(farp{n}) v(farn{n})" for n in n_values), ".options klu",
              f".tran {TRAN_STEP_S * 1e12:g}p {stop_time_s(channel) * 1e12:.3f}p", ".end"]
    return "\n".join(lines) + "\n"


def read_pulses(vectors, n_values, channel):
    """Each N's far-end differential pulse response from the deck's vectors (read_raw):

        p(t) = v(t + LEAD_UI * UI) - v0,   v = V(farp) - V(farn)

    on the grid t = k UI / 64 from the 50 % point of the one's leading edge at the source to the
    end of the record; v0 is the all-zeros level, the mean over the UI before that edge.
    Returns (t_s, pulse_v, v_zero_v), the last two dicts by N. Raises ValueError on a missing
    vector, a record shorter than the deck's, a zero level that moves by more than 0.1 % of the
    main cursor, or a tail over the last UI of 1 % of the main cursor or more."""
    check_settings(n_values, channel)
    if not isinstance(vectors, dict) or "time" not in vectors:
        raise ValueError("the vectors hold no time")
    t = np.asarray(vectors["time"], dtype=float)
    t_pulse = LEAD_UI * UI_S
    t_stop = stop_time_s(channel)
    if t.size < 2 or t[-1] < t_stop * (1 - 1e-9):
        raise ValueError(f"the record ends at {t[-1]:.4g} s, before {t_stop:.4g} s")
    grid = np.arange(int(round(TAIL_UI[channel] * SAMPLES_PER_UI)) + SAMPLES_PER_UI + 1) \
        * UI_S / SAMPLES_PER_UI
    pulses = {}
    zeros = {}
    for n in n_values:
        for node in (f"v(farp{n})", f"v(farn{n})"):
            if node not in vectors:
                raise ValueError(f"the vectors lack {node}")
        v = (np.asarray(vectors[f"v(farp{n})"], dtype=float)
             - np.asarray(vectors[f"v(farn{n})"], dtype=float))
        before = (t >= t_pulse - EDGE_S / 2 - UI_S) & (t <= t_pulse - EDGE_S / 2)
        if np.count_nonzero(before) < 2:
            raise ValueError("too few points before the pulse for the zero level")
        v0 = float(np.mean(v[before]))
        p = np.interp(t_pulse + grid, t, v) - v0
        main = float(np.max(p))
        if not main > 0.0:
            raise ValueError(f"N = {n}: the pulse has no positive main cursor")
        spread = float(np.max(v[before]) - np.min(v[before]))
        if spread > ZERO_SPREAD_LIMIT * main:
            raise ValueError(f"N = {n}: the zero level moves by {spread * 1e3:.3g} mV before the pulse")
        tail = float(np.max(np.abs(p[-SAMPLES_PER_UI - 1:])))
        if not tail < TAIL_LIMIT * main:
            raise ValueError(f"N = {n}: the tail is {tail / main * 100:.2f} % of the main cursor "
                             f"after {TAIL_UI[channel]} UI")
        pulses[n] = p
        zeros[n] = v0
    return grid, pulses, zeros


def run_pulses(run_dir, name, ku, kd, n_values, channel, header):
    """Runs the pulse deck in run_dir; returns read_pulses' result and the CPU seconds."""
    text = pulse_deck(ku, kd, n_values, channel, header)
    cpu_s = run_ngspice_cpu(run_dir, name, text, raw=True)[1]
    vectors = read_raw(os.path.join(run_dir, f"{name}.raw"))
    return read_pulses(vectors, n_values, channel), cpu_s


def figure(name, value):
    if not np.isfinite(value):
        fail(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")


def main():
    if len(sys.argv) != 1:
        print("usage: python3 benches/pulse.py", file=sys.stderr)
        sys.exit(2)
    corner = env("SIGNOFF_CORNER")
    run_dir = os.path.join(env("SIGNOFF_DIR"), "pulse")
    ku, kd = BENCH_CODES
    n = BENCH_N
    try:
        (t_s, pulses, zeros), cpu_s = run_pulses(os.path.join(run_dir, f"n{n}"), "pulse", ku, kd,
                                                 [n], BENCH_CHANNEL, header_lines())
        height, width = eye.prbs7_eye(t_s, pulses[n], zeros[n], UI_S)
        main, post = eye.cursors_v(t_s, pulses[n], UI_S, 1)[:2]
    except ValueError as err:
        fail(str(err))
    figure("pulse_model_eye_mv", height * 1e3)
    figure(f"pulse_model_width_n{n}_ui", width)
    figure(f"pulse_main_n{n}_mv", main * 1e3)
    figure(f"pulse_post_n{n}_mv", post * 1e3)
    figure("pulse_sim_cpu_s", cpu_s)
    print_cpu("pulse")
    say(f"{corner}: Ku {ku}, Kd {kd}, {BENCH_CHANNEL}; model eye from the transistor pulse, "
        "bits 60 to 186 of the lane's PRBS7")


if __name__ == "__main__":
    main()
