"""The lane's one bench script (architecture, Verification map), in three modes:

    python3 benches/lane.py blocks    the leaf benches and the driver's near-end figures
    python3 benches/lane.py lane      the corner's whole transistor deck: PRBS7 through pads and
                                      channel, bits compared at the far-end pad, eye, energy
    python3 benches/lane.py word      the serialising path alone, din to dm, with a one walking
                                      through the 20 positions of successive words (review R1)

signoff runs it once a corner (and once a mismatch sample) with SIGNOFF_HEADER (the corner's
models), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (this run's folder) set. Figures are
printed as `name = number`; everything else it prints starts with 'lane.py:' and holds no '='.
Any simulation error, failed .meas or unreadable result ends the run with a non-zero exit.

Until tx_logic exists, the slice controls are static levels: Ku = Kd = 11 at every corner and
N = 2 post legs (SLICE_CODES). They stand in for the codes the logic will find on the model.
"""

import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from spice_raw import read_raw  # noqa: E402

UI_S = 1.0 / 3e9
T_CK_S = 2 * UI_S
WORD_BITS = 20
STDCELL_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GEARBOX_NETLIST = "build/rtl/tx_gearbox.sp"

# ngspice's start-up file for every run: one thread, and the kit's compiled device models
# (the MOS, the resistor and the varactor models, as the kit's own start-up file loads them).
KIT_OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {os.path.expandvars(KIT_OSDI)}/{name}.osdi\n"
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))

# Static slice codes (Ku, Kd, N) per corner: stand-ins for the logic's codes (see docstring).
SLICE_CODES = {"tt": (11, 11, 2), "slow": (11, 11, 2), "fast": (11, 11, 2)}

# Leaf benches run by the blocks mode, in order (each a plain deck in benches/).
LEAF_DECKS = ["clkbuf", "div5", "ser5", "rtm_mux", "predrv", "sst_leg",
              "driver_zout", "driver_rl", "driver_deemph"]

# The lane's stimulus (architecture, Channel and bench).
RST_RELEASE_S = 3.95e-9         # rstn starts rising here (100 ps edge), mid ck low phase
N_WORDS = 10                    # 3 words fill the pipeline, then 7 words = 140 bits of PRBS7
FIRST_COMPARED_BIT = 3 * WORD_BITS
COMPARED_BITS = 127             # one whole PRBS7 period, compared bit by bit
DIN_EDGE_S = 100e-12
SOURCE_OHM = 50
# .tran step, which is also ngspice's largest step; edges get smaller steps from its error
# control. 20 ps against 5 ps: see the design notes (Lane run time) for the comparison.
TRAN_STEP_S = 20e-12


def say(text):
    print(f"lane.py: {text}".replace("=", ":"), file=sys.stderr)


def fail(text):
    say(f"FAILED: {text}")
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"environment variable {name} is not set (run under signoff)")
    return value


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


def meas_names(lines):
    names = []
    for line in lines:
        m = re.match(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", line, re.I)
        if m:
            names.append(m.group(1).lower())
    return names


def run_ngspice(run_dir, name, deck_text, raw=False):
    """Runs one deck in run_dir (one thread) and returns its log text; fails on any error."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    cmd = ["ngspice", "-b", deck]
    if raw:
        cmd += ["-r", os.path.join(run_dir, f"{name}.raw")]
    log_path = os.path.join(run_dir, f"{name}.log")
    with open(log_path, "w") as f:
        proc = subprocess.run(cmd, cwd=run_dir, stdout=f, stderr=subprocess.STDOUT, text=True)
    with open(log_path) as f:
        log = f.read()
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|\bfailed\b|singular matrix|timestep too small|aborted", l, re.I)
           and not re.search(r"warning", l, re.I)]
    if proc.returncode != 0 or bad:
        fail(f"ngspice on {name} (exit {proc.returncode}): {' | '.join(bad[:5]) or 'see ' + name + '.log'}")
    return log


def parse_meas(log, names, deck_name):
    """The value of each named .meas in an ngspice log; a missing or failed one fails."""
    values = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\b", line.strip(), re.I)
        if m and m.group(1).lower() in names:
            values[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n not in values]
    if missing:
        fail(f"{deck_name}: .meas without a value: {', '.join(missing)}")
    for n, v in values.items():
        if not np.isfinite(v):
            fail(f"{deck_name}: {n} is not finite")
    return values


def figure(name, value):
    if not np.isfinite(value):
        fail(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}")


def header_lines():
    return [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]


# --- blocks -------------------------------------------------------------------------------

def run_blocks(run_dir, corner):
    ku, kd, _ = SLICE_CODES[corner]
    provided = subckts_in(env("SIGNOFF_NETLIST"))
    meas = {}
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if seed:
        # A mismatch sample serves the one row with samples (zout_mismatch): only the impedance
        # deck runs; the other leaf benches and driver figures are judged on the nominal runs.
        say(f"mismatch sample with seed {seed}: the impedance deck alone runs")
        decks = ["driver_zout"]
    else:
        decks = LEAF_DECKS
    for name in decks:
        path = os.path.join(ROOT, "benches", f"{name}.sp")
        if not os.path.exists(path):
            fail(f"bench deck benches/{name}.sp is missing")
        body = deck_body(path, provided)
        names = meas_names(body)
        if not names:
            fail(f"benches/{name}.sp has no .meas")
        text = "\n".join([f"sst-tx leaf bench {name} at {corner}"] + header_lines() + body) + "\n"
        log = run_ngspice(os.path.join(run_dir, name), name, text)
        values = parse_meas(log, names, name)
        for n in names:
            figure(n, values[n])
        meas.update(values)
    if seed:
        for z in measure.zout_figures(meas):
            figure("zout_ohm", z)
        return
    driver = measure.driver_figures(meas, ku, kd)
    for z in driver["zout_ohm"]:
        figure("zout_ohm", z)
    figure("return_loss_db", driver["return_loss_db"])
    figure("deemph_max_db", driver["deemph_max_db"])
    for e in driver["deemph_error_db"]:
        figure("deemph_error_db", e)
    say(f"blocks at {corner}: slice codes Ku {ku}, Kd {kd} (static stand-ins for the logic's counts)")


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


# --- word test (design review R1) --------------------------------------------------------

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


# --- lane ---------------------------------------------------------------------------------

def slice_ties(ku, kd, n):
    """Static slice controls: thermometer enables from leg 0; the top n legs of those enabled
    in both directions are post legs (architecture, Counts and codes). Tied through 1 kohm to
    vddd or ground, standing in for the static outputs of the logic's slice map."""
    lines = []
    both = min(ku, kd)
    for i in range(16):
        lines.append(f"rtu{i} en_up{i} {'vddd' if i < ku else '0'} 1k")
        lines.append(f"rtd{i} en_dn{i} {'vddd' if i < kd else '0'} 1k")
        lines.append(f"rts{i} sel{i} {'vddd' if both - n <= i < both else '0'} 1k")
    return lines


def rstn_source(vdd):
    """rstn from a PWL source through 50 ohm with a 100 ps edge, released mid ck low phase."""
    return [f"vrst rstn_src 0 pwl(0 0 {RST_RELEASE_S * 1e12:.1f}p 0 "
            f"{(RST_RELEASE_S + 100e-12) * 1e12:.1f}p {vdd})",
            f"rrst rstn_src rstn {SOURCE_OHM}"]


def first_wclk_rise_s():
    """The ck300 edge that first raises wclk after reset (div5's header gives the ck rising edge
    of the first ck300 rise after rstn; the gearbox raises wclk on the first ck300 edge)."""
    first_ck_rise_after_release = np.ceil((RST_RELEASE_S - 100e-12) / T_CK_S) * T_CK_S + 100e-12
    return first_ck_rise_after_release + (DIV5_FIRST_CK300_EDGE - 1) * T_CK_S


# The ck rising edge (counted from 1 after rstn rises) that brings div5's first ck300 rise.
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


def run_lane(run_dir, corner):
    ku, kd, n = SLICE_CODES[corner]
    vdd = float(env("SIGNOFF_VDD"))
    bits = measure.prbs7(N_WORDS * WORD_BITS)
    t_cap = first_wclk_rise_s()
    t_stop = t_cap + N_WORDS * 10 * T_CK_S + 40 * UI_S
    stim = ["* stimulus of this run, written by benches/lane.py"]
    stim += rstn_source(vdd)
    stim += din_sources(bits, t_cap, vdd, N_WORDS)
    stim.append(f"* slice codes: Ku {ku}, Kd {kd}, N {n} (static stand-ins for the logic's codes)")
    stim += slice_ties(ku, kd, n)
    stim.append(f".tran {TRAN_STEP_S * 1e12:.0f}p {t_stop * 1e12:.0f}p")
    text = gearbox_deck(run_dir, "lane", f"sst-tx lane at {corner}", stim,
                        subckts_in(env("SIGNOFF_NETLIST")))
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_ngspice(run_dir, "lane", text, raw=True)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    vec = read_raw(os.path.join(run_dir, "lane.raw"))
    for key in ("time", "v(farp)", "v(farn)", "v(padp)", "v(padn)", "v(wclk)",
                "i(vddd)", "i(vddc)", "i(vddp)", "i(vddtx)"):
        if key not in vec:
            fail(f"lane.raw lacks {key}")
    t = vec["time"]
    v_far = vec["v(farp)"] - vec["v(farn)"]
    v_near = vec["v(padp)"] - vec["v(padn)"]

    # din must change midway between wclk's rising edges: check it from the waveform.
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

    # Energy: the IP's four supplies over the 127 UI in which the compared bits left the pads.
    delay_s = channel_delay_s(t, v_near, v_far)
    t0 = t_first - delay_s
    t1 = t0 + COMPARED_BITS * UI_S
    parts = {}
    for part, src in (("gearbox", "i(vddd)"), ("clock_data", "i(vddc)"),
                      ("predrivers", "i(vddp)"), ("driver", "i(vddtx)")):
        parts[part] = measure.energy_pj_per_bit(t, -vdd * vec[src], t0, t1, COMPARED_BITS)
        figure(f"energy_{part}_pj_per_bit", parts[part])
    figure("energy_pj_per_bit", sum(parts.values()))
    figure("lane_sim_cpu_s", cpu_s)
    say(f"lane at {corner}: Ku {ku}, Kd {kd}, N {n} (static stand-ins); energy counts the gearbox "
        "cells, clock buffer, divider, serialisers, retiming, muxes, pre-drivers and SST legs "
        "(the rest of tx_logic is not built)")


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


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane", "word"):
        print("usage: python3 benches/lane.py blocks|lane|word", file=sys.stderr)
        sys.exit(2)
    corner = env("SIGNOFF_CORNER")
    if corner not in SLICE_CODES:
        fail(f"no slice codes for corner {corner}")
    run_dir = os.path.join(env("SIGNOFF_DIR"), sys.argv[1])
    if sys.argv[1] == "blocks":
        run_blocks(run_dir, corner)
    elif sys.argv[1] == "word":
        run_word(run_dir, corner, subckts_in(env("SIGNOFF_NETLIST")))
    else:
        run_lane(run_dir, corner)


if __name__ == "__main__":
    main()
