"""Tests of benches/cal.py: known answers, swapped signs, worst cases in both orders, bad input."""

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cal  # noqa: E402

STAIR = [-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0]


def shares(trip_mv, diffs=STAIR):
    return [1.0 if d > trip_mv else 0.0 for d in diffs]


def cmp_log(trip0_mv=-0.375, trip1_mv=0.625, settled=None, az=None):
    """A cal_cmp log as ngspice prints it: a rail decision and a staircase in each mode."""
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
             "cal_cmp_phi1_ns     =  5.33333e+01", "cal_cmp_phi2_ns     =  8.00000e+01",
             "cal_cmp_az_step_ns  =  1.11111e+00"]
    j = 0
    for mode, trip in ((0, trip0_mv), (1, trip1_mv)):
        for d in [900.0] + STAIR:
            share = 1.0 if d > trip else 0.0
            ns = settled.get((mode, d), 78.0) if settled else 78.0
            lines += [f"cal_cmp_mode_{j}       =  {mode}", f"cal_cmp_diff_mv_{j}=  {d:.4f}",
                      f"cal_cmp_dec_{j}        =  {share:.6e}",
                      f"cal_cmp_settled_s_{j}=   {ns * 1e-9:.6e} from=  1.0e-07 to=  1.8e-07",
                      f"cal_cmp_settled_ns_{j}=  {ns:.6e}"]
            j += 1
    for mode in (0, 1):
        samples = az[mode] if az else [0.5236] * 48
        lines += [f"cal_cmp_az_m{mode}_{i}    =  {v:.7e}" for i, v in enumerate(samples)]
    lines.append("cal_cmp_idle_ua     =  8.9e-03")
    return "\n".join(lines) + "\n"


def rep_log(leg_ohm=550.0, v_rcal=0.2999):
    lines = [f"cal_rep_drop_dn_k{k} =  {0.006 * leg_ohm / (k + 0.5):.6e}" for k in range(17)]
    lines += [f"cal_rep_drop_up_k{k}=  {0.006 * 1.01 * leg_ohm / (k + 0.5):.6e}" for k in range(17)]
    lines.append(f"cal_rep_vrcal       =  {v_rcal:.6e}")
    return "\n".join(lines) + "\n"


def test_read_figures_forms_of_a_line():
    text = ("cal_rep_ical_dn_ma_k8=  5.991092e+00\n"
            "cal_cmp_idle_a      =  -9.455501e-09 from=  1.004867e-05 to=  1.014867e-05\n"
            "Total analysis time (seconds) = 1.6\n"
            "Stack = 0 bytes.\n"
            "x = failed\n")
    f = cal.read_figures(text)
    assert f["cal_rep_ical_dn_ma_k8"] == pytest.approx(5.991092)
    assert f["cal_cmp_idle_a"] == pytest.approx(-9.455501e-09)
    assert set(f) == {"cal_rep_ical_dn_ma_k8", "cal_cmp_idle_a", "x"}
    with pytest.raises(ValueError, match="not a number"):
        cal.figure(f, "x")
    with pytest.raises(ValueError, match="missing"):
        cal.figure(f, "cal_rep_vrcal")


def test_read_figures_name_twice_with_two_values_raises():
    with pytest.raises(ValueError, match="twice"):
        cal.read_figures("a = 1\na = 2\n")
    assert cal.read_figures("a = 1\na = 1\n") == {"a": 1.0}


def test_decision_levels():
    assert cal.decision(0.9999) == 1
    assert cal.decision(-3e-5) == 0
    for bad in (0.5, 0.2, 0.85, math.nan):
        with pytest.raises(ValueError):
            cal.decision(bad)


@pytest.mark.parametrize("trip", [-0.375, 0.125, 0.625])
def test_trip_point_known_answer_in_both_orders(trip):
    assert cal.trip_point_mv(STAIR, shares(trip)) == pytest.approx(trip)
    assert cal.trip_point_mv(STAIR[::-1], shares(trip)[::-1]) == pytest.approx(trip)


def test_trip_point_swapped_sign_raises():
    swapped = [1.0 - s for s in shares(-0.375)]
    with pytest.raises(ValueError, match="monotonic"):
        cal.trip_point_mv(STAIR, swapped)


def test_trip_point_non_monotonic_unresolved_and_outside_raise():
    bits = shares(-0.375)
    bits[6] = 0.0
    with pytest.raises(ValueError, match="monotonic"):
        cal.trip_point_mv(STAIR, bits)
    half = shares(-0.375)
    half[4] = 0.5
    with pytest.raises(ValueError, match="unresolved"):
        cal.trip_point_mv(STAIR, half)
    with pytest.raises(ValueError, match="outside"):
        cal.trip_point_mv(STAIR, [1.0] * len(STAIR))
    with pytest.raises(ValueError, match="outside"):
        cal.trip_point_mv(STAIR, [0.0] * len(STAIR))
    with pytest.raises(ValueError, match="twice"):
        cal.trip_point_mv([0.0, 0.0, 0.25], [0.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        cal.trip_point_mv(STAIR, shares(0.0)[:-1])


def test_settle_time_known_answer():
    samples = [0.6, 0.53, 0.5240, 0.52366, 0.52364, 0.52365]
    assert cal.settle_time_ns(1.0, samples) == pytest.approx(3.0)
    assert cal.settle_time_ns(2.0, samples) == pytest.approx(6.0)
    assert cal.settle_time_ns(1.0, [0.5] * 4) == 0.0
    with pytest.raises(ValueError):
        cal.settle_time_ns(1.0, [0.5, math.nan, 0.5])
    with pytest.raises(ValueError):
        cal.settle_time_ns(0.0, samples)


def test_comparator_figures_known_answer():
    r = cal.comparator_figures(cal.read_figures(cmp_log(-0.375, 0.625)))
    assert r["trip_mode0_mv"] == pytest.approx(-0.375)
    assert r["trip_mode1_mv"] == pytest.approx(0.625)
    assert r["offset_mv"] == pytest.approx(0.625)
    assert r["margin_phi1_ns"] == pytest.approx(53.33333)
    assert r["margin_phi2_ns"] == pytest.approx(78.0)
    assert r["margin_ns"] == pytest.approx(53.33333)


def test_comparator_offset_is_the_larger_magnitude_in_both_orders():
    a = cal.comparator_figures(cal.read_figures(cmp_log(-0.875, 0.125)))
    b = cal.comparator_figures(cal.read_figures(cmp_log(0.125, -0.875)))
    assert a["offset_mv"] == pytest.approx(0.875) and b["offset_mv"] == pytest.approx(0.875)


def test_comparator_margin_picks_the_worst_far_decision_in_both_modes():
    slow_far = {(0, 1.0): 40.0, (1, -1.0): 60.0}
    r = cal.comparator_figures(cal.read_figures(cmp_log(settled=slow_far)))
    assert r["margin_phi2_ns"] == pytest.approx(40.0)
    slow_far = {(0, 1.0): 60.0, (1, -1.0): 40.0}
    r = cal.comparator_figures(cal.read_figures(cmp_log(settled=slow_far)))
    assert r["margin_phi2_ns"] == pytest.approx(40.0)
    near = {(0, -0.25): 5.0}
    r = cal.comparator_figures(cal.read_figures(cmp_log(settled=near)))
    assert r["margin_phi2_ns"] == pytest.approx(78.0)


@pytest.mark.parametrize("slow_mode", [0, 1])
def test_comparator_phi1_margin_from_the_zeroing_samples(slow_mode):
    slow = [0.60] * 20 + [0.5237] * 28
    fast = [0.60] * 10 + [0.5237] * 38
    az = {slow_mode: slow, 1 - slow_mode: fast}
    r = cal.comparator_figures(cal.read_figures(cmp_log(az=az)))
    assert r["margin_phi1_ns"] == pytest.approx(53.33333 - 20 * 1.11111, abs=1e-3)
    assert r["margin_ns"] == r["margin_phi1_ns"]


@pytest.mark.parametrize("slow_mode", [0, 1])
def test_comparator_margin_is_the_slower_phase_of_the_slower_mode(slow_mode):
    """phi2 settles last in one mode (40 ns against 60 in the other) while phi1's zeroing leaves
    31.1 and 42.2 ns: the margin is phi2's 40 ns, whichever mode is slower."""
    settled = {(slow_mode, 1.0): 40.0, (1 - slow_mode, 1.0): 60.0}
    az = {slow_mode: [0.60] * 10 + [0.5237] * 38, 1 - slow_mode: [0.60] * 20 + [0.5237] * 28}
    r = cal.comparator_figures(cal.read_figures(cmp_log(-0.375, -0.375, settled=settled, az=az)))
    assert r["margin_phi2_ns"] == pytest.approx(40.0)
    assert r["margin_phi1_ns"] == pytest.approx(53.33333 - 20 * 1.11111, abs=1e-3)
    assert r["margin_ns"] == pytest.approx(r["margin_phi1_ns"])
    quick = {(slow_mode, 1.0): 70.0, (1 - slow_mode, 1.0): 75.0}
    r = cal.comparator_figures(cal.read_figures(cmp_log(-0.375, -0.375, settled=quick, az=az)))
    assert r["margin_phi2_ns"] == pytest.approx(70.0)
    assert r["margin_ns"] == pytest.approx(53.33333 - 20 * 1.11111, abs=1e-3)
    short = {(slow_mode, 1.0): 20.0, (1 - slow_mode, 1.0): 60.0}
    r = cal.comparator_figures(cal.read_figures(cmp_log(-0.375, -0.375, settled=short, az=az)))
    assert r["margin_ns"] == pytest.approx(20.0)


def test_comparator_missing_or_garbled_figure_raises():
    text = cmp_log()
    with pytest.raises(ValueError, match="missing"):
        cal.comparator_figures(cal.read_figures(text.replace("cal_cmp_diff_mv_3=", "cal_cmp_dif_mv_3=")))
    with pytest.raises(ValueError, match="not a number"):
        cal.comparator_figures(cal.read_figures(re.sub(r"(?m)^(cal_cmp_dec_4 +=  )\S+", r"\g<1>1.0e+0x", text)))
    with pytest.raises(ValueError, match="no decisions"):
        cal.comparator_figures(cal.read_figures("cal_cmp_phi1_ns = 53.3\n"))


def test_replica_table_known_answer_and_units():
    t = cal.replica_table(cal.read_figures(rep_log(550.0)), cal.read_figures(cmp_log(-0.375, 0.625)))
    assert t["v_rcal_v"] == pytest.approx(0.2999)
    assert t["trip_mode0_v"] == pytest.approx(-0.375e-3)
    assert t["trip_mode1_v"] == pytest.approx(0.625e-3)
    assert [k for k, _, _ in t["rows"]] == list(range(17))
    assert t["rows"][11][1] == pytest.approx(0.006 * 550 / 11.5)
    assert t["rows"][11][2] == pytest.approx(0.006 * 1.01 * 550 / 11.5)


def test_replica_table_missing_or_garbled_raises():
    rep = rep_log()
    with pytest.raises(ValueError, match="missing"):
        cal.replica_table(cal.read_figures(rep.replace("cal_rep_drop_up_k16", "cal_rep_drop_up_k17")),
                          cal.read_figures(cmp_log()))
    with pytest.raises(ValueError, match="not a number"):
        cal.replica_table(cal.read_figures(rep.replace("cal_rep_vrcal       =  2", "cal_rep_vrcal       =  z")),
                          cal.read_figures(cmp_log()))


def test_write_table_format(tmp_path):
    t = cal.replica_table(cal.read_figures(rep_log(550.0)), cal.read_figures(cmp_log(-0.375, 0.625)))
    path = tmp_path / "table.txt"
    cal.write_table(path, t, "test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# test"
    assert lines[1] == "v_rcal_v 0.299900"
    assert lines[2] == "trip_mode0_v -0.000375"
    assert lines[3] == "trip_mode1_v 0.000625"
    assert lines[4] == "count drop_dn_v drop_up_v"
    assert len(lines) == 5 + 17
    k, dn, up = lines[5 + 11].split()
    assert int(k) == 11 and float(dn) == pytest.approx(0.006 * 550 / 11.5, abs=1e-6)


def test_command_prints_figures_and_fails_on_a_bad_log(tmp_path):
    good = tmp_path / "good.log"
    good.write_text(cmp_log(-0.375, 0.625))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cal.py"), "cmp", str(good)],
                         capture_output=True, text=True, timeout=60)  # measured 0.07 s
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["cal_cmp_trip_mode0_mv"]) == pytest.approx(-0.375)
    assert float(printed["cal_cmp_offset_mv"]) == pytest.approx(0.625)
    bad = tmp_path / "bad.log"
    bad.write_text(cmp_log().replace("cal_cmp_phi2_ns", "cal_cmp_phi3_ns"))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cal.py"), "cmp", str(bad)],
                         capture_output=True, text=True, timeout=60)  # measured 0.06 s
    assert run.returncode != 0 and " = " not in run.stdout + run.stderr
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cal.py"), "cmp",
                          str(tmp_path / "none.log")], capture_output=True, text=True,
                         timeout=60)  # measured 0.06 s
    assert run.returncode != 0


# the replica's ports in the decks that hold it

def subckt_ports(path, name):
    """Port names of a subcircuit, continuation lines joined."""
    text = open(path).read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert match, f"{path} holds no subcircuit {name}"
    return match[1].split()


def instance_nodes(lines, prefix, cell):
    """Nodes of the one instance of cell whose line starts with prefix, continuation lines joined."""
    text = "\n".join(lines).replace("\n+", " ")
    found = [l.split()[1:] for l in text.splitlines() if l.lower().startswith(prefix)
             and l.split()[-1] == cell]
    assert len(found) == 1, f"{len(found)} instances of {cell} starting {prefix}"
    return found[0][:-1]


def test_replica_ports_and_the_cal_rep_deck():
    ports = subckt_ports(os.path.join(ROOT, "spice", "cal_rep.sp"), "cal_rep")
    assert ports[32:] == ["half", "cal_on", "ical_up", "ical_dn", "irc", "rcal", "repup", "repdn",
                          "vdd", "vss"]
    deck = open(os.path.join(ROOT, "benches", "cal_rep.sp")).read().splitlines()
    nodes = instance_nodes(deck, "xrep ", "cal_rep")
    assert len(nodes) == len(ports)
    assert nodes[ports.index("irc")] == "irc" and nodes[ports.index("rcal")] == "rcal"
    assert instance_nodes(deck, "xsrc ", "cal_sources")[0] == "irc_s"
    assert subckt_ports(os.path.join(ROOT, "benches", "cal_sources.sp"), "cal_sources")[0] == "irc"
    assert "Rcal rcal vss 100   ; board resistor" in deck


# the idle bench on a stand-in whose supply and bench pins draw known currents

IDLE_VDD = 1.2
PIN_OHM = 1000          # each bench source stands in as its rail behind this resistor


def idle_stand_ins(tmp_path, supply_ohm=1.2e6, up_ohm=12e6, down_ohm=6e6, rc_ohm=3e6,
                   down_volts=0.0):
    """A TEST STAND-IN for cal_rep and one for the bench sources, never the product: cal_rep's
    supply draws vdd / supply_ohm, ical_up is fed from an inner 1.2 V through up_ohm (a pull-up
    switch left on, which its supply does not see), ical_dn goes to an inner down_volts through
    down_ohm and irc to rcal through rc_ohm; the sources are their rails behind PIN_OHM."""
    ports = (" ".join(f"eu{i}" for i in range(16)) + " " + " ".join(f"ed{i}" for i in range(16))
             + " half cal_on ical_up ical_dn irc rcal repup repdn vdd vss")
    replica = tmp_path / "stand_in_cal_rep.sp"
    replica.write_text("\n".join([
        f".subckt cal_rep {ports}",
        f"Rsupply vdd vss {supply_ohm:g}",
        f"Vinner_up inner_up vss {IDLE_VDD:g}",
        f"Rup inner_up ical_up {up_ohm:g}",
        f"Vinner_down inner_down vss {down_volts:g}",
        f"Rdown ical_dn inner_down {down_ohm:g}",
        f"Rrc irc rcal {rc_ohm:g}",
        ".ends cal_rep", ""]))
    sources = tmp_path / "stand_in_cal_sources.sp"
    sources.write_text("\n".join([
        ".subckt cal_sources irc ical_up ical_dn vdd vss",
        f"Rirc vdd irc {PIN_OHM}", f"Rdn vdd ical_dn {PIN_OHM}", f"Rup ical_up vss {PIN_OHM}",
        ".ends cal_sources", ""]))
    return {"spice/cal_rep.sp": replica, "benches/cal_sources.sp": sources}


def run_idle_deck(tmp_path, stand_ins, drop=None):
    """benches/cal_rep_idle.sp on the stand-ins (a line starting with drop left out); returns
    the `name = value` lines that ngspice printed, and its log."""
    lines = open(os.path.join(ROOT, "benches", "cal_rep_idle.sp")).read().splitlines()
    out = [lines[0], f".param vdd={IDLE_VDD}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line)
        if match:
            line = f".include {stand_ins[match[1]]}"
        if drop and line.startswith(drop):
            continue
        out.append(line)
    (tmp_path / "idle.sp").write_text("\n".join(out) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "idle.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)  # measured 0.03 s
    log = run.stdout + run.stderr
    return cal.read_figures(log), log


def idle_answer(supply_ohm=1.2e6, up_ohm=12e6, down_ohm=6e6, rc_ohm=3e6, down_volts=0.0):
    return {"cal_rep_idle_supply_ua": IDLE_VDD / supply_ohm * 1e6,
            "cal_rep_idle_ical_up_ua": IDLE_VDD / (up_ohm + PIN_OHM) * 1e6,
            "cal_rep_idle_ical_dn_ua": (IDLE_VDD - down_volts) / (down_ohm + PIN_OHM) * 1e6,
            "cal_rep_idle_irc_ua": IDLE_VDD / (rc_ohm + PIN_OHM + 100) * 1e6,
            "cal_rep_rcal_ua": IDLE_VDD / (rc_ohm + PIN_OHM + 100) * 1e6}


@pytest.mark.parametrize("left_on", [None, "up", "down", "rc"])
def test_idle_figure_is_the_largest_of_the_supply_and_each_bench_pin(tmp_path, left_on):
    """Off: the supply's 1 uA is the largest, the pins reading 0.1, 0.2 and 0.4 uA. One path
    left on at a time: that pin's current is the largest and the supply does not see it."""
    ohm = {"up": {"up_ohm": 500.0}, "down": {"down_ohm": 200.0}, "rc": {"rc_ohm": 400.0}}
    values = ohm.get(left_on, {})
    figures, log = run_idle_deck(tmp_path, idle_stand_ins(tmp_path, **values))
    answer = idle_answer(**values)
    for name, value in answer.items():
        assert cal.figure(figures, name) == pytest.approx(value, rel=1e-6), log[-2000:]
    largest = {None: 1.0, "up": 800.0, "down": 1000.0, "rc": 1.2 / 1.5e3 * 1e6}[left_on]
    assert cal.figure(figures, "cal_rep_idle_ua") == pytest.approx(largest, rel=1e-6)


def test_idle_figure_takes_a_pin_current_that_flows_backwards_by_its_magnitude(tmp_path):
    """ical_dn driven from an inner 2.4 V through 500 ohm: 800 uA out of the pin, read as -800."""
    figures, _ = run_idle_deck(tmp_path, idle_stand_ins(tmp_path, down_ohm=500.0, down_volts=2.4))
    assert cal.figure(figures, "cal_rep_idle_ical_dn_ua") == pytest.approx(-800.0, rel=1e-6)
    assert cal.figure(figures, "cal_rep_idle_ua") == pytest.approx(800.0, rel=1e-6)


@pytest.mark.parametrize("drop", ["Vsense_up", "Vsense_dn", "Vsense_rc", "VDDR"])
def test_idle_figure_with_a_sense_source_missing_is_not_printed(tmp_path, drop):
    figures, log = run_idle_deck(tmp_path, idle_stand_ins(tmp_path), drop=drop)
    assert "cal_rep_idle_ua" not in figures, log[-2000:]
