"""The wired impedance bench's measurement code and its decks, on ideal stand-ins with known
answers."""
import math
import os
import re
import sys

import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
import wired  # noqa: E402
import wiring  # noqa: E402
import deck_run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STAND_INS = {"spice/tx_driver.sp": os.path.join(CASES, "sided_tx_driver.sp"),
             "benches/cal_sources.sp": os.path.join(CASES, "sided_cal_sources.sp")}
STAND_IN_REPLICA = os.path.join(CASES, "sided_cal_rep.sp")
LEFT_OUT = ("spice/predrv.sp", "spice/sst_out.sp")
VDD = 1.2

# the stand-ins: the bench currents, the replica's ohm a leg, the driver's conductance (S) and
# square-law term (A/V2) a leg, by side and direction
SOURCE_UP_A, SOURCE_DOWN_A = 5.7e-3, 6e-3
REPLICA_UP_OHM, REPLICA_DOWN_OHM = 620.0, 530.0
DRIVER_LEG = {("p", "up"): (1 / 560, 0.2e-3), ("p", "down"): (1 / 520, 0.3e-3),
              ("n", "up"): (1 / 600, 0.1e-3), ("n", "down"): (1 / 480, 0.4e-3)}

# SG13G2 Process Specification, Contact and Via Resistances: Via1 to Via4 at most 20 ohm a cut
VIA_MAXIMUM_OHM = 20.0


def leg_drop_v(side, direction, legs, amps):
    """Drop across the stand-in driver's legs of one side and direction carrying amps:
    legs (g D + a D^2) = amps."""
    g, a = DRIVER_LEG[(side, direction)]
    return (math.sqrt(g * g + 4 * a * amps / legs) - g) / (2 * a)


def leg_ohm(side, direction, legs, drop_v):
    """Small-signal resistance of those legs at that drop: 1 / (legs (g + 2 a D))."""
    g, a = DRIVER_LEG[(side, direction)]
    return 1 / (legs * (g + 2 * a * drop_v))


# resistor scaling

NETLIST = """* extracted
.subckt sst_out a b vss
X0 a n1 vss rppd l=1.57u w=1u
Rw0 n1 b 9.0
Rw1 b vss 0.5
C0 a vss 1f
.ends sst_out
"""


def test_scaled_netlist_scales_resistors_only():
    text, n = wired.scaled_netlist(NETLIST, 20 / 9)
    assert n == 2
    values = dict(re.findall(r"^(Rw\d) \S+ \S+ (\S+)$", text, re.M))
    assert float(values["Rw0"]) == pytest.approx(20.0, rel=1e-5)
    assert float(values["Rw1"]) == pytest.approx(0.5 * 20 / 9, rel=1e-5)
    assert "C0 a vss 1f" in text and "X0 a n1 vss rppd l=1.57u w=1u" in text


@pytest.mark.parametrize("bad", ["Rw2 n1 b", "Rw2 n1 b nine", "Rw2 n1 b -3"])
def test_scaled_netlist_garbled_resistor_fails(bad):
    with pytest.raises(ValueError):
        wired.scaled_netlist(NETLIST.replace("Rw1 b vss 0.5", bad), 2.0)


def test_scaled_netlist_needs_a_positive_factor():
    with pytest.raises(ValueError):
        wired.scaled_netlist(NETLIST, 0)


# the maximum level

def via_target_ohm():
    targets = {wiring.CUT_OHM[name][0] for name in ("Via1", "Via2", "Via3", "Via4")}
    assert len(targets) == 1, f"Via1 to Via4 differ in wiring.py: {targets}"
    return targets.pop()


def test_max_level_takes_a_via_from_its_target_to_the_kit_s_maximum():
    assert wired.MAX_OVER_TARGET * via_target_ohm() == pytest.approx(VIA_MAXIMUM_OHM)


def level_netlist(ohm):
    return (f".subckt sst_out a b vss\nRvia0 a b {ohm}\nC0 a vss 1f\n.ends sst_out\n"
            f".subckt cal_rep x vss\nRvia1 x vss {ohm}\n.ends cal_rep\n")


def fake_run_decks(run_dir, netlist_path, provided):
    """A level's results made from the via resistance of the netlist it was given."""
    with open(netlist_path) as f:
        ohm = float(re.search(r"^Rvia0 a b (\S+)$", f.read(), re.M).group(1))
    assert {"sst_out", "cal_rep"} <= provided
    return {"ku": 11 if ohm < 10 else 12, "kd": 13 if ohm < 10 else 14,
            "zout": [40 + ohm, 41 + ohm, 42 + ohm, 43 + ohm],
            "diff": [ohm / 100, -ohm / 50, ohm / 200, -ohm / 40], "v_rcal": 0.3, "cpu_s": 1.0}


def printed(text):
    figures = {}
    for line in text.splitlines():
        mt = re.match(r"^(\w+) = (\S+)$", line)
        if mt:
            figures.setdefault(mt.group(1), []).append(float(mt.group(2)))
    return figures


def run_main(tmp_path, monkeypatch, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(wired, "run_decks", fake_run_decks)
    wired.main()


def test_main_prints_each_level_from_its_own_netlist(tmp_path, monkeypatch, capsys):
    target = via_target_ohm()
    run_main(tmp_path, monkeypatch, level_netlist(target))
    f = printed(capsys.readouterr().out)
    assert f["wired_zout_ohm"] == pytest.approx([40 + target + i for i in range(4)])
    assert f["wired_zout_max_ohm"] == pytest.approx([40 + VIA_MAXIMUM_OHM + i for i in range(4)])
    assert (f["wired_ku"], f["wired_kd"], f["wired_ku_max"], f["wired_kd_max"]) == ([11], [13], [12], [14])
    assert f["wired_diff_n_low_ohm"] == pytest.approx([-target / 40])
    assert f["wired_diff_p_high_max_ohm"] == pytest.approx([VIA_MAXIMUM_OHM / 100])
    assert f["wired_replica_diff_ohm"] == pytest.approx([target / 40])
    assert f["wired_replica_diff_max_ohm"] == pytest.approx([VIA_MAXIMUM_OHM / 40])
    assert f["wired_sim_cpu_s"] == pytest.approx([2.0])


@pytest.mark.parametrize("netlist", [level_netlist(9.0).replace("Rvia", "Cvia"),
                                     level_netlist(9.0).replace("cal_rep", "other"),
                                     level_netlist(9.0).replace(" 9.0\n", " nine\n")])
def test_main_without_wiring_resistors_a_cell_or_a_readable_value_fails(tmp_path, monkeypatch,
                                                                        capsys, netlist):
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, netlist)
    assert stop.value.code == 1
    assert "wired_zout" not in capsys.readouterr().out


# the bench current

def spice_number(word):
    mt = re.fullmatch(r"([-+0-9.eE]+)(meg|[munpfk]?)", word.lower())
    assert mt, f"not a SPICE number: {word}"
    scale = {"": 1, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(mt.group(1)) * scale[mt.group(2)]


def mirrored_amps(text, port):
    """The current of benches/cal_sources.sp at one of its ports: the cascode whose drain is the
    port, the mirror device under it, the diode that sets that device's gate and the reference
    current into the diode, times the mirror's m w / l over the diode's."""
    devices, sources = {}, {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Xx":
            params = dict(w.split("=") for w in words[6:])
            size = spice_number(params.get("m", "1")) * spice_number(params["w"]) / spice_number(params["l"])
            devices[words[0]] = (words[1:4], size)
        elif words[0][0] in "Ii":
            sources[words[0]] = (words[1:3], spice_number(words[3]))
    by_drain = {nodes[0]: (nodes, size) for nodes, size in devices.values()}
    cascode, _ = by_drain[port]
    (_, gate, _), mirror_size = by_drain[cascode[2]]
    diode = [size for (drain, g, _), size in devices.values() if drain == g == gate]
    reference = [amps for nodes, amps in sources.values() if gate in nodes]
    assert len(diode) == 1 and len(reference) == 1, f"no single diode and reference at {gate}"
    return reference[0] * mirror_size / diode[0]


def test_force_is_the_bench_current_that_cal_sources_mirrors():
    with open(os.path.join(ROOT, "benches", "cal_sources.sp")) as f:
        text = f.read()
    assert mirrored_amps(text, "ical_dn") == pytest.approx(wired.FORCE_A, rel=1e-9)
    assert mirrored_amps(text, "ical_up") == pytest.approx(wired.FORCE_A, rel=1e-9)


def test_mirror_reading_sees_the_ratio():
    text = ("IREF g 0 1m\nXD g g vdd vdd pmos w=4u l=0.5u m=2\nXO s g vdd vdd pmos w=4u l=0.5u m=6\n"
            "XC out c s vdd pmos w=4u l=0.25u m=6\n")
    assert mirrored_amps(text, "out") == pytest.approx(3e-3)
    with pytest.raises(KeyError):
        mirrored_amps(text.replace("XC out", "XC other"), "out")


# the replica's rows and the difference

def fake_replica(ohm_at, current_a=6e-3):
    meas = {}
    for k in wired.COUNTS:
        meas[f"wired_rep_dn_v_k{k}"] = current_a * ohm_at(k, "dn")
        meas[f"wired_rep_up_v_k{k}"] = current_a * ohm_at(k, "up")
        meas[f"wired_rep_dn_i_k{k}"] = current_a
        meas[f"wired_rep_up_i_k{k}"] = -current_a
    return meas


def test_replica_rows_are_drop_over_current():
    rows = wired.replica_rows(fake_replica(lambda k, m: 600.0 / (k + 1) + (1 if m == "up" else 0)))
    assert rows[11][3] == pytest.approx(50.0)
    assert rows[11][4] == pytest.approx(51.0)


@pytest.mark.parametrize("share", [0.017, 0.85])
def test_replica_rows_out_of_compliance_are_none(share):
    meas = fake_replica(lambda k, m: 50.0)
    meas["wired_rep_dn_i_k0"] = share * wired.FORCE_A
    meas["wired_rep_up_i_k1"] = -share * wired.FORCE_A
    meas["wired_rep_dn_i_k2"] = 0.95 * wired.FORCE_A
    rows = wired.replica_rows(meas)
    assert rows[0][3] is None and rows[0][4] == pytest.approx(50.0)
    assert rows[1][3] == pytest.approx(50.0) and rows[1][4] is None
    assert rows[2][3] == pytest.approx(50.0 / 0.95)


def test_replica_rows_missing_reading_fails():
    meas = fake_replica(lambda k, m: 50.0)
    del meas["wired_rep_up_v_k7"]
    with pytest.raises(KeyError):
        wired.replica_rows(meas)


def driver_readings(p_high, p_low, n_high, n_low):
    a = wired.FORCE_A
    return {"wired_drv_p_high": p_high * a, "wired_drv_p_low": p_low * a,
            "wired_drv_n_high": n_high * a, "wired_drv_n_low": n_low * a}


def point_readings(up_ohm, dn_ohm, up_i=-6e-3, dn_i=6e-3):
    return {"wired_pt_up_v": up_ohm * abs(up_i), "wired_pt_dn_v": dn_ohm * abs(dn_i),
            "wired_pt_up_i": up_i, "wired_pt_dn_i": dn_i}


def test_replica_point_is_drop_over_current():
    assert wired.replica_point_ohm(point_readings(60.0, 50.0)) == pytest.approx((60.0, 50.0))


@pytest.mark.parametrize("up_i, dn_i", [(-6e-3, 2e-3), (-5.1e-3, 6e-3), (-6e-3, 5.1e-3)])
def test_replica_point_out_of_compliance_fails(up_i, dn_i):
    with pytest.raises(ValueError):
        wired.replica_point_ohm(point_readings(60.0, 50.0, up_i, dn_i))


def test_difference_is_driver_less_replica_by_direction():
    # replica pull-ups 60 ohm, pull-downs 50: sides driving high compare with the pull-ups
    diff = wired.replica_driver_difference_ohm(60.0, 50.0, driver_readings(61.0, 49.5, 60.0, 52.0))
    assert diff == pytest.approx([1.0, -0.5, 0.0, 2.0])


def test_difference_with_the_directions_swapped_reads_otherwise():
    readings = driver_readings(61.0, 49.5, 60.0, 52.0)
    assert (wired.replica_driver_difference_ohm(50.0, 60.0, readings)
            != pytest.approx(wired.replica_driver_difference_ohm(60.0, 50.0, readings)))


def test_difference_missing_reading_fails():
    readings = driver_readings(50, 50, 50, 50)
    del readings["wired_drv_n_low"]
    with pytest.raises(KeyError):
        wired.replica_driver_difference_ohm(50.0, 50.0, readings)


@pytest.mark.parametrize("values, worst", [([0.2, -1.5, 0.7], 1.5), ([-1.5, 0.2, 0.7], 1.5),
                                           ([0.7, 0.2, 1.5], 1.5), ([1.5, -0.2, -0.7], 1.5)])
def test_worst_magnitude_in_any_order(values, worst):
    assert wired.worst_magnitude(values) == pytest.approx(worst)


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(ValueError):
        wired.worst_magnitude([])


# the decks on ideal stand-ins whose sides, directions and counts differ

def stand_in_lines(lines):
    """A deck's lines with the stand-ins included in place of the driver and the bench sources,
    the transistor leaves left out and other includes made absolute."""
    out = []
    for line in lines:
        mt = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if mt:
            target = mt.group(1)
            if target in LEFT_OUT:
                continue
            line = f".include {STAND_INS.get(target, os.path.join(ROOT, target))}"
        out.append(line)
    return out


def stand_in_deck(text, cal_rep):
    lines = text.splitlines()
    out = [lines[0], f".param vdd={VDD}"]
    if cal_rep:
        out.append(f".include {STAND_IN_REPLICA}")
    return "\n".join(out + stand_in_lines(lines[1:])) + "\n"


def run_deck(name, text, tmp_path):
    return deck_run.meas_values(name, text, tmp_path)  # measured 0.02 s


def test_replica_deck_on_stand_in_reads_each_direction(tmp_path):
    meas = run_deck("replica", stand_in_deck(wired.replica_deck(), True), tmp_path)
    rows = wired.replica_rows(meas)
    for k in (8, 11, 16):
        assert rows[k][3] == pytest.approx(REPLICA_DOWN_OHM / (k + 0.5), rel=1e-4)
        assert rows[k][4] == pytest.approx(REPLICA_UP_OHM / (k + 0.5), rel=1e-4)
        assert rows[k][1] == pytest.approx(SOURCE_DOWN_A * REPLICA_DOWN_OHM / (k + 0.5), rel=1e-4)
        assert rows[k][2] == pytest.approx(SOURCE_UP_A * REPLICA_UP_OHM / (k + 0.5), rel=1e-4)
    assert meas["wired_rep_vrcal"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("ku, kd", [(10, 13), (13, 10)])
def test_replica_point_deck_on_stand_in(tmp_path, ku, kd):
    meas = run_deck("point", stand_in_deck(wired.replica_point_deck(ku, kd), True), tmp_path)
    up, dn = wired.replica_point_ohm(meas)
    assert up == pytest.approx(REPLICA_UP_OHM / ku, rel=1e-4)
    assert dn == pytest.approx(REPLICA_DOWN_OHM / kd, rel=1e-4)


@pytest.mark.parametrize("ku, kd", [(11, 12), (12, 11)])
def test_driver_dc_deck_on_stand_in_reads_each_side_and_direction(tmp_path, ku, kd):
    meas = run_deck("driver_dc", stand_in_deck(wired.driver_dc_deck(ku, kd), False), tmp_path)
    legs = {"up": ku, "down": kd}
    for side in ("p", "n"):
        for state, direction in (("high", "up"), ("low", "down")):
            drop = leg_drop_v(side, direction, legs[direction], wired.FORCE_A)
            assert meas[f"wired_drv_{side}_{state}"] == pytest.approx(drop, rel=1e-4), (side, state)


def zout_at_the_operating_point(ku, kd):
    """[P high, P low, N high, N low] of the stand-in driver into 100 ohm: the loop current
    where the two sides' drops and the load's share vdd, each side's resistance at its drop."""
    out = {}
    for high, low in (("p", "n"), ("n", "p")):
        def rest(amps):
            return (VDD - leg_drop_v(high, "up", ku, amps) - leg_drop_v(low, "down", kd, amps)
                    - 100 * amps)
        amps = brentq(rest, 1e-6, VDD / 100)
        out[(high, "high")] = leg_ohm(high, "up", ku, leg_drop_v(high, "up", ku, amps))
        out[(low, "low")] = leg_ohm(low, "down", kd, leg_drop_v(low, "down", kd, amps))
    return [out[("p", "high")], out[("p", "low")], out[("n", "high")], out[("n", "low")]]


def test_run_decks_on_stand_ins_carries_unequal_counts_through(tmp_path, monkeypatch):
    # the search rounds to 620 / 12.5 and 530 / 11.5 ohm: Ku 12, Kd 11
    header = tmp_path / "header.sp"
    header.write_text(f".param vdd={VDD}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {STAND_IN_REPLICA}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(lane, "driver_body", lambda lines, provided: stand_in_lines(lines))
    r = wired.run_decks(str(tmp_path / "run"), str(cells), set())
    assert (r["ku"], r["kd"]) == (12, 11)
    assert r["v_rcal"] == pytest.approx(0.3, rel=1e-3)
    assert r["zout"] == pytest.approx(zout_at_the_operating_point(12, 11), rel=2e-3)
    replica = {"up": REPLICA_UP_OHM / 12, "down": REPLICA_DOWN_OHM / 11}
    legs = {"up": 12, "down": 11}
    expected = [leg_drop_v(side, direction, legs[direction], wired.FORCE_A) / wired.FORCE_A
                - replica[direction]
                for side, direction in (("p", "up"), ("p", "down"), ("n", "up"), ("n", "down"))]
    assert r["diff"] == pytest.approx(expected, abs=2e-3)
    assert r["cpu_s"] > 0


# operating point

def test_transient_fallback_is_seen():
    log = "Warning: singular matrix:  check node x1.n5\nNote: Transient op started\n"
    assert wired.fell_back_to_transient(log)


def test_gmin_stepping_is_no_fallback():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert not wired.fell_back_to_transient(log)
