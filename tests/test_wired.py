"""The wired impedance bench's measurement code and its decks, on ideal stand-ins with known
answers."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wired  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STAND_INS = {"spice/tx_driver.sp": os.path.join(CASES, "ideal_tx_driver.sp"),
             "benches/cal_sources.sp": os.path.join(CASES, "ideal_cal_sources.sp")}
LEFT_OUT = ("spice/predrv.sp", "spice/sst_out.sp")
VDD = 1.2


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


def test_replica_rows_out_of_compliance_are_none():
    meas = fake_replica(lambda k, m: 50.0)
    meas["wired_rep_dn_i_k0"] = 1e-4
    rows = wired.replica_rows(meas)
    assert rows[0][3] is None and rows[0][4] == pytest.approx(50.0)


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


def test_replica_point_out_of_compliance_fails():
    with pytest.raises(ValueError):
        wired.replica_point_ohm(point_readings(60.0, 50.0, dn_i=2e-3))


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


# the decks on ideal stand-ins

def stand_in_deck(text, cal_rep):
    lines = text.splitlines()
    out = [lines[0], f".param vdd={VDD}"]
    if cal_rep:
        out.append(f".include {os.path.join(CASES, 'ideal_cal_rep.sp')}")
    for line in lines[1:]:
        mt = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if mt:
            target = mt.group(1)
            if target in LEFT_OUT:
                continue
            line = f".include {STAND_INS.get(target, os.path.join(ROOT, target))}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_deck(name, text, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the deck tests cannot run"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / f"{name}.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)  # measured 0.02 s
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-2000:]
    names = [mt.group(1).lower() for mt in
             re.finditer(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", text, re.I | re.M)]
    values = {}
    for line in log.splitlines():
        mt = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if mt and mt.group(1).lower() in names:
            values[mt.group(1).lower()] = float(mt.group(2))
    missing = sorted(set(names) - set(values))
    assert not missing, f"{name}: no value for {missing}\n{log[-2000:]}"
    return values


def test_replica_deck_on_stand_in(tmp_path):
    meas = run_deck("replica", stand_in_deck(wired.replica_deck(), True), tmp_path)
    rows = wired.replica_rows(meas)
    for k in (8, 11, 16):
        assert rows[k][3] == pytest.approx(800.0 / (k + 0.5), rel=1e-3)
        assert rows[k][4] == pytest.approx(800.0 / (k + 0.5), rel=1e-3)
        assert rows[k][1] == pytest.approx(6e-3 * 800.0 / (k + 0.5), rel=1e-3)
    assert meas["wired_rep_vrcal"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("ku, kd", [(10, 13), (13, 10)])
def test_replica_point_deck_on_stand_in(tmp_path, ku, kd):
    meas = run_deck("point", stand_in_deck(wired.replica_point_deck(ku, kd), True), tmp_path)
    up, dn = wired.replica_point_ohm(meas)
    assert up == pytest.approx(800.0 / ku, rel=1e-3)
    assert dn == pytest.approx(800.0 / kd, rel=1e-3)


def test_driver_dc_deck_on_stand_in_reads_50_ohm(tmp_path):
    meas = run_deck("driver_dc", stand_in_deck(wired.driver_dc_deck(11, 12), False), tmp_path)
    for name in ("p_high", "p_low", "n_high", "n_low"):
        assert meas[f"wired_drv_{name}"] / wired.FORCE_A == pytest.approx(50.0, rel=1e-3), name


# operating point

def test_transient_fallback_is_seen():
    log = "Warning: singular matrix:  check node x1.n5\nNote: Transient op started\n"
    assert wired.fell_back_to_transient(log)


def test_gmin_stepping_is_no_fallback():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert not wired.fell_back_to_transient(log)
