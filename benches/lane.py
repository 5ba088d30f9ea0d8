"""The lane's bench script under signoff, in its blocks, cal, word and lane modes."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import cal  # noqa: E402
import driver_decks  # noqa: E402
import logic  # noqa: E402
import logic_energy  # noqa: E402
import measure  # noqa: E402
import pulse  # noqa: E402
import dcc  # noqa: E402
from runner import (env, fail, figure, header_lines, in_slot, meas_names, parse_meas,  # noqa: E402
                    print_cpu, run_ngspice, run_ngspice_cpu, run_parallel, say, add_cpu,
                    thread_cpu_s)
from model import calibration  # noqa: E402
from model import eye as model_eye  # noqa: E402
from model import stateye  # noqa: E402
from spice_raw import read_raw  # noqa: E402

UI_S = 1.0 / 3e9
T_CK_S = 2 * UI_S
WORD_BITS = 20
STDCELL_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GEARBOX_NETLIST = "build/rtl/tx_gearbox.sp"

CORNERS = ("tt", "slow", "fast")

# leaf benches of the blocks mode, each a plain deck in benches/: those whose figures rows read.
# clkbuf, predrv and sst_leg, whose figures no row reads, run in `make leaf-figures`
LEAF_DECKS = ["div5", "ser5", "rtm_mux"]

# lane stimulus
RST_RELEASE_S = 3.95e-9         # rstn starts rising here (100 ps edge), mid ck low phase
N_WORDS = 10                    # 3 words fill the pipeline, then 7 words = 140 bits of PRBS7
FIRST_COMPARED_BIT = 3 * WORD_BITS
COMPARED_BITS = 127             # one whole PRBS7 period, compared bit by bit
# the run ends this long after the last compared bit is sent: din capture to the far end is 12.6
# to 13.9 UI at the corners (lane_latency_ui), then the last bit's UI and the two UI that the
# label-free centre leaves out. the run once went on 32 UI longer; the figures of the CI run of
# 95855e6 read again on its records cut here are the same to the last digit (Benches, CPU)
LATENCY_ALLOWANCE_UI = 21
DIN_EDGE_S = 100e-12
SOURCE_OHM = 50
# also ngspice's largest step: its error control shortens the step at the edges; against 5 ps
# it moved the eye 0.5 mV and halved the cpu time
TRAN_STEP_S = 20e-12


def expand(path):
    return os.path.expandvars(path) if path.startswith("$") else os.path.join(ROOT, path)


def subckts_in(netlist_path):
    with open(netlist_path) as f:
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", f.read(), re.I | re.M)}


def deck_body(deck_path, provided_cells):
    """A deck's lines after its title, with include paths made absolute and the includes of
    leaf cells that the netlist provides dropped (the netlist's copy is the one simulated)."""
    with open(deck_path) as f:
        lines = f.read().splitlines()[1:]
    out = []
    for line in lines:
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            target = m.group(1).strip("'\"")
            base = os.path.splitext(os.path.basename(target))[0].lower()
            if target.startswith("spice/") and base in provided_cells:
                continue
            if not os.path.isabs(target) and not target.startswith("$"):
                line = f".include {os.path.join(ROOT, target)}"
            elif target.startswith("$"):
                line = f".include {os.path.expandvars(target)}"
        out.append(line)
    return out


# calibration, driver and model

def deck_figures(run_dir, name, provided):
    """Runs benches/<name>.sp behind the corner's models and cells and returns every
    `name = number` figure of its log."""
    path = os.path.join(ROOT, "benches", f"{name}.sp")
    if not os.path.exists(path):
        fail(f"bench deck benches/{name}.sp is missing")
    text = "\n".join([f"sst-tx {name} deck"] + header_lines() + deck_body(path, provided)) + "\n"
    log = run_ngspice(os.path.join(run_dir, name), name, text)
    try:
        return cal.read_figures(log)
    except ValueError as err:
        fail(f"{name}: {err}")


def replica_table(run_dir, provided, comparator=True):
    """The replica's drop against count and the comparator's trip points, from the cal_rep and
    cal_cmp decks; written as this run's table file (the model's input). Returns its path.
    With comparator false the trip points are 0 V: an ideal comparator, the sign of the
    replica's drop less V(rcal)."""
    if comparator:
        rep, cmp_ = run_parallel([lambda: deck_figures(run_dir, "cal_rep", provided),
                                  lambda: deck_figures(run_dir, "cal_cmp", provided)])
    else:
        rep = deck_figures(run_dir, "cal_rep", provided)
    try:
        if comparator:
            table = cal.replica_table(rep, cmp_)
        else:
            table = {"v_rcal_v": cal.figure(rep, "cal_rep_vrcal"), "trip_mode0_v": 0.0,
                     "trip_mode1_v": 0.0,
                     "rows": [(k, cal.figure(rep, f"cal_rep_drop_dn_k{k}"),
                               cal.figure(rep, f"cal_rep_drop_up_k{k}")) for k in cal.COUNTS]}
    except ValueError as err:
        fail(f"replica table: {err}")
    path = os.path.join(run_dir, "replica_table.txt")
    source = "and cal_cmp decks" if comparator else "deck, an ideal comparator"
    cal.write_table(path, table, f"benches/lane.py from this run's cal_rep {source}")
    figure("cal_vrcal_v", table["v_rcal_v"])
    if comparator:
        figure("cal_trip_mode0_mv", table["trip_mode0_v"] * 1e3)
        figure("cal_trip_mode1_mv", table["trip_mode1_v"] * 1e3)
    return path


def search(run_dir, table_path, n_post):
    """The real tx_seq, tx_cal and tx_slicemap in Icarus on the table's decisions."""
    try:
        return logic.search(table_path, os.path.join(run_dir, f"search_n{n_post}"), n_post)
    except (logic.BenchError, ValueError, OSError) as err:
        fail(f"the logic's search: {err}")


def print_codes(codes):
    figure("cal_found_down", codes["found_down"])
    figure("cal_found_up", codes["found_up"])
    figure("cal_fail", int(codes["cal_fail"]))
    figure("cal_kd", codes["kd"])
    figure("cal_ku", codes["ku"])


def clamp_n(ku, kd):
    return (min(ku, kd) - 1) // 2


def pulse_responses(run_dir, ku, kd, n_values, channel):
    """Far-end pulse responses at each N, one driver a deck (two drivers in one deck cost 2.4
    times one), the decks run side by side. Returns (t_s, pulse_v by N, v_zero_v by N)."""
    groups = [[n] for n in n_values]

    def job(group):
        folder = os.path.join(run_dir, f"pulse_{channel}_n{'_'.join(map(str, group))}")
        return pulse.run_pulses(folder, "pulse", ku, kd, group, channel, header_lines())[0]

    pulses, zeros, grid = {}, {}, None
    try:
        for t_s, p, z in run_parallel([lambda g=g: job(g) for g in groups]):
            grid = t_s
            pulses.update(p)
            zeros.update(z)
    except ValueError as err:
        fail(f"pulse responses ({channel}): {err}")
    return grid, pulses, zeros


# the model's best N: its eye rises with N to one peak and falls past it (CI run of 95855e6, both
# channels at every corner: at tt 619, 635, 515, 392, 249, 93 mV for N = 0 to 5 at 6 dB), so the
# search simulates N = 0 to FIRST_N and then one N more while the last one's eye is the higher
FIRST_N = 2


def climb_best_n(run_dir, ku, kd, channels):
    """For each channel: the pulse responses and model eyes of N = 0, 1, ... up to where the eye
    stops rising, and the best N among them (model.eye.best_n). The decks of all channels run
    side by side. Returns {channel: (t_s, pulses by N, zeros by N, eyes by N, best N)}."""
    n_max = clamp_n(ku, kd)
    found = {ch: ({}, {}, {}) for ch in channels}
    grids = {}
    todo = {ch: list(range(min(FIRST_N, n_max) + 1)) for ch in channels}
    while any(todo.values()):
        jobs = [(ch, n) for ch in channels for n in todo[ch]]
        runs = run_parallel([lambda ch=ch, n=n: pulse_responses(run_dir, ku, kd, [n], ch)
                             for ch, n in jobs])
        for (ch, n), (t_s, pulses, zeros) in zip(jobs, runs):
            grids[ch] = t_s
            found[ch][0][n] = pulses[n]
            found[ch][1][n] = zeros[n]
            try:
                found[ch][2][n] = model_eye.prbs7_eye(t_s, pulses[n], zeros[n], UI_S)
            except ValueError as err:
                fail(f"model eye: {err}")
        for ch in channels:
            eyes = found[ch][2]
            last = max(eyes)
            rising = last > 0 and eyes[last][0] > eyes[last - 1][0]
            todo[ch] = [last + 1] if rising and last < n_max else []
    result = {}
    for ch in channels:
        pulses, zeros, eyes = found[ch]
        if sorted(eyes) != list(range(len(eyes))):
            fail(f"the search left a gap in N: {sorted(eyes)}")
        try:
            best = model_eye.best_n([eyes[n][0] for n in sorted(eyes)])
        except ValueError as err:
            fail(f"model eye: {err}")
        result[ch] = (grids[ch], pulses, zeros, eyes, best)
    return result


def run_blocks(run_dir, corner):
    provided = subckts_in(env("SIGNOFF_NETLIST"))
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if seed:
        run_sample(run_dir, seed, provided)
        return

    def leaf_job(name):
        path = os.path.join(ROOT, "benches", f"{name}.sp")
        if not os.path.exists(path):
            fail(f"bench deck benches/{name}.sp is missing")
        body = deck_body(path, provided)
        names = meas_names(body)
        if not names:
            fail(f"benches/{name}.sp has no .meas")
        text = "\n".join([f"sst-tx leaf bench {name} at {corner}"] + header_lines() + body) + "\n"
        log = run_ngspice(os.path.join(run_dir, name), name, text)
        return names, parse_meas(log, names, name)

    # the leaf decks side by side and beside the rest, which needs nothing of them; their
    # figures printed last, in the list's order
    with ThreadPoolExecutor(1) as pool:
        leaves = pool.submit(run_parallel, [lambda n=n: leaf_job(n) for n in LEAF_DECKS])
        run_blocks_driver(run_dir, corner, provided)
        for names, values in leaves.result():
            for n in names:
                figure(n, values[n])


def run_blocks_driver(run_dir, corner, provided):
    """The calibration, the driver at the counts it finds and the model's eyes."""
    # calibration on transistors, the search in Icarus
    table = replica_table(run_dir, provided)
    codes = search(run_dir, table, 0)
    print_codes(codes)
    ku, kd = codes["ku"], codes["kd"]
    n_values = list(range(clamp_n(ku, kd) + 1))

    # the driver at the calibrated counts
    decks = {"driver_zout": driver_decks.zout_deck(ku, kd),
             "driver_zout_swing": driver_decks.zout_swing_deck(ku, kd),
             "driver_rl": driver_decks.rl_deck(ku, kd),
             "driver_deemph": driver_decks.deemph_deck(ku, kd, n_values)}

    def driver_job(name):
        text = decks[name]
        lines = text.splitlines()
        text = "\n".join([lines[0]] + header_lines() + driver_body(lines[1:], provided)) + "\n"
        log, cpu_s = run_ngspice_cpu(os.path.join(run_dir, name), name, text)
        return parse_meas(log, meas_names(lines), name), cpu_s

    # the driver's decks beside the model's pulses, which need nothing of them
    with ThreadPoolExecutor(1) as pool:
        driver_runs = pool.submit(run_parallel, [lambda n=n: driver_job(n) for n in decks])
        climbed = climb_best_n(run_dir, ku, kd, ("chan6db", "chan9db"))
        meas, deck_cpu_s = {}, {}
        for name, (values, cpu_s) in zip(decks, driver_runs.result()):
            meas.update(values)
            deck_cpu_s[name] = cpu_s
    try:
        driver = measure.driver_figures(meas, ku, kd, n_values)
    except ValueError as err:
        fail(f"driver figures: {err}")
    for z in driver["zout_ohm"]:
        figure("zout_ohm", z)
    try:
        swing = driver_decks.zout_swing_figures(meas)
    except ValueError as err:
        fail(f"zout over the pad's swing: {err}")
    for name, z in swing.items():
        figure(name, z)
    figure("zout_swing_ngspice_cpu_s", deck_cpu_s["driver_zout_swing"])
    figure("return_loss_db", driver["return_loss_db"])
    figure("deemph_max_db", driver["deemph_max_db"])
    for e in driver["deemph_error_db"]:
        figure("deemph_error_db", e)

    # the model at the calibrated counts: 6 dB eye and best N, 9 dB statistical eye
    for channel in ("chan6db", "chan9db"):
        t_s, pulses, zeros, eyes, best = climbed[channel]
        tag = "6db" if channel == "chan6db" else "9db"
        for n in sorted(eyes):
            figure(f"model_eye_n{n}_{tag}_mv", eyes[n][0] * 1e3)
        figure(f"model_best_n_{tag}", best)
        if channel == "chan6db":
            figure("model_eye_height_mv", eyes[best][0] * 1e3)
            figure("model_eye_width_ui", eyes[best][1])
        else:
            try:
                widths = {n: stateye.statistical_eye_width_ui(t_s, pulses[n], zeros[n], UI_S)
                          for n in sorted(eyes)}
                stretch = statistical_width_figures(eyes, widths, best, tag)
            except ValueError as err:
                fail(f"statistical eye: {err}")
            for name, value in stretch:
                figure(name, value)
    say(f"blocks at {corner}: counts found on the model by tx_cal in Icarus, Ku {ku}, Kd {kd}; "
        "the 1e-12 width is an estimate (2 ps rms jitter, 2 mV rms noise, Gaussian tails)")


def statistical_width_figures(eyes, widths, best, tag):
    """The 1e-12 width beside the PRBS7 width at each N, then the stretch row's figure, the
    1e-12 width at the best N, beside the PRBS7 width there. eyes[N] is (height_v, width_ui),
    widths[N] the 1e-12 width; raises ValueError where the two differ in N or lack the best."""
    if sorted(eyes) != sorted(widths) or best not in eyes:
        raise ValueError(f"eyes at N {sorted(eyes)}, 1e-12 widths at {sorted(widths)}, best N {best}")
    out = []
    for n in sorted(eyes):
        out += [(f"model_eye_n{n}_{tag}_ui", eyes[n][1]), (f"model_eye_1e12_n{n}_{tag}_ui", widths[n])]
    return out + [("model_eye_width_1e12_ui", widths[best]), (f"model_eye_width_{tag}_ui", eyes[best][1])]


def driver_body(lines, provided):
    """A generated driver deck's lines with include paths made absolute and the leaf cells that
    the netlist provides dropped."""
    out = []
    for line in lines:
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            target = m.group(1)
            base = os.path.splitext(os.path.basename(target))[0].lower()
            if target.startswith("spice/") and base in provided:
                continue
            line = f".include {os.path.join(ROOT, target)}"
        out.append(line)
    return out


def sample_prefix():
    """cal_cmp and cal_rep, idle on nodes of their own, as the first instances of a deck (in the
    order the cal_rep deck holds them; the cal_cmp deck holds cal_cmp alone, first)."""
    return ["* the sample's comparator and replica, idle: drawn first, as in its other decks",
            "vddi vddi 0 {vdd}",
            "xcmp idle_rcal idle_repup idle_repdn 0 0 0 0 idle_cmp vddi 0 cal_cmp",
            "xrep " + " ".join(["0"] * 32),
            "+ 0 0 0 vddi vddi idle_rcal idle_repup idle_repdn vddi 0 cal_rep",
            "ridle_rcal idle_rcal 0 100"]


def run_sample(run_dir, seed, provided):
    """One mismatch sample calibrates itself: its own replica table and comparator trip points,
    the search on them, then the impedance at the counts it found. Every deck of the sample
    starts with the same instances of cal_rep and cal_cmp, in the same order, so that each device
    draws the same mismatch in each deck: one sampled chip, simulated three times."""
    say(f"mismatch sample with seed {seed}: replica, comparator, search, impedance")
    table = replica_table(run_dir, provided)
    codes = search(run_dir, table, 0)
    print_codes(codes)
    ku, kd = codes["ku"], codes["kd"]
    lines = driver_decks.zout_deck(ku, kd, prefix=sample_prefix()).splitlines()
    text = "\n".join([lines[0]] + header_lines() + driver_body(lines[1:], provided)) + "\n"
    log = run_ngspice(os.path.join(run_dir, "driver_zout"), "driver_zout", text)
    meas = parse_meas(log, meas_names(lines), "driver_zout")
    try:
        for z in measure.zout_figures(meas):
            figure("zout_ohm", z)
    except ValueError as err:
        fail(f"zout: {err}")


# calibration decisions on transistors

# the board's rcal, None for open; shorted is 1 ohm, far below any count's drop, because at
# 1 mohm ngspice found no operating point at ss, 1.14 V, -40 C
RCAL_CASES = {"nominal": 100.0, "high": 120.0, "low": 80.0, "open": None, "shorted": 1.0}
CAN_FAIL = ("open", "shorted")
STROBE_READ_S = 2.5e-9          # cmp is read this long after strobe's rising edge
PHASE_SOURCE_OHM = 1000         # a small cell's output
PHASE_EDGE_S = 100e-12
# a decision this close to the threshold may go either way within the comparator's offset budget,
# so it is counted apart and not judged
OFFSET_BUDGET_V = 2e-3
# run state: the currents are read 100 ns after cal_on falls, for 100 ns, as in the cal_rep deck.
# the replica's floating nodes still move tens of nA in or out of its supply 30 ns after the fall
RUN_SETTLE_S = 100e-9
RUN_WINDOW_S = 100e-9
# the bench pins in run state, each through a 0 V source that reads positive as a calibration
# drives the pin: the pull-down switch left on passes the bench's 6 mA from vddb through
# ical_dn to vss, which vddr does not see
RUN_PINS = {"ical_up": "vsense_up", "ical_dn": "vsense_dn", "irc": "vsense_rc"}


def case_table(table_path, case, vdd, run_dir):
    """The replica table with V(rcal) of this rcal case: the nominal 3 mA times the resistor,
    the rail where the source runs out of compliance (open), 3 mV shorted."""
    with open(table_path) as f:
        lines = f.read().splitlines()
    nominal = float(lines[1].split()[1])
    ohm = RCAL_CASES[case]
    v_rcal = vdd if ohm is None else nominal * ohm / 100.0
    lines[0] = f"# benches/lane.py: {table_path} with rcal {case}"
    lines[1] = f"v_rcal_v {v_rcal:.6f}"
    path = os.path.join(run_dir, f"replica_table_{case}.txt")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, v_rcal


def cal_on_fall_s(levels):
    """Time at which cal_on falls after the calibration, from the trace's level lines, on the
    time axis of trace_pwl (0 one ck300 period before cal_on rises). Raises ValueError where
    cal_on never rises or never falls again: the reference currents would stay on."""
    rises = [t for (t, node), (_, before) in zip(levels[1:], levels) if node["cal_on"]
             and not before["cal_on"]]
    if not rises:
        raise ValueError("cal_on never rises")
    falls = [t for (t, node), (_, before) in zip(levels[1:], levels) if before["cal_on"]
             and not node["cal_on"] and t > rises[0]]
    if not falls:
        raise ValueError("cal_on stays high after the calibration")
    return falls[0] - (rises[0] - logic.T_CK300_S)


def decision_deck(case, pwl_lines, strobes, t_cal_off_s):
    """Deck of one calibration: cal_rep and cal_cmp driven by the trace's sources, each strobe's
    cmp read, then the run state after cal_on falls at t_cal_off_s."""
    ohm = RCAL_CASES[case]
    t_run = t_cal_off_s + RUN_SETTLE_S
    t_stop = max(strobes[-1][0] + 2 * STROBE_READ_S, t_run + RUN_WINDOW_S)
    lines = [f"* calibration of rcal {case}: tx_cal's own waveforms from its Icarus run",
             "vvdd vdd 0 {vdd}", "vvddr vddr 0 {vdd}", "vvddb vddb 0 {vdd}",
             "xrep eu0 eu1 eu2 eu3 eu4 eu5 eu6 eu7 eu8 eu9 eu10 eu11 eu12 eu13 eu14 eu15",
             "+ ed0 ed1 ed2 ed3 ed4 ed5 ed6 ed7 ed8 ed9 ed10 ed11 ed12 ed13 ed14 ed15",
             "+ half cal_on ical_up ical_dn irc rcal repup repdn vddr 0 cal_rep",
             "xcmp rcal repup repdn mode phi1 phi2 strobe cmp vdd 0 cal_cmp",
             "xflop q qn 0 cmp vdd vdd 0 sg13g2_dfrbp_1   ; tx_cal's first flop",
             "cw_cmp cmp 0 5f   ; wire",
             "xsrc irc_source ical_up_source ical_dn_source vddb 0 cal_sources",
             "vsense_up ical_up ical_up_source 0   ; out of ical_up into the sink",
             "vsense_dn ical_dn_source ical_dn 0   ; into ical_dn",
             "vsense_rc irc_source irc 0   ; into irc"]
    if ohm is not None:
        lines.append(f"rcal rcal 0 {ohm:g}   ; the board's resistor")
    lines += pwl_lines
    # cal_on starts low, so calb is high and calt low: the guess that lets the first time point
    # converge at ss, 1.14 V, -40 C (the solver gave up on calb there without it)
    # gear as in the cal_cmp deck; the default reltol, klu and a 10 ns largest step decide as
    # reltol 1e-4 and 0.5 ns did (every decision alike, the rcal current within 0.02 %, at 0.33
    # of the CPU: Benches, CPU); the phases' and codes' edges still set the step where it matters
    lines += [".option method=gear klu", ".nodeset v(xrep.calb)={vdd} v(xrep.calt)=0",
              f".tran 0.5n {t_stop * 1e9:.1f}n 0 10n"]
    for j, (t, mode, count, _) in enumerate(strobes):
        lines.append(f".meas tran cal_dec_{j} find par('v(cmp) / v(vdd)') at={(t + STROBE_READ_S) * 1e9:.4f}n")
    lines.append(f".meas tran cal_rcal_v find v(rcal) at={(strobes[0][0] - 5e-9) * 1e9:.4f}n")
    window = f"from={t_run * 1e9:.4f}n to={(t_run + RUN_WINDOW_S) * 1e9:.4f}n"
    lines.append(f".meas tran cal_rep_run_ua avg par('-i(vvddr) * 1e6') {window}")
    for pin, source in RUN_PINS.items():
        lines.append(f".meas tran cal_rep_run_{pin}_ua avg par('i({source}) * 1e6') {window}")
    if ohm is not None:
        lines.append(f".meas tran cal_rcal_run_ua avg par('v(rcal) / {ohm:g} * 1e6') {window}")
    return lines


def judge_case(log, strobes, drop_v, v_rcal_model, has_resistor):
    """One calibration's decisions on transistors against the model's, from its deck's log.

    Each strobe is (time, mode, trial count, the model's cmp: the sign of drop less V(rcal)).
    A decision is judged where |drop_v[mode, count] - V(rcal)| > OFFSET_BUDGET_V, and counted
    as near otherwise; a judged decision whose cmp differs from the model's is an error.

    Returns decisions (judged), near, errors, seen {(mode, count, model's cmp)}, V(rcal) read
    before the first decision, and the run-state currents (rcal's None with no resistor).
    Raises ValueError on a missing, garbled or unresolved decision or figure.
    """
    figures = cal.read_figures(log)
    judged = near = errors = 0
    seen = set()
    for j, (_, mode, count, model_cmp) in enumerate(strobes):
        try:
            bit = cal.decision(cal.figure(figures, f"cal_dec_{j}"))
        except ValueError as err:
            raise ValueError(f"decision {j} (mode {mode}, count {count}): {err}") from None
        seen.add((mode, count, model_cmp))
        if abs(drop_v[mode][count] - v_rcal_model) <= OFFSET_BUDGET_V:
            near += 1
            continue
        judged += 1
        errors += int(bit != model_cmp)
    return {"decisions": judged, "near": near, "errors": errors, "seen": seen,
            "v_rcal": cal.figure(figures, "cal_rcal_v"),
            "rep_run_ua": cal.figure(figures, "cal_rep_run_ua"),
            "rcal_run_ua": cal.figure(figures, "cal_rcal_run_ua") if has_resistor else None}


def cal_totals(results):
    """Sums over the cases: decisions judged, near, errors, and the cases of CAN_FAIL that did
    not end in cal_fail; the largest run-state currents into the replica and into rcal."""
    missing = [c for c in CAN_FAIL if c not in results]
    if missing:
        raise ValueError(f"no result for rcal {', '.join(missing)}")
    rcal_run = [r["rcal_run_ua"] for r in results.values() if r["rcal_run_ua"] is not None]
    if not rcal_run:
        raise ValueError("no case with a board resistor")
    return {"decisions": sum(r["decisions"] for r in results.values()),
            "near": sum(r["near"] for r in results.values()),
            "errors": sum(r["errors"] for r in results.values()),
            "unflagged": sum(1 for c in CAN_FAIL if not results[c]["codes"]["cal_fail"]),
            "rep_run_ua": max(r["rep_run_ua"] for r in results.values()),
            "rcal_run_ua": max(rcal_run)}


def run_currents(log):
    """The run-state currents of one calibration's deck from its log, uA: the replica's supply
    (cal_rep_run_ua) and each bench pin of RUN_PINS, signed as the deck reads them. Raises
    ValueError on a missing or garbled figure."""
    figures = cal.read_figures(log)
    currents = {"supply": cal.figure(figures, "cal_rep_run_ua")}
    for pin in RUN_PINS:
        currents[pin] = cal.figure(figures, f"cal_rep_run_{pin}_ua")
    return currents


def run_current_totals(runs):
    """Over the calibrations' run-state currents (run_currents of each): each part's value of
    the largest magnitude, sign kept, and the largest magnitude of them all,

        I_run = max over cases of max(|I_supply|, |I_ical_up|, |I_ical_dn|, |I_irc|)

    Raises ValueError on no calibration or a part missing from one."""
    runs = list(runs)
    if not runs:
        raise ValueError("no calibration's run-state currents")
    parts = ["supply"] + list(RUN_PINS)
    totals = {}
    for part in parts:
        if any(part not in r for r in runs):
            raise ValueError(f"a calibration lacks its run-state {part} current")
        totals[part] = max((r[part] for r in runs), key=abs)
    totals["largest"] = max(abs(totals[part]) for part in parts)
    return totals


def check_both_sides(codes, seen):
    """The search must have tried its answer (cmp 0) and the count below it (cmp 1) in each
    mode; raises ValueError where it did not."""
    for mode, key in ((0, "found_down"), (1, "found_up")):
        answer = codes[key]
        if (mode, answer, 0) not in seen or (mode, answer - 1, 1) not in seen:
            raise ValueError(f"mode {mode}: the search did not try both sides of its answer {answer}")


def run_cal_case(run_dir, case, table_path, vdd, provided):
    """The search in Icarus on this case's table, then the same calibration on transistors driven
    by tx_cal's own waveforms: each strobed cmp against the model's decision, then the run state."""
    folder = os.path.join(run_dir, case)
    os.makedirs(folder, exist_ok=True)
    path, v_rcal = case_table(table_path, case, vdd, folder)
    codes = search(folder, path, 0)
    try:
        pwl_lines, strobes = logic.trace_pwl(codes["trace"], vdd, PHASE_SOURCE_OHM, PHASE_EDGE_S)
        t_cal_off = cal_on_fall_s(logic.read_trace(codes["trace"])[0])
    except (ValueError, OSError) as err:
        fail(f"rcal {case}: the search's trace: {err}")
    if not strobes:
        fail(f"rcal {case}: the search made no decision")
    body = decision_deck(case, pwl_lines, strobes, t_cal_off)
    includes = [f".include {os.path.join(ROOT, 'benches', 'cal_sources.sp')}",
                f".include {os.path.expandvars(STDCELL_SPICE)}"]
    for cell in ("cal_rep", "cal_cmp"):
        if cell not in provided:
            fail(f"the netlist lacks {cell}")
    text = "\n".join([f"sst-tx calibration decisions, rcal {case}"] + header_lines() + includes
                     + body) + "\n"
    log = run_ngspice(folder, "decisions", text)
    drop = calibration.read_replica_table(path)["drop_v"]
    try:
        result = judge_case(log, strobes, drop, v_rcal, RCAL_CASES[case] is not None)
        result["run"] = run_currents(log)
    except ValueError as err:
        fail(f"rcal {case}: {err}")
    result.update({"codes": codes, "v_rcal_model": v_rcal})
    return result


def run_cal(run_dir, corner):
    """The calibration blocks driven through whole calibrations by tx_cal's own waveforms, for
    the board's rcal at 100 ohm, 20 % high and low, open and shorted. The search runs on an ideal
    comparator's decisions, and each decision of cal_cmp must match that sign of the replica's
    drop less V(rcal). After each calibration cal_on falls and the currents left in the replica's
    supply and in rcal are read."""
    provided = subckts_in(env("SIGNOFF_NETLIST"))
    vdd = float(env("SIGNOFF_VDD"))
    table = replica_table(run_dir, provided, comparator=False)
    cases = list(RCAL_CASES)
    results = dict(zip(cases, run_parallel(
        [lambda c=c: run_cal_case(run_dir, c, table, vdd, provided) for c in cases])))
    for case, r in results.items():
        figure(f"cal_{case}_found_down", r["codes"]["found_down"])
        figure(f"cal_{case}_found_up", r["codes"]["found_up"])
        figure(f"cal_{case}_fail", int(r["codes"]["cal_fail"]))
        figure(f"cal_{case}_rcal_mv", r["v_rcal"] * 1e3)
        figure(f"cal_{case}_errors", r["errors"])
    try:
        check_both_sides(results["nominal"]["codes"], results["nominal"]["seen"])
    except ValueError as err:
        fail(f"nominal rcal: {err}")
    try:
        totals = cal_totals(results)
        run = run_current_totals(r["run"] for r in results.values())
    except ValueError as err:
        fail(f"calibration cases: {err}")
    figure("cal_decisions", totals["decisions"])
    figure("cal_decisions_near", totals["near"])
    figure("cal_decision_errors", totals["errors"])
    figure("cal_unflagged", totals["unflagged"])
    figure("cal_rcal_run_ua", totals["rcal_run_ua"])
    figure("cal_rep_run_ua", totals["rep_run_ua"])
    for pin in RUN_PINS:
        figure(f"cal_rep_run_{pin}_ua", run[pin])
    figure("cal_rep_run_largest_ua", run["largest"])
    say(f"cal at {corner}: {totals['decisions']} decisions of cal_cmp on cal_rep, each against the "
        f"model's; run-state currents after cal_on falls")


def gearbox_deck(run_dir, name, title, stim, provided):
    """Writes the run's stimulus (stim lines) to <name>_stim.sp and returns the text of the deck
    benches/<name>.sp behind the corner's models, the leaf cells, the kit's standard cells and
    the gearbox's cell netlist (the decks that carry the gearbox)."""
    gearbox = os.path.join(ROOT, GEARBOX_NETLIST)
    if not os.path.exists(gearbox):
        fail(f"{GEARBOX_NETLIST} is missing: run `make netlist` first")
    os.makedirs(run_dir, exist_ok=True)
    stim_path = os.path.join(run_dir, f"{name}_stim.sp")
    with open(stim_path, "w") as f:
        f.write("\n".join(stim) + "\n")
    body = deck_body(os.path.join(ROOT, "benches", f"{name}.sp"), provided)
    return "\n".join([title] + header_lines() + [
        f".include {os.path.expandvars(STDCELL_SPICE)}",
        f".include {gearbox}",
        f".include {stim_path}"] + body) + "\n"


def align_to_sent(t, v, tx, t_origin):
    """Finds the sent bits tx in the differential waveform v: samples every UI from t_origin at
    the eye's centre found without labels, then takes the lag with the fewest errors. Returns
    (lag, bit_errors, bits_compared, t_first), t_first being the start of the UI scan that
    centres the eye of bit tx[0] (half a UI before its centre)."""
    n_window = int((t[-1] - t_origin) / UI_S) - 2
    if n_window < len(tx) + 10:
        fail("the run is too short for the compared bits")
    phase_s = label_free_centre_s(t, v, t_origin, n_window)
    rx = (measure.sample_levels(t, v, t_origin, UI_S, n_window, phase_s) > 0).astype(int)
    lag, errors, compared = measure.align_bits(rx, tx, n_window - len(tx))
    return lag, errors, compared, t_origin + lag * UI_S + phase_s - UI_S / 2


# word test

WORD_TEST_WORDS = 21            # a one walking through positions 0..19, then an all-zero word


def walking_one_bits():
    """Word j (j = 0..19) has a one in bit j alone; word 20 is all zeros. Bit i of word j is
    element 20 j + i, the order in which the line must carry them (bit 0 first)."""
    bits = np.zeros(WORD_TEST_WORDS * WORD_BITS, dtype=int)
    for j in range(WORD_BITS):
        bits[j * WORD_BITS + j] = 1
    return bits


def run_word(run_dir, corner, provided):
    """The serialising path (gearbox cells, div5, ser5, rtm, mux2) from din to dm: each one of
    the walking-one words must leave dm in its own position. Prints word_bit_errors and
    word_bits_compared."""
    vdd = float(env("SIGNOFF_VDD"))
    bits = walking_one_bits()
    t_cap = first_wclk_rise_s()
    t_stop = t_cap + WORD_TEST_WORDS * 10 * T_CK_S + 30 * UI_S
    stim = ["* stimulus of the word test, written by benches/lane.py"]
    stim += rstn_source(vdd)
    stim += din_sources(bits, t_cap, vdd, WORD_TEST_WORDS)
    stim.append(f".tran {TRAN_STEP_S * 1e12:.0f}p {t_stop * 1e12:.0f}p")
    text = gearbox_deck(run_dir, "word", f"sst-tx word test at {corner}", stim, provided)
    run_ngspice(run_dir, "word", text, raw=True)
    vec = read_raw(os.path.join(run_dir, "word.raw"))
    for key in ("time", "v(dm)", "v(dmb)", "v(wclk)"):
        if key not in vec:
            fail(f"word.raw lacks {key}")
    t = vec["time"]
    v = vec["v(dm)"] - vec["v(dmb)"]
    margin_s = din_capture_margin_s(t, vec["v(wclk)"], t_cap, vdd, WORD_TEST_WORDS)
    if margin_s < 1.0e-9:
        fail(f"word test: din changes {margin_s * 1e9:.2f} ns from a wclk rising edge")
    tx = bits[:WORD_BITS * WORD_BITS]
    lag, errors, compared, _ = align_to_sent(t, v, tx, t_cap)
    figure("word_bit_errors", errors)
    figure("word_bits_compared", compared)
    figure("word_latency_ui", lag)


# lane

def slice_ties(codes):
    """The slice map's outputs as static levels, each tied through 1 kohm (a cell's output) to
    vddd or ground: en_up, en_dn and sel as tx_slicemap gave them."""
    lines = []
    for name in ("en_up", "en_dn", "sel"):
        legs = codes[name]
        if len(legs) != 16 or any(b not in (0, 1) for b in legs):
            fail(f"the slice map's {name} is not 16 bits: {legs}")
        for i, b in enumerate(legs):
            lines.append(f"rt{name}{i} {name}{i} {'vddd' if b else '0'} 1k")
    return lines


def rstn_source(vdd):
    """rstn from a PWL source through 50 ohm with a 100 ps edge, released mid ck low phase."""
    return [f"vrst rstn_src 0 pwl(0 0 {RST_RELEASE_S * 1e12:.1f}p 0 "
            f"{(RST_RELEASE_S + 100e-12) * 1e12:.1f}p {vdd})",
            f"rrst rstn_src rstn {SOURCE_OHM}"]


def first_wclk_rise_s():
    """The ck300 edge that first raises wclk after reset: div5's first ck300 rise comes on ck
    rising edge DIV5_FIRST_CK300_EDGE after rstn, and the gearbox raises wclk on it."""
    first_ck_rise_after_release = np.ceil((RST_RELEASE_S - 100e-12) / T_CK_S) * T_CK_S + 100e-12
    return first_ck_rise_after_release + (DIV5_FIRST_CK300_EDGE - 1) * T_CK_S


# ck rising edge after rstn rises, counted from 1, that brings div5's first ck300 rise
DIV5_FIRST_CK300_EDGE = 1


def din_sources(bits, t_first_capture_s, vdd, n_words):
    """Each din pin from a PWL source through 50 ohm with 100 ps edges. Word j is held
    around the j-th capture edge (wclk rising, every 2 ck300 periods) and changes midway
    between capture edges."""
    word_period = 2 * 5 * T_CK_S
    lines = []
    for i in range(WORD_BITS):
        pts = [(0.0, bits[i])]
        for j in range(1, n_words):
            t_change = t_first_capture_s + (j - 0.5) * word_period
            prev, new = bits[(j - 1) * WORD_BITS + i], bits[j * WORD_BITS + i]
            pts.append((t_change, prev))
            pts.append((t_change + DIN_EDGE_S, new))
        pwl = " ".join(f"{t * 1e12:.1f}p {vdd * b:.4g}" for t, b in pts)
        lines.append(f"vdin{i} din{i}_src 0 pwl({pwl})")
        lines.append(f"rdin{i} din{i}_src din{i} {SOURCE_OHM}")
        lines.append(f"cdin{i} din{i} 0 5f")
    return lines


def run_lane(run_dir, corner, clock_duty=None, dcc_on=True):
    """The lane's chain of decks, then its whole transistor deck. clock_duty None keeps the deck's
    own 50 % clock; dcc_on False holds dcc_en low (the trim at its midpoint)."""
    provided = subckts_in(env("SIGNOFF_NETLIST"))
    vdd = float(env("SIGNOFF_VDD"))
    # the energy row holds at tt alone: there the rest of tx_logic in run state (at fixed counts,
    # so it needs nothing of this run) is simulated from the start in the background, beside the
    # lane's own chain of decks, which keeps the core that signoff gave the bench. waiting for an
    # idle core instead started it only when the chain was done, on a full machine (Benches, CPU).
    # dcc's short run starts beside them in the same way: only the lane deck needs its trims
    with ThreadPoolExecutor(2) as pool:
        logic_part = (pool.submit(in_slot, logic_energy.logic_energy,
                                  os.path.join(run_dir, "logic_energy"), header_lines(), vdd,
                                  background=True)
                      if corner == "tt" else None)
        dcc_part = (pool.submit(in_slot, dcc_start, run_dir, vdd,
                                LANE_DUTY if clock_duty is None else clock_duty, background=True)
                    if dcc_on else None)
        run_lane_parts(run_dir, corner, provided, logic_part, dcc_part, clock_duty)


def dcc_start(run_dir, vdd, duty_frac):
    """trim_p and trim_n at the end of dcc's own short run on the lane's clock at duty_frac
    (benches/dcc.py), and that run's ngspice CPU seconds."""
    before = thread_cpu_s()
    trims = dcc.settled_trims(run_dir, vdd, duty_frac)
    return trims, thread_cpu_s() - before


def run_lane_parts(run_dir, corner, provided, logic_part, dcc_part, clock_duty):
    # codes and the best N
    table = replica_table(run_dir, provided)
    found = search(run_dir, table, 0)
    ku, kd = found["ku"], found["kd"]
    _, _, _, eyes, best = climb_best_n(run_dir, ku, kd, ("chan6db",))["chan6db"]
    codes = search(run_dir, table, best)
    print_codes(codes)
    n = codes["n_post"]
    if n != best or (codes["ku"], codes["kd"]) != (ku, kd):
        fail(f"the slice map applied Ku {codes['ku']}, Kd {codes['kd']}, N {n}; "
             f"the searches found Ku {ku}, Kd {kd} and the model's best N is {best}")
    figure("lane_n_post", n)

    # dcc's start
    trims = None
    if dcc_part is not None:
        trims, dcc_cpu_s = dcc_part.result()
        figure("lane_dcc_settle_cpu_s", dcc_cpu_s)

    # slow and fast print the data path's part of the energy
    if logic_part is not None:
        height_v, parts = run_lane_deck(run_dir, corner, codes, provided, trims, clock_duty)
        try:
            rest = logic_part.result()
        except (ValueError, RuntimeError, OSError) as err:
            fail(f"energy of the rest of tx_logic: {err}")
        add_cpu(rest["cpu_s"])
        for part in ("cells", "clocks", "cal"):
            if rest.get(f"{part}_pj_per_bit") is None:
                fail(f"energy of the rest of tx_logic: no {part} part")
            figure(f"energy_logic_{part}_pj_per_bit", rest[f"{part}_pj_per_bit"])
        figure("energy_logic_pj_per_bit", rest["energy_pj_per_bit"])
        figure("logic_energy_cpu_s", rest["cpu_s"])
        figure("energy_pj_per_bit", sum(parts.values()) + rest["energy_pj_per_bit"])
    else:
        height_v, parts = run_lane_deck(run_dir, corner, codes, provided, trims, clock_duty)
        figure("energy_data_path_pj_per_bit", sum(parts.values()))

    model_height_v = eyes[n][0]
    figure("model_eye_height_mv", model_height_v * 1e3)
    # the model's width beside the transistors' eye_width_ui, at the same codes and N
    figure("model_eye_width_ui", eyes[n][1])
    if not height_v > 0:
        fail("the transistor eye is closed: no agreement to compute")
    figure("model_eye_error_pct", abs(model_height_v - height_v) / height_v * 100)
    clock = "50 %" if clock_duty is None else f"{clock_duty * 100:g} %"
    start = ("on, from the trims its own short run settled to" if trims is not None
             else "off, the trim at its midpoint")
    say(f"lane at {corner}: Ku {ku}, Kd {kd}, N {n} from the logic's search on the model and the "
        f"model's best N; clock at {clock}, dcc {start}; the data path's energy counts the "
        "gearbox cells, clock buffer, dcc, divider, serialisers, retiming, muxes, pre-drivers and "
        "SST legs"
        + ("; the total adds the rest of tx_logic in run state (16 ck300 cycles) with the "
           "calibration blocks idle" if corner == "tt" else ""))


def run_lane_deck(run_dir, corner, codes, provided, trims=None, clock_duty=None):
    """The corner's whole transistor deck at the slice map's outputs: bit comparison, eye and the
    data path's energy. trims None holds dcc_en low; clock_duty None keeps the deck's own clock.
    Returns (eye height in V, energy parts in pJ/bit)."""
    vdd = float(env("SIGNOFF_VDD"))
    bits = measure.prbs7(N_WORDS * WORD_BITS)
    t_cap = first_wclk_rise_s()
    t_stop = t_cap + (FIRST_COMPARED_BIT + COMPARED_BITS + LATENCY_ALLOWANCE_UI) * UI_S
    stim = ["* stimulus of this run, written by benches/lane.py"]
    stim += rstn_source(vdd)
    stim += din_sources(bits, t_cap, vdd, N_WORDS)
    stim.append(f"* slice map: Ku {codes['ku']}, Kd {codes['kd']}, N {codes['n_post']}")
    stim += slice_ties(codes)
    try:
        stim += dcc_lines(trims, vdd)
    except ValueError as err:
        fail(f"dcc's start: {err}")
    stim.append(f".tran {TRAN_STEP_S * 1e12:.0f}p {t_stop * 1e12:.0f}p")
    text = gearbox_deck(run_dir, "lane", f"sst-tx lane at {corner}", stim, provided)
    if clock_duty is not None:
        try:
            text = "\n".join(clock_at_duty(text.splitlines(), clock_duty)) + "\n"
        except ValueError as err:
            fail(f"the lane's clock: {err}")
    log, cpu_s = run_ngspice_cpu(run_dir, "lane", text, raw=True)
    try:
        check_dcc_start(log, trims, vdd)
    except ValueError as err:
        fail(f"the lane deck's start: {err}")
    vec = read_raw(os.path.join(run_dir, "lane.raw"))
    for key in ("time", "v(farp)", "v(farn)", "v(padp)", "v(padn)", "v(wclk)", TRIM_P, TRIM_N):
        if key not in vec:
            fail(f"lane.raw lacks {key}")
    t = vec["time"]
    v_far = vec["v(farp)"] - vec["v(farn)"]
    v_near = vec["v(padp)"] - vec["v(padn)"]

    # din timing from the waveform
    margin_s = din_capture_margin_s(t, vec["v(wclk)"], t_cap, vdd)
    figure("lane_din_margin_ns", margin_s * 1e9)
    if margin_s < 1.0e-9:
        fail(f"din changes {margin_s * 1e9:.2f} ns from a wclk rising edge: the bench's word timing is wrong")

    tx = compared_bits()
    t_first = far_end_timing(t, v_far, t_cap)
    height_v, width_ui, best_phase_s = measure.inner_eye(t, v_far, tx, t_first, UI_S)
    rx_c = (measure.sample_levels(t, v_far, t_first, UI_S, COMPARED_BITS, best_phase_s) > 0).astype(int)
    errors = int(np.sum(rx_c != tx))
    figure("bit_errors", errors)
    figure("bits_compared", len(tx))
    figure("eye_height_mv", height_v * 1e3)
    figure("eye_width_ui", width_ui)
    latency_ui = (t_first - t_cap) / UI_S - FIRST_COMPARED_BIT
    figure("lane_latency_ui", latency_ui)

    # energy: the five supplies while the compared bits leave the pads
    delay_s = channel_delay_s(t, v_near, v_far)
    t0 = t_first - delay_s
    t1 = t0 + COMPARED_BITS * UI_S
    try:
        parts = energy_parts(vec, vdd, t0, t1)
        drift_v = trim_drift_v(vec, t0, t1)
    except ValueError as err:
        fail(f"lane.raw: {err}")
    for part, value in parts.items():
        figure(f"energy_{part}_pj_per_bit", value)
    figure("lane_dcc_drift_mv", drift_v * 1e3)
    figure("lane_sim_cpu_s", cpu_s)
    return height_v, parts


# the lane's supplies, one an energy part; dcc's is its own, vddk
SUPPLY_PARTS = (("gearbox", "i(vddd)"), ("clock_data", "i(vddc)"), ("predrivers", "i(vddp)"),
                ("driver", "i(vddtx)"), ("dcc", "i(vddk)"))
SUPPLY_NODES = ("vddd", "vddc", "vddp", "vddtx", "vddk")
TRIM_P = "v(xlane.trim_p)"
TRIM_N = "v(xlane.trim_n)"
# the lane's clock without a duty option: the deck's own, 233.33 ps flat tops between 100 ps edges
LANE_DUTY = 0.5
CLOCK_EDGE_S = 100e-12
CLOCK_SOURCES = ("vckp", "vckn")
# the .ic values are written to the microvolt; the start must hold them to 0.1 mV
START_TOLERANCE_V = 1e-4
# with dcc_en low both trim lines sit on dcc's midpoint through its switches
MIDPOINT_TOLERANCE_V = 1e-3


def energy_parts(vec, vdd, t0_s, t1_s):
    """Each supply's energy per bit, in pJ, while the compared bits leave the pads (t0 to t1),
    from the raw file's supply currents (negative where a source delivers)."""
    if "time" not in vec:
        raise ValueError("no time vector")
    parts = {}
    for part, current in SUPPLY_PARTS:
        if current not in vec:
            raise ValueError(f"no vector {current}")
        parts[part] = measure.energy_pj_per_bit(vec["time"], -vdd * vec[current], t0_s, t1_s,
                                                COMPARED_BITS)
    return parts


def trim_drift_v(vec, t0_s, t1_s):
    """dcc's control, v(trim_p) - v(trim_n): its largest distance from its starting value while
    the compared bits leave the pads (t0 to t1), the clock's ripple included."""
    t = vec["time"]
    if not (t[0] <= t0_s < t1_s <= t[-1]):
        raise ValueError(f"[{t0_s:.4g}, {t1_s:.4g}] s falls outside the record")
    control = vec[TRIM_P] - vec[TRIM_N]
    inside = (t >= t0_s) & (t <= t1_s)
    return float(np.max(np.abs(control[inside] - control[0])))


def dcc_lines(trims, vdd):
    """Stimulus lines of dcc: dcc_en from tx_logic through 1 kohm, high with the trims that its
    short run settled to as the deck's start (.ic), or low with trims None."""
    if trims is None:
        return ["* dcc off: dcc_en low, the trim held at its midpoint", "rtdcc_en dcc_en 0 1k"]
    if len(trims) != 2:
        raise ValueError(f"two trims needed, not {trims!r}")
    for name, v in zip(("trim_p", "trim_n"), trims):
        if not (isinstance(v, (int, float)) and np.isfinite(v) and 0 < v < vdd):
            raise ValueError(f"{name} {v!r} V is not a level between the rails")
    return ["* dcc on from the trims that its own short run settled to",
            "rtdcc_en dcc_en vddd 1k",
            f".ic v(xlane.trim_p)={trims[0]:.6f} v(xlane.trim_n)={trims[1]:.6f}"]


def initial_solution(log):
    """Node voltages of ngspice's 'Initial Transient Solution' table in a log."""
    lines = log.splitlines()
    try:
        start = next(i for i, l in enumerate(lines) if l.strip() == "Initial Transient Solution")
    except StopIteration:
        raise ValueError("no initial transient solution in the log") from None
    nodes = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if nodes and not fields:
            break
        if len(fields) != 2 or fields[0] in ("Node", "----") or set(fields[0]) == {"-"}:
            continue
        try:
            nodes[fields[0].lower()] = float(fields[1])
        except ValueError:
            continue
    if not nodes:
        raise ValueError("the initial transient solution lists no node")
    return nodes


def check_dcc_start(log, trims, vdd):
    """The lane deck starts from an operating point at full supply: every supply at vdd, and the
    trim lines at the .ic written from dcc's short run (trims), or with dcc off both on the
    midpoint. Raises ValueError otherwise."""
    if "transient op started" in log.lower():
        raise ValueError("ngspice found no operating point and ramped the supplies")
    nodes = initial_solution(log)
    for node in SUPPLY_NODES:
        if node not in nodes:
            raise ValueError(f"no supply {node} in the initial solution")
        if abs(nodes[node] - vdd) > START_TOLERANCE_V:
            raise ValueError(f"{node} starts at {nodes[node]} V, not {vdd} V")
    for node in ("xlane.trim_p", "xlane.trim_n"):
        if node not in nodes:
            raise ValueError(f"no node {node} in the initial solution")
    start = (nodes["xlane.trim_p"], nodes["xlane.trim_n"])
    if trims is None:
        if abs(start[0] - start[1]) > MIDPOINT_TOLERANCE_V:
            raise ValueError(f"dcc off, but the trims start "
                             f"{1e3 * (start[0] - start[1]):.2f} mV apart")
        return
    for name, got, want in zip(("trim_p", "trim_n"), start, trims):
        if abs(got - want) > START_TOLERANCE_V:
            raise ValueError(f"{name} starts at {got} V, not at its .ic {want:.6f} V")


def clock_top_s(duty_frac):
    """The flat top of ckin_p's pulse that puts duty_frac of the period between the middles of
    its 100 ps edges."""
    top_s = duty_frac * T_CK_S - CLOCK_EDGE_S
    if not 0 < top_s < T_CK_S - 3 * CLOCK_EDGE_S:
        raise ValueError(f"a duty of {duty_frac} can't be made with "
                         f"{CLOCK_EDGE_S * 1e12:.0f} ps edges")
    return top_s


def clock_at_duty(lines, duty_frac):
    """The deck's lines with the clock sources' flat tops set so that ckin_p is above ckin_n for
    duty_frac of the period, between the middles of their 100 ps edges (0.9 V)."""
    top_s = clock_top_s(duty_frac)
    out, seen = [], []
    for line in lines:
        m = re.match(r"^(\s*(\S+)\s+\S+\s+\S+\s+pulse\()([^)]*)(\).*)$", line, re.I)
        if m and m.group(2).lower() in CLOCK_SOURCES:
            args = m.group(3).split()
            if len(args) != 7:
                raise ValueError(f"{m.group(2)} is not a pulse of seven values: {line}")
            args[5] = f"{top_s * 1e12:.2f}p"
            line = m.group(1) + " ".join(args) + m.group(4)
            seen.append(m.group(2).lower())
        out.append(line)
    if sorted(seen) != sorted(CLOCK_SOURCES):
        raise ValueError(f"the clock sources found are {seen}, not {list(CLOCK_SOURCES)}")
    return out


def compared_bits():
    """The 127 PRBS7 bits the lane compares: from the fourth word on (three fill the pipeline)."""
    return measure.prbs7(N_WORDS * WORD_BITS)[FIRST_COMPARED_BIT:FIRST_COMPARED_BIT + COMPARED_BITS]


def far_end_timing(t, v_far, t_cap):
    """t_first of the compared bits at the far end (see align_to_sent); no compared bit can
    reach the far end before two words after the first capture edge."""
    return align_to_sent(t, v_far, compared_bits(), t_cap + 2 * 10 * T_CK_S)[3]


def din_capture_margin_s(t, v_wclk, t_cap, vdd, n_words=N_WORDS):
    """Smallest distance between a din change and a wclk rising edge over the words sent."""
    above = v_wclk > vdd / 2
    rises = t[1:][above[1:] & ~above[:-1]]
    if len(rises) < n_words:
        fail(f"wclk rose {len(rises)} times; {n_words} needed")
    word_period = 10 * T_CK_S
    changes = [t_cap + (j - 0.5) * word_period + DIN_EDGE_S / 2 for j in range(1, n_words)]
    return min(np.min(np.abs(rises - c)) for c in changes)


def label_free_centre_s(t, v, t_origin, n):
    """The eye's centre, found without knowing the bits: at each of 64 phases across the UI,
    the smallest |v| over n bits; the centre is the middle of the longest run of phases
    (wrapping from one UI to the next) where that smallest |v| is at least half its largest."""
    n_phase = 64
    phases = np.arange(n_phase) * UI_S / n_phase
    score = np.array([np.min(np.abs(measure.sample_levels(t, v, t_origin, UI_S, n, p)))
                      for p in phases])
    if not np.all(np.isfinite(score)) or score.max() <= 0:
        fail("no phase of the UI keeps every bit away from 0 V: the eye is closed")
    ok = score >= 0.5 * score.max()
    if ok.all():
        return float(phases[int(np.argmax(score))])
    start = int(np.argmin(ok))              # a phase outside the opening; runs start after it
    best_len, best_mid, run = 0, 0, 0
    for k in range(1, n_phase + 1):
        idx = (start + k) % n_phase
        if ok[idx]:
            run += 1
            if run > best_len:
                best_len, best_mid = run, (start + k - (run - 1) / 2.0)
        else:
            run = 0
    return float((best_mid % n_phase) * UI_S / n_phase)


def channel_delay_s(t, v_near, v_far):
    """Delay from the near-end to the far-end differential waveform (peak of their
    cross-correlation on a uniform 1 ps grid over the last 100 ns)."""
    grid = np.arange(max(t[0], t[-1] - 100e-9), t[-1], 1e-12)
    a = np.interp(grid, t, v_near) - np.mean(np.interp(grid, t, v_near))
    b = np.interp(grid, t, v_far) - np.mean(np.interp(grid, t, v_far))
    max_lag = 3000
    lags = np.arange(0, max_lag)
    xc = [np.dot(a[:len(a) - k], b[k:]) for k in lags]
    return float(lags[int(np.argmax(xc))]) * 1e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["blocks", "lane", "word", "cal"])
    parser.add_argument("--clock-duty", type=float,
                        default=os.environ.get("LANE_CLOCK_DUTY") or None,
                        help="lane mode: ckin_p's high time as a fraction of the period "
                             "(default: the deck's own 50 %%; or $LANE_CLOCK_DUTY)")
    parser.add_argument("--dcc", choices=["on", "off"], default=os.environ.get("LANE_DCC") or None,
                        help="lane mode: dcc_en high from dcc's settled trims, or low "
                             "(default on; or $LANE_DCC)")
    args = parser.parse_args(argv)
    if args.mode != "lane" and (args.clock_duty is not None or args.dcc is not None):
        parser.error("--clock-duty and --dcc ($LANE_CLOCK_DUTY, $LANE_DCC) are options of the "
                     "lane mode")
    if args.dcc not in (None, "on", "off"):
        parser.error(f"--dcc is on or off, not {args.dcc}")
    if args.clock_duty is not None:
        try:
            clock_top_s(args.clock_duty)
        except ValueError as err:
            parser.error(str(err))
    corner = env("SIGNOFF_CORNER")
    if corner not in CORNERS:
        fail(f"unknown corner {corner}")
    run_dir = os.path.join(env("SIGNOFF_DIR"), args.mode)
    if args.mode == "blocks":
        run_blocks(run_dir, corner)
    elif args.mode == "word":
        run_word(run_dir, corner, subckts_in(env("SIGNOFF_NETLIST")))
    elif args.mode == "cal":
        run_cal(run_dir, corner)
    else:
        run_lane(run_dir, corner, args.clock_duty, args.dcc != "off")
    print_cpu(args.mode)


if __name__ == "__main__":
    main()
