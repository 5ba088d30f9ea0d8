"""Tests of the lane bench script's own measurements and readers."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
import runner  # noqa: E402
from spice_raw import read_raw  # noqa: E402

UI = lane.UI_S


# spice_raw

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """An RC step (1 kohm, 1 pF, tau 1 ns) run in ngspice, written as a binary raw file."""
    d = tmp_path_factory.mktemp("raw")
    (d / ".spiceinit").write_text("set num_threads=1\n")
    (d / "rc.sp").write_text("rc step\nv1 a 0 pwl(0 0 1p 1)\nr1 a b 1k\nc1 b 0 1p\n"
                             ".save v(b) i(v1)\n.tran 10p 5n 0 10p\n.end\n")
    proc = subprocess.run(["ngspice", "-b", "rc.sp", "-r", "rc.raw"], cwd=d,
                          capture_output=True, text=True, timeout=60)  # measured 0.02 s
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return d / "rc.raw"


def test_raw_known_answer(rc_raw):
    v = read_raw(rc_raw)
    assert set(v) == {"time", "v(b)", "i(v1)"}
    vb = np.interp(1e-9, v["time"], v["v(b)"])
    assert vb == pytest.approx(1 - np.exp(-1), abs=0.01)          # 0.632, not 0.865 (tau/2)
    i0 = np.interp(2e-12, v["time"], v["i(v1)"])
    assert i0 < 0                                                  # the source delivers current


def test_raw_truncated_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(ValueError):
        read_raw(cut)


def test_raw_garbled_header_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(ValueError):
        read_raw(bad)


def test_raw_missing_or_not_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        read_raw(tmp_path / "absent.raw")
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        read_raw(text)


# the eye's centre without labels

def nrz(bits, t_first, ui, edge, phase_shift=0.0, n_per_ui=200, amp=0.5):
    """A differential NRZ waveform: bit k in [t_first + k ui, +ui), linear edges of 'edge'."""
    t = np.arange(0, t_first + (len(bits) + 2) * ui, ui / n_per_ui)
    levels = np.where(np.asarray(bits) > 0, amp, -amp)
    v = np.full_like(t, levels[0])
    for k in range(1, len(bits)):
        t_edge = t_first + k * ui + phase_shift
        step = levels[k] - levels[k - 1]
        v += step * np.clip((t - t_edge) / edge + 0.5, 0, 1)
    return t, v


def test_label_free_centre_finds_mid_bit():
    bits = lane.measure.prbs7(127)
    t_first = 2e-9
    t, v = nrz(bits, t_first, UI, edge=60e-12)
    p = lane.label_free_centre_s(t, v, t_first, 120)
    assert p == pytest.approx(UI / 2, abs=UI / 32)                 # not at an edge (0 or UI)


@pytest.mark.parametrize("shift_ui", [0.25, -0.25])
def test_label_free_centre_follows_the_data_both_ways(shift_ui):
    bits = lane.measure.prbs7(127)
    t_first = 2e-9
    t, v = nrz(bits, t_first, UI, edge=60e-12, phase_shift=shift_ui * UI)
    p = lane.label_free_centre_s(t, v, t_first, 120)
    expected = (0.5 + shift_ui) * UI
    assert p == pytest.approx(expected, abs=UI / 32)


def test_label_free_centre_wraps_across_the_ui_boundary():
    bits = lane.measure.prbs7(127)
    t_first = 2e-9
    t, v = nrz(bits, t_first, UI, edge=60e-12, phase_shift=0.45 * UI)
    p = lane.label_free_centre_s(t, v, t_first, 120)
    # the centre sits at 0.95 UI; a distance on the circle of the UI
    d = min(abs(p - 0.95 * UI), UI - abs(p - 0.95 * UI))
    assert d < UI / 32


def test_label_free_centre_dead_output_fails():
    t = np.linspace(0, 60e-9, 10000)
    with pytest.raises(SystemExit):
        lane.label_free_centre_s(t, np.zeros_like(t), 2e-9, 120)


# channel delay

@pytest.mark.parametrize("delay_ps", [250, 500])
def test_channel_delay_known_answer(delay_ps):
    bits = lane.measure.prbs7(300)
    t, near = nrz(bits, 1e-9, UI, edge=60e-12)
    far = np.interp(t - delay_ps * 1e-12, t, near)
    assert lane.channel_delay_s(t, near, far) == pytest.approx(delay_ps * 1e-12, abs=2e-12)


# din timing check

def wclk_wave(t_cap, n_edges, late_s=0.0, vdd=1.2):
    """wclk rising at t_cap + j * 6.667 ns (+ late_s), 50 % duty."""
    t = np.arange(0, t_cap + (n_edges + 1) * 10 * lane.T_CK_S, 2e-12)
    phase = ((t - t_cap - late_s) % (10 * lane.T_CK_S)) / (10 * lane.T_CK_S)
    v = np.where((t >= t_cap + late_s) & (phase < 0.5), vdd, 0.0)
    return t, v


def test_din_margin_known_answer():
    t_cap = lane.first_wclk_rise_s()
    t, v = wclk_wave(t_cap, lane.N_WORDS + 1)
    m = lane.din_capture_margin_s(t, v, t_cap, 1.2)
    # din changes half a word period (3.333 ns) after a capture edge, plus half its edge
    assert m == pytest.approx(5 * lane.T_CK_S - lane.DIN_EDGE_S / 2, abs=5e-12)


def test_din_margin_sees_a_late_wclk():
    t_cap = lane.first_wclk_rise_s()
    t, v = wclk_wave(t_cap, lane.N_WORDS + 1, late_s=3.0e-9)
    assert lane.din_capture_margin_s(t, v, t_cap, 1.2) < 0.5e-9


def test_din_margin_too_few_edges_fails():
    t_cap = lane.first_wclk_rise_s()
    t, v = wclk_wave(t_cap, 3)
    with pytest.raises(SystemExit):
        lane.din_capture_margin_s(t, v, t_cap, 1.2)


def test_first_capture_edge_is_the_first_ck_rise_after_reset():
    # rstn starts rising at 3.95 ns; the clock source rises at 0.1 + k * 0.6667 ns
    assert lane.first_wclk_rise_s() == pytest.approx(0.1e-9 + 6 * lane.T_CK_S, abs=1e-13)


# reading .meas results

def test_parse_meas_known_answer():
    log = ("clkbuf_skew_ps      =  2.630000e+00\n"
           "clkbuf_edge_ps      =  3.610000e+01 from=  1.0e-09 to=  2.0e-09\n"
           "note: clkbuf_delay_ps is not this\n")
    v = runner.parse_meas(log, ["clkbuf_skew_ps", "clkbuf_edge_ps"], "clkbuf")
    assert v == {"clkbuf_skew_ps": pytest.approx(2.63), "clkbuf_edge_ps": pytest.approx(36.1)}


def test_parse_meas_missing_or_failed_fails():
    log = "clkbuf_skew_ps      =  2.630000e+00\nmeasure clkbuf_edge_ps failed!\n"
    with pytest.raises(SystemExit):
        runner.parse_meas(log, ["clkbuf_skew_ps", "clkbuf_edge_ps"], "clkbuf")
    with pytest.raises(SystemExit):
        runner.parse_meas("", ["clkbuf_skew_ps"], "clkbuf")


def test_meas_names_from_a_deck():
    lines = [".meas tran clkbuf_skew_ps param='abs(a-b)*1e12'", "* .meas tran not_this x",
             ".MEASURE ac driver_rl_zre_ohm find vr(x) at=1.5g"]
    assert runner.meas_names(lines) == ["clkbuf_skew_ps", "driver_rl_zre_ohm"]


# slice controls and the word test's pattern

def tied_high(lines, name):
    return [int(l.split()[1][len(name):]) for l in lines
            if l.split()[1].startswith(name) and l.split()[2] == "vddd"]


def slice_map(ku, kd, n):
    both = min(ku, kd)
    return {"en_up": [int(i < ku) for i in range(16)], "en_dn": [int(i < kd) for i in range(16)],
            "sel": [int(both - n <= i < both) for i in range(16)]}


@pytest.mark.parametrize("ku,kd", [(12, 11), (11, 12)])
def test_slice_ties_follow_the_slice_map_leg_by_leg(ku, kd):
    lines = lane.slice_ties(slice_map(ku, kd, 2))
    assert tied_high(lines, "en_up") == list(range(ku))
    assert tied_high(lines, "en_dn") == list(range(kd))
    assert tied_high(lines, "sel") == [9, 10]        # the top 2 of the 11 enabled both ways
    assert len(lines) == 48 and all(l.split()[3] == "1k" for l in lines)


def test_slice_ties_no_post_legs_at_n0():
    assert tied_high(lane.slice_ties(slice_map(11, 11, 0)), "sel") == []


@pytest.mark.parametrize("name, legs", [("sel", [0] * 15), ("en_up", [1] * 15 + [2]),
                                        ("en_dn", None)])
def test_slice_ties_refuse_a_garbled_map(name, legs):
    codes = slice_map(11, 11, 2)
    codes[name] = legs
    with pytest.raises((SystemExit, TypeError)):
        lane.slice_ties(codes)


def test_clamp_n_from_the_smaller_count():
    assert lane.clamp_n(11, 11) == 5
    assert lane.clamp_n(12, 10) == 4 and lane.clamp_n(10, 12) == 4
    assert lane.clamp_n(16, 16) == 7


def test_walking_one_pattern():
    bits = lane.walking_one_bits()
    assert len(bits) == lane.WORD_TEST_WORDS * 20
    assert list(np.flatnonzero(bits)) == [21 * j for j in range(20)]


# deck composition

def test_deck_body_drops_provided_leaves_and_keeps_levels(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include spice/predrv.sp\n.include spice/tx_driver.sp\n"
                    ".include benches/channel.sp\nx1 a b predrv\n")
    body = lane.deck_body(str(deck), {"predrv", "sst_out"})
    assert not any("spice/predrv.sp" in l for l in body)
    assert f".include {os.path.join(ROOT, 'spice/tx_driver.sp')}" in body
    assert f".include {os.path.join(ROOT, 'benches/channel.sp')}" in body
    assert "x1 a b predrv" in body and "title" not in body


# finding the sent bits and composing the gearbox decks

def test_align_to_sent_known_lag_and_a_swapped_pair():
    tx = lane.measure.prbs7(127)
    preamble = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 1, 1, 0, 0])
    sent = np.concatenate([preamble, tx, preamble])
    t_first = 2e-9
    t, v = nrz(sent, t_first, UI, edge=60e-12)
    lag, errors, compared, t_scan = lane.align_to_sent(t, v, tx, t_first)
    assert (lag, errors, compared) == (len(preamble), 0, 127)
    assert t_scan == pytest.approx(t_first + len(preamble) * UI, abs=UI / 32)
    swapped = sent.copy()
    swapped[20:146:2], swapped[21:147:2] = sent[21:147:2], sent[20:146:2].copy()
    t, v = nrz(swapped, t_first, UI, edge=60e-12)
    assert lane.align_to_sent(t, v, tx, t_first)[1] > 10


def test_align_to_sent_too_short_fails():
    tx = lane.measure.prbs7(127)
    t, v = nrz(tx[:60], 2e-9, UI, edge=60e-12)
    with pytest.raises(SystemExit):
        lane.align_to_sent(t, v, tx, 2e-9)


def test_gearbox_deck_order_of_includes(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("* h\n")
    netlist.write_text(".subckt predrv a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    gearbox = os.path.join(ROOT, lane.GEARBOX_NETLIST)
    if not os.path.exists(gearbox):
        pytest.fail("the gearbox netlist is not built (make netlist)")
    text = lane.gearbox_deck(str(tmp_path), "word", "title line", ["vx x 0 1"], {"predrv"})
    lines = text.splitlines()
    assert lines[0] == "title line"
    inc = [l.split()[1] for l in lines if l.startswith(".include")]
    assert inc[:5] == [str(header), str(netlist), os.path.expandvars(lane.STDCELL_SPICE),
                       gearbox, str(tmp_path / "word_stim.sp")]
    assert (tmp_path / "word_stim.sp").read_text() == "vx x 0 1\n"
    assert not any("spice/predrv.sp" in l for l in lines)


# run_parallel

def test_run_parallel_keeps_the_order_of_its_jobs():
    import time
    jobs = [lambda: (time.sleep(0.2), "slow")[1], lambda: "fast", lambda: "third"]
    assert runner.run_parallel(jobs) == ["slow", "fast", "third"]


def test_run_parallel_of_no_jobs_is_empty():
    assert runner.run_parallel([]) == []


def test_run_parallel_fails_when_one_job_fails():
    def bad():
        runner.fail("a deck failed")
    with pytest.raises(SystemExit):
        runner.run_parallel([lambda: 1, bad, lambda: 3])


# calibration decision decks

def test_decision_deck_starts_from_the_cal_on_buffer_s_dc_state():
    """The guess that lets the first time point converge at ss, 1.14 V, -40 C (crossed corners):
    cal_on starts low, so calb is high and calt low."""
    strobes = [(145e-9, 0, 8, 1)]
    lines = lane.decision_deck("nominal", [], strobes, 160e-9)
    assert ".nodeset v(xrep.calb)={vdd} v(xrep.calt)=0" in lines
    assert lines.index(".nodeset v(xrep.calb)={vdd} v(xrep.calt)=0") < next(
        i for i, l in enumerate(lines) if l.startswith(".tran"))


def test_shorted_rcal_is_a_bridge_far_below_any_count_s_drop():
    """1 ohm: 3 mV at the nominal 3 mA, which the solver handles at slow_cold where 1 mohm gave
    no operating point; a count's replica drop is 200 mV or more."""
    lines = lane.decision_deck("shorted", [], [(145e-9, 0, 8, 1)], 160e-9)
    assert "rcal rcal 0 1   ; the board's resistor" in lines
    assert not any(l.startswith("rcal ") for l in lane.decision_deck("open", [], [(145e-9, 0, 8, 1)], 160e-9))


def cal_rep_ports():
    with open(os.path.join(ROOT, "spice", "cal_rep.sp")) as f:
        text = f.read().replace("\n+", " ")
    return next(l for l in text.splitlines() if l.startswith(".subckt cal_rep ")).split()[2:]


def instance(lines, name):
    text = "\n".join(lines).replace("\n+", " ")
    found = [l.split() for l in text.splitlines() if l.split()[:1] == [name]]
    assert len(found) == 1
    return found[0][1:]


@pytest.mark.parametrize("lines", [lane.decision_deck("nominal", [], [(145e-9, 0, 8, 1)], 160e-9),
                                   lane.sample_prefix()], ids=["decision_deck", "sample_prefix"])
def test_replica_instances_follow_cal_rep_s_ports(lines):
    ports = cal_rep_ports()
    nodes = instance(lines, "xrep")
    assert nodes[-1] == "cal_rep" and len(nodes) - 1 == len(ports)
    at = dict(zip(ports, nodes))
    rcal = instance(lines, "xcmp")[0]
    assert at["rcal"] == rcal and at["irc"] != rcal       # cal_cmp senses the pin, not the source
    if "xsrc" in " ".join(lines):
        assert at["irc"] == "irc"                           # the source through its sense
        assert instance(lines, "vsense_rc")[:3] == [instance(lines, "xsrc")[0], "irc", "0"]
        assert at["vdd"] == "vddr"                          # the replica's own supply


def test_decision_deck_reads_the_run_state_after_cal_on_falls():
    strobes = [(145e-9, 0, 8, 1), (288e-9, 0, 4, 0)]
    lines = lane.decision_deck("high", [], strobes, 300e-9)
    tran = next(l for l in lines if l.startswith(".tran"))
    run = [l for l in lines if "_run_ua" in l]
    assert tran == ".tran 0.5n 500.0n 0 10n"                # fall + 100 ns settling + 100 ns window
    assert run == [".meas tran cal_rep_run_ua avg par('-i(vvddr) * 1e6') from=400.0000n to=500.0000n",
                   ".meas tran cal_rcal_run_ua avg par('v(rcal) / 120 * 1e6') from=400.0000n to=500.0000n"]
    lines = lane.decision_deck("open", [], strobes, 300e-9)
    assert [l.split()[2] for l in lines if "_run_ua" in l] == ["cal_rep_run_ua"]
    lines = lane.decision_deck("nominal", [], [(145e-9, 0, 8, 1), (600e-9, 0, 4, 0)], 200e-9)
    assert next(l for l in lines if l.startswith(".tran")) == ".tran 0.5n 605.0n 0 10n"


def level(cal_on):
    return {"cal_on": cal_on}


def test_cal_on_fall_on_the_deck_s_time_axis():
    levels = [(0.0, level(0)), (100e-9, level(1)), (150e-9, level(1)), (2000e-9, level(0)),
              (2100e-9, level(1))]
    assert lane.cal_on_fall_s(levels) == pytest.approx(2000e-9 - (100e-9 - 10e-9 / 3))
    with pytest.raises(ValueError, match="stays high"):
        lane.cal_on_fall_s(levels[:3])
    with pytest.raises(ValueError, match="never rises"):
        lane.cal_on_fall_s([(0.0, level(0)), (1e-6, level(0))])


# judging a calibration

V_RCAL = 0.300


def drops():
    """Replica drops, V: near V(rcal) at count 11 in mode 0 and count 10 in mode 1 (1.5 mV), and
    2.5 mV or more away at every other trial; the modes differ at 10 and 11."""
    drop = np.full((2, 17), 0.5)
    drop[:, 8] = 0.400
    drop[0, 10], drop[0, 11] = 0.3050, 0.2985
    drop[1, 10], drop[1, 11] = 0.3015, 0.2950
    return drop


# (mode, count, model's cmp, cmp read on transistors as a share of vdd)
TRIALS = [(0, 8, 1, 0.998), (0, 10, 1, 0.999), (0, 11, 0, 0.997),
          (1, 8, 1, 0.999), (1, 10, 1, 0.001), (1, 11, 0, 0.998)]


def decision_log(trials=TRIALS, rcal_run_ua=0.0412, rep_run_ua=0.35):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
    lines += [f"cal_dec_{j:<14d}=  {share:.6e}" for j, (_, _, _, share) in enumerate(trials)]
    lines.append(f"cal_rcal_v          =  {V_RCAL:.6e}")
    lines.append(f"cal_rep_run_ua      =  {rep_run_ua:.6e} from=  3.3e-07 to=  3.5e-07")
    if rcal_run_ua is not None:
        lines.append(f"cal_rcal_run_ua     =  {rcal_run_ua:.6e} from=  3.3e-07 to=  3.5e-07")
    return "\n".join(lines) + "\n"


def strobes(trials=TRIALS):
    return [(145e-9 * (j + 1), mode, count, model) for j, (mode, count, model, _) in enumerate(trials)]


def test_judge_case_counts_near_decisions_apart_and_one_error():
    """Near: mode 0 count 11 (-1.5 mV, read 1 against the model's 0, not judged) and mode 1
    count 10 (+1.5 mV, read 0 against 1, not judged). Judged: four; mode 1 count 11 (-5 mV)
    reads 1 against the model's 0, the one error."""
    r = lane.judge_case(decision_log(), strobes(), drops(), V_RCAL, True)
    assert (r["decisions"], r["near"], r["errors"]) == (4, 2, 1)
    assert r["seen"] == {(0, 8, 1), (0, 10, 1), (0, 11, 0), (1, 8, 1), (1, 10, 1), (1, 11, 0)}
    assert r["v_rcal"] == pytest.approx(V_RCAL)
    assert r["rcal_run_ua"] == pytest.approx(0.0412) and r["rep_run_ua"] == pytest.approx(0.35)


@pytest.mark.parametrize("mode", [0, 1])
def test_judge_case_band_edges_in_each_mode(mode):
    """2.5 mV from V(rcal) is judged in either mode, 1.5 mV is not, on either side."""
    drop = np.full((2, 17), 0.5)
    drop[mode, 9], drop[mode, 10] = V_RCAL + 0.0025, V_RCAL - 0.0025
    drop[mode, 11], drop[mode, 12] = V_RCAL + 0.0015, V_RCAL - 0.0015
    drop[1 - mode, 9:13] = V_RCAL + 0.0015                  # the other mode's drops are near
    trials = [(mode, 9, 1, 0.001), (mode, 10, 0, 0.999), (mode, 11, 1, 0.999), (mode, 12, 0, 0.001)]
    r = lane.judge_case(decision_log(trials), strobes(trials), drop, V_RCAL, True)
    assert (r["decisions"], r["near"], r["errors"]) == (2, 2, 2)
    right = [(m, k, b, 0.999 if b else 0.001) for m, k, b, _ in trials]
    r = lane.judge_case(decision_log(right), strobes(right), drop, V_RCAL, True)
    assert (r["decisions"], r["near"], r["errors"]) == (2, 2, 0)


def test_judge_case_without_a_resistor_reads_no_rcal_current():
    r = lane.judge_case(decision_log(rcal_run_ua=None), strobes(), drops(), V_RCAL, False)
    assert r["rcal_run_ua"] is None
    with pytest.raises(ValueError, match="cal_rcal_run_ua is missing"):
        lane.judge_case(decision_log(rcal_run_ua=None), strobes(), drops(), V_RCAL, True)


def test_judge_case_missing_garbled_or_unresolved_decision_fails():
    log = decision_log()
    with pytest.raises(ValueError, match="decision 2 .*missing"):
        lane.judge_case(log.replace("cal_dec_2 ", "cal_dex_2 "), strobes(), drops(), V_RCAL, True)
    garbled = "\n".join(l.replace("e-03", "e-0x") if l.startswith("cal_dec_4 ") else l
                        for l in log.splitlines())
    with pytest.raises(ValueError, match="decision 4 .*not a number"):
        lane.judge_case(garbled, strobes(), drops(), V_RCAL, True)
    with pytest.raises(ValueError, match="decision 1 .*unresolved"):
        lane.judge_case(decision_log([TRIALS[0], (0, 10, 1, 0.5)] + TRIALS[2:]), strobes(), drops(),
                        V_RCAL, True)
    with pytest.raises(ValueError, match="cal_rep_run_ua"):
        lane.judge_case(log.replace("cal_rep_run_ua ", "cal_rep_run "), strobes(), drops(), V_RCAL, True)


def case_result(cal_fail, decisions=4, near=1, errors=0, rcal_run_ua=0.04, rep_run_ua=0.3):
    return {"codes": {"cal_fail": cal_fail}, "decisions": decisions, "near": near,
            "errors": errors, "rcal_run_ua": rcal_run_ua, "rep_run_ua": rep_run_ua}


def results(open_flagged=True, shorted_flagged=True):
    return {"nominal": case_result(False, errors=1), "high": case_result(False, near=0),
            "low": case_result(False), "open": case_result(open_flagged, rcal_run_ua=None),
            "shorted": case_result(shorted_flagged)}


def test_cal_totals_sum_the_cases():
    t = lane.cal_totals(results())
    assert (t["decisions"], t["near"], t["errors"], t["unflagged"]) == (20, 4, 1, 0)


@pytest.mark.parametrize("open_flagged, shorted_flagged, unflagged",
                         [(False, True, 1), (True, False, 1), (False, False, 2)])
def test_cal_totals_count_an_open_or_shorted_rcal_left_unflagged(open_flagged, shorted_flagged,
                                                                 unflagged):
    assert lane.cal_totals(results(open_flagged, shorted_flagged))["unflagged"] == unflagged


def test_cal_totals_a_good_case_that_fails_is_not_unflagged():
    r = results()
    r["nominal"]["codes"]["cal_fail"] = True
    assert lane.cal_totals(r)["unflagged"] == 0


@pytest.mark.parametrize("worst", ["nominal", "shorted"])
def test_cal_totals_take_the_largest_run_currents_in_either_order(worst):
    r = results()
    r[worst]["rcal_run_ua"] = 2.5
    r[worst]["rep_run_ua"] = 0.9
    t = lane.cal_totals(r)
    assert t["rcal_run_ua"] == pytest.approx(2.5) and t["rep_run_ua"] == pytest.approx(0.9)


def test_cal_totals_missing_case_fails():
    r = results()
    del r["shorted"]
    with pytest.raises(ValueError, match="shorted"):
        lane.cal_totals(r)


def test_search_must_try_both_sides_of_its_answer():
    codes = {"found_down": 11, "found_up": 12}
    seen = {(0, 8, 1), (0, 12, 0), (0, 10, 1), (0, 11, 0), (1, 8, 1), (1, 12, 0), (1, 11, 1)}
    lane.check_both_sides(codes, seen)
    with pytest.raises(ValueError, match="mode 1"):
        lane.check_both_sides(codes, seen - {(1, 11, 1)})
    with pytest.raises(ValueError, match="mode 0"):
        lane.check_both_sides(codes, seen - {(0, 11, 0)})
    with pytest.raises(ValueError, match="mode 0"):
        lane.check_both_sides({"found_down": 12, "found_up": 12}, seen)


# the bench pins' currents in run state

def test_decision_deck_senses_each_bench_pin_as_a_calibration_drives_it():
    """The sink pulls current out of ical_up, the sources push it into ical_dn and irc: each
    0 V source reads that direction as positive, between the source's node and the replica's
    pin, and its mean is read in the run window of the replica's supply current."""
    lines = lane.decision_deck("high", [], [(145e-9, 0, 8, 1), (288e-9, 0, 4, 0)], 300e-9)
    up, down, rc = instance(lines, "xsrc")[1], instance(lines, "xsrc")[2], instance(lines, "xsrc")[0]
    at = dict(zip(cal_rep_ports(), instance(lines, "xrep")))
    assert instance(lines, "vsense_up")[:3] == [at["ical_up"], up, "0"]
    assert instance(lines, "vsense_dn")[:3] == [down, at["ical_dn"], "0"]
    assert instance(lines, "vsense_rc")[:3] == [rc, at["irc"], "0"]
    assert len({up, down, rc, at["ical_up"], at["ical_dn"], at["irc"]}) == 6
    window = "from=400.0000n to=500.0000n"
    for pin, source in (("ical_up", "vsense_up"), ("ical_dn", "vsense_dn"), ("irc", "vsense_rc")):
        assert f".meas tran cal_rep_run_{pin}_ua avg par('i({source}) * 1e6') {window}" in lines
    lines = lane.decision_deck("open", [], [(145e-9, 0, 8, 1)], 300e-9)
    assert sum(l.startswith(".meas tran cal_rep_run_") for l in lines) == 4


def run_log(supply=0.35, ical_up=0.012, ical_dn=-0.021, irc=0.004):
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for name, value in (("cal_rep_run_ua", supply), ("cal_rep_run_ical_up_ua", ical_up),
                        ("cal_rep_run_ical_dn_ua", ical_dn), ("cal_rep_run_irc_ua", irc)):
        lines.append(f"{name:<20}=  {value:.6e} from=  3.3e-07 to=  3.5e-07")
    return "\n".join(lines) + "\n"


def test_run_currents_known_answer_each_part_apart():
    r = lane.run_currents(run_log())
    assert r == pytest.approx({"supply": 0.35, "ical_up": 0.012, "ical_dn": -0.021, "irc": 0.004})


def test_run_currents_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError, match="cal_rep_run_ical_dn_ua is missing"):
        lane.run_currents(run_log().replace("cal_rep_run_ical_dn_ua", "cal_rep_run_ical_dx_ua"))
    with pytest.raises(ValueError, match="cal_rep_run_irc_ua is not a number"):
        lane.run_currents(run_log().replace("4.000000e-03", "4.0000x0e-03"))
    with pytest.raises(ValueError, match="cal_rep_run_ua is missing"):
        lane.run_currents("")


@pytest.mark.parametrize("worst", [0, 4])
@pytest.mark.parametrize("part, value", [("supply", 0.9), ("ical_up", 5992.0),
                                         ("ical_dn", 6004.0), ("irc", -2.5)])
def test_run_current_totals_take_the_largest_magnitude_in_either_order(worst, part, value):
    """One case, first or last, with one part far above the rest: that part's total and the
    largest are its value; a part that flows backwards keeps its sign and counts by magnitude."""
    runs = [{"supply": 0.3, "ical_up": 0.01, "ical_dn": 0.02, "irc": -0.004} for _ in range(5)]
    runs[worst] = dict(runs[worst], **{part: value})
    t = lane.run_current_totals(runs)
    assert t[part] == pytest.approx(value)
    assert t["largest"] == pytest.approx(abs(value))
    for other in {"supply", "ical_up", "ical_dn", "irc"} - {part}:
        assert t[other] == pytest.approx(runs[1 if worst == 0 else 0][other])


def test_run_current_totals_of_nothing_or_a_part_missing_fails():
    with pytest.raises(ValueError, match="no calibration"):
        lane.run_current_totals([])
    with pytest.raises(ValueError, match="irc"):
        lane.run_current_totals([{"supply": 0.3, "ical_up": 0.01, "ical_dn": 0.02}])


# the stretch row's figure beside the PRBS7 width

@pytest.mark.parametrize("best", [0, 2])
def test_statistical_width_figures_print_each_n_and_the_best_n_s_beside_its_prbs7_width(best):
    eyes = {0: (0.60, 0.91), 1: (0.64, 0.94), 2: (0.55, 0.88)}
    widths = {0: 0.71, 1: 0.78, 2: 0.83}
    figures = lane.statistical_width_figures(eyes, widths, best, "9db")
    assert figures[:6] == [("model_eye_n0_9db_ui", 0.91), ("model_eye_1e12_n0_9db_ui", 0.71),
                           ("model_eye_n1_9db_ui", 0.94), ("model_eye_1e12_n1_9db_ui", 0.78),
                           ("model_eye_n2_9db_ui", 0.88), ("model_eye_1e12_n2_9db_ui", 0.83)]
    assert figures[6:] == [("model_eye_width_1e12_ui", widths[best]),
                           ("model_eye_width_9db_ui", eyes[best][1])]


def test_statistical_width_figures_refuse_unmatched_settings():
    eyes = {0: (0.60, 0.91), 1: (0.64, 0.94)}
    with pytest.raises(ValueError):
        lane.statistical_width_figures(eyes, {0: 0.71}, 0, "9db")
    with pytest.raises(ValueError):
        lane.statistical_width_figures(eyes, {0: 0.71, 1: 0.78}, 2, "9db")


# dcc in the lane deck

def test_dcc_lines_write_the_settled_trims_as_the_start_in_either_order():
    for trims in ((0.717482, 0.719827), (0.719827, 0.717482)):
        lines = lane.dcc_lines(trims, 1.2)
        ic = [l for l in lines if l.startswith(".ic")]
        assert ic == [f".ic v(xlane.trim_p)={trims[0]:.6f} v(xlane.trim_n)={trims[1]:.6f}"]
        assert "rtdcc_en dcc_en vddd 1k" in lines              # high through 1 kohm


def test_dcc_lines_off_hold_dcc_en_low_with_no_start():
    lines = lane.dcc_lines(None, 1.2)
    assert "rtdcc_en dcc_en 0 1k" in lines
    assert not any(l.startswith(".ic") for l in lines)


@pytest.mark.parametrize("trims", [(0.72,), (0.72, float("nan")), (-0.1, 0.72), (0.72, 1.3),
                                   ("0.72", 0.72)])
def test_dcc_lines_refuse_garbled_trims(trims):
    with pytest.raises(ValueError):
        lane.dcc_lines(trims, 1.2)


def start_log(nodes, ramp=False):
    lines = ["Circuit: sst-tx lane at tt", ""]
    if ramp:
        lines.append("Transient op started")
    lines += ["Initial Transient Solution", "--------------------------", "",
              "Node                                   Voltage",
              "----                                   -------"]
    lines += [f"{name:<38s}{value:>8g}" for name, value in nodes.items()]
    lines += ["", "No. of Data Rows : 1234"]
    return "\n".join(lines) + "\n"


def start_nodes(trim_p=0.717482, trim_n=0.719827, vdd=1.2):
    nodes = {node: vdd for node in lane.SUPPLY_NODES}
    nodes.update({"xlane.xclk.xp": 0.588539, "xlane.trim_p": trim_p, "xlane.trim_n": trim_n,
                  "vckp#branch": -0.0042})
    return nodes


def test_initial_solution_reads_the_table():
    nodes = lane.initial_solution(start_log(start_nodes()))
    assert nodes["xlane.trim_p"] == pytest.approx(0.717482)
    assert nodes["vddk"] == pytest.approx(1.2)
    with pytest.raises(ValueError):
        lane.initial_solution("Circuit: x\nNo. of Data Rows : 12\n")


def test_check_dcc_start_takes_the_ic_and_full_supply():
    lane.check_dcc_start(start_log(start_nodes()), (0.717482, 0.719827), 1.2)
    # swapped trims, a trim left where the op put it, a supply not at vdd
    with pytest.raises(ValueError, match="trim_p"):
        lane.check_dcc_start(start_log(start_nodes()), (0.719827, 0.717482), 1.2)
    with pytest.raises(ValueError, match="trim_n"):
        lane.check_dcc_start(start_log(start_nodes(trim_n=0.75)), (0.717482, 0.719827), 1.2)
    nodes = start_nodes()
    nodes["vddk"] = 0.6
    with pytest.raises(ValueError, match="vddk"):
        lane.check_dcc_start(start_log(nodes), (0.717482, 0.719827), 1.2)


def test_check_dcc_start_fails_on_a_ramp_or_a_missing_node():
    with pytest.raises(ValueError, match="ramped"):
        lane.check_dcc_start(start_log(start_nodes(), ramp=True), (0.717482, 0.719827), 1.2)
    nodes = start_nodes()
    del nodes["xlane.trim_n"]
    with pytest.raises(ValueError, match="trim_n"):
        lane.check_dcc_start(start_log(nodes), (0.717482, 0.719827), 1.2)
    del nodes["vddk"]
    with pytest.raises(ValueError, match="vddk"):
        lane.check_dcc_start(start_log(nodes), None, 1.2)


def test_check_dcc_start_off_wants_both_trims_on_the_midpoint():
    lane.check_dcc_start(start_log(start_nodes(0.7402, 0.7403)), None, 1.2)
    with pytest.raises(ValueError, match="apart"):
        lane.check_dcc_start(start_log(start_nodes(0.7402, 0.7452)), None, 1.2)


def supply_vectors(currents_a, t_stop=60e-9, n=6001):
    t = np.linspace(0, t_stop, n)
    vec = {"time": t}
    for name, amps in currents_a.items():
        vec[name] = np.full_like(t, amps)
    return vec


CURRENTS_A = {"i(vddd)": -1e-3, "i(vddc)": -2e-3, "i(vddp)": -3e-3, "i(vddtx)": -4e-3,
              "i(vddk)": -100e-6}


def test_energy_parts_known_answer_dcc_apart():
    # a source delivers negative current; the window is the 127 bits, so E/bit = vdd |I| UI
    t0 = 10e-9
    parts = lane.energy_parts(supply_vectors(CURRENTS_A), 1.2, t0, t0 + lane.COMPARED_BITS * UI)
    assert list(parts) == ["gearbox", "clock_data", "predrivers", "driver", "dcc"]
    assert parts["dcc"] == pytest.approx(1.2 * 100e-6 * UI * 1e12, rel=1e-6)       # 0.040 pJ
    for part, amps in zip(parts, CURRENTS_A.values()):
        assert parts[part] == pytest.approx(1.2 * -amps * UI * 1e12, rel=1e-6)


def test_energy_parts_missing_or_wrong_sign_dcc_supply_fails():
    t0 = 10e-9
    vec = supply_vectors({k: v for k, v in CURRENTS_A.items() if k != "i(vddk)"})
    with pytest.raises(ValueError, match="vddk"):
        lane.energy_parts(vec, 1.2, t0, t0 + lane.COMPARED_BITS * UI)
    vec = supply_vectors(dict(CURRENTS_A, **{"i(vddk)": 100e-6}))
    with pytest.raises(ValueError):
        lane.energy_parts(vec, 1.2, t0, t0 + lane.COMPARED_BITS * UI)


def test_trim_drift_from_the_start_over_the_window_only():
    t = np.linspace(0, 80e-9, 8001)
    # a 40 mV kick that has decayed to 2 mV by the window, which starts at 30 ns
    control = 0.040 * np.exp(-t / 8e-9) * (t > 1e-9) + 0.002 * np.sin(2 * np.pi * 1.5e9 * t)
    vec = {"time": t, lane.TRIM_P: 0.72 + control / 2, lane.TRIM_N: 0.72 - control / 2}
    drift = lane.trim_drift_v(vec, 30e-9, 72e-9)
    assert drift == pytest.approx(0.040 * np.exp(-30 / 8) + 0.002, abs=2e-4)
    with pytest.raises(ValueError):
        lane.trim_drift_v(vec, 30e-9, 90e-9)


def crossing_high_s(line):
    """ckin_p's time above 0.9 V (the middle of its edges) from a pulse source line."""
    args = line.split("(")[1].split(")")[0].split()
    seconds = [float(a.rstrip("p")) * 1e-12 for a in args[2:]]
    _, rise, fall, top, _ = seconds
    return rise / 2 + top + fall / 2


def lane_deck_lines():
    with open(os.path.join(ROOT, "benches", "lane.sp")) as f:
        return f.read().splitlines()


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_clock_at_duty_sets_the_high_time_at_the_crossings(duty):
    lines = lane.clock_at_duty(lane_deck_lines(), duty)
    vckp = [l for l in lines if l.startswith("vckp")][0]
    vckn = [l for l in lines if l.startswith("vckn")][0]
    assert crossing_high_s(vckp) == pytest.approx(duty * lane.T_CK_S, abs=0.01e-12)
    assert crossing_high_s(vckn) == pytest.approx(duty * lane.T_CK_S, abs=0.01e-12)  # ckin_n low
    assert "pulse(0.7 1.1 " in vckp and "pulse(1.1 0.7 " in vckn
    assert len(lines) == len(lane_deck_lines())


def test_the_deck_s_own_clock_is_the_50_percent_one():
    own = [l for l in lane_deck_lines() if l.startswith("vck")]
    assert [crossing_high_s(l) for l in own] == pytest.approx([lane.T_CK_S / 2] * 2, abs=0.01e-12)


def test_clock_at_duty_refuses_an_impossible_duty_or_a_missing_source():
    with pytest.raises(ValueError):
        lane.clock_at_duty(lane_deck_lines(), 0.14)
    with pytest.raises(ValueError):
        lane.clock_at_duty(lane_deck_lines(), 0.86)
    with pytest.raises(ValueError, match="vckn"):
        lane.clock_at_duty([l for l in lane_deck_lines() if not l.startswith("vckn")], 0.45)


def test_lane_options_reach_the_lane_mode_and_default_to_the_ci_path(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(lane, "run_lane", lambda *args: calls.append(args))
    monkeypatch.setattr(runner, "print_cpu", lambda bench: None)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("LANE_CLOCK_DUTY", raising=False)
    monkeypatch.delenv("LANE_DCC", raising=False)
    lane.main(["lane"])
    lane.main(["lane", "--clock-duty", "0.45", "--dcc", "off"])
    monkeypatch.setenv("LANE_CLOCK_DUTY", "0.55")
    monkeypatch.setenv("LANE_DCC", "on")
    lane.main(["lane"])
    run_dir = str(tmp_path / "lane")
    assert calls == [(run_dir, "slow", None, True), (run_dir, "slow", 0.45, False),
                     (run_dir, "slow", 0.55, True)]


def test_lane_options_belong_to_the_lane_mode(monkeypatch):
    monkeypatch.delenv("LANE_CLOCK_DUTY", raising=False)
    monkeypatch.delenv("LANE_DCC", raising=False)
    with pytest.raises(SystemExit):
        lane.main(["blocks", "--dcc", "off"])
    monkeypatch.setenv("LANE_DCC", "off")
    with pytest.raises(SystemExit):
        lane.main(["word"])
    with pytest.raises(SystemExit):
        lane.main(["lane", "--dcc", "maybe"])
    monkeypatch.setenv("LANE_DCC", "maybe")
    with pytest.raises(SystemExit):
        lane.main(["lane"])
    monkeypatch.delenv("LANE_DCC")
    with pytest.raises(SystemExit):
        lane.main(["lane", "--clock-duty", "0.9"])
    monkeypatch.setenv("LANE_CLOCK_DUTY", "45%")
    with pytest.raises(SystemExit):
        lane.main(["lane"])
