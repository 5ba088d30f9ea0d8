import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration  # noqa: E402

LEG_OHM = {"tt": 550.0, "slow": 621.0, "fast": 487.0}
COUNT_NEEDED = {"tt": 11, "slow": 12, "fast": 10}


def ideal_table(path, leg_dn_ohm, leg_up_ohm, v_rcal_v=0.3, trip_v=(0.0, 0.0)):
    k = np.arange(calibration.COUNTS)
    drop_v = np.vstack([calibration.ideal_replica_drop_v(leg_dn_ohm, k),
                        calibration.ideal_replica_drop_v(leg_up_ohm, k)])
    calibration.write_replica_table(path, "ideal legs for a test", v_rcal_v, trip_v, drop_v)
    return path


def test_ideal_drop_known_answer():
    # 6 mA through 11.5 legs of 550 ohm
    assert calibration.ideal_replica_drop_v(550.0, 11) == pytest.approx(6e-3 * 550 / 11.5)
    assert calibration.ideal_replica_drop_v(550.0, 0) == pytest.approx(6.6)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_corner_counts(tmp_path, corner):
    table = calibration.read_replica_table(ideal_table(tmp_path / "t.txt", LEG_OHM[corner],
                                                       LEG_OHM[corner]))
    cmp = calibration.table_decisions(table)
    want = COUNT_NEEDED[corner]
    assert list(cmp[0]) == [1] * want + [0] * (17 - want)
    assert calibration.search_result(cmp[0]) == want
    assert calibration.search_result(cmp[1]) == want
    assert calibration.calibrated_counts(want, want) == (want, want, False)


def test_table_round_trip(tmp_path):
    table = calibration.read_replica_table(ideal_table(tmp_path / "t.txt", 500.0, 600.0,
                                                       trip_v=(0.002, -0.001)))
    assert table["source"] == "ideal legs for a test"
    assert table["v_rcal_v"] == 0.3
    assert list(table["trip_v"]) == [0.002, -0.001]
    assert table["drop_v"][0, 3] == pytest.approx(3.0 / 3.5, rel=1e-5)
    assert table["drop_v"][1, 3] == pytest.approx(3.6 / 3.5, rel=1e-5)


def test_modes_and_trips_in_both_orders():
    # pull-down legs weaker than pull-up; each mode must take its own column and trip
    k = np.arange(17)
    drop_v = np.vstack([calibration.ideal_replica_drop_v(621.0, k),
                        calibration.ideal_replica_drop_v(487.0, k)])
    cmp = calibration.comparator_decisions(drop_v, 0.3, np.array([0.0, 0.0]))
    assert calibration.search_result(cmp[0]) == 12
    assert calibration.search_result(cmp[1]) == 10
    swapped = calibration.comparator_decisions(drop_v[::-1], 0.3, np.array([0.0, 0.0]))
    assert calibration.search_result(swapped[0]) == 10
    assert calibration.search_result(swapped[1]) == 12

    # a trip of +30 mV on mode 0 only: drop at 11 (0.3240 V) no longer trips, at 10 (0.3549 V) does
    cmp = calibration.comparator_decisions(drop_v, 0.3, np.array([0.03, 0.0]))
    assert calibration.search_result(cmp[0]) == 11
    assert calibration.search_result(cmp[1]) == 10
    cmp = calibration.comparator_decisions(drop_v, 0.3, np.array([0.0, 0.03]))
    assert calibration.search_result(cmp[0]) == 12
    assert calibration.search_result(cmp[1]) == 9

    assert calibration.calibrated_counts(12, 10) == (12, 10, False)
    assert calibration.calibrated_counts(10, 12) == (10, 12, False)


def test_sign_of_the_comparison():
    # drop above V(rcal): cmp = 1 (count too small); below: 0
    drop_v = np.full((2, 17), 0.31)
    drop_v[:, 5:] = 0.29
    cmp = calibration.comparator_decisions(drop_v, 0.3, np.zeros(2))
    assert list(cmp[0][:5]) == [1] * 5 and list(cmp[0][5:]) == [0] * 12
    # equal to V(rcal) plus trip is not above it
    assert calibration.comparator_decisions(np.full((2, 17), 0.3), 0.3, np.zeros(2)).sum() == 0


def test_rcal_faults(tmp_path):
    table = calibration.read_replica_table(ideal_table(tmp_path / "t.txt", 550.0, 550.0))
    shorted = calibration.table_decisions(table, v_rcal_v=0.0)
    assert calibration.search_result(shorted[0]) == 17
    high = calibration.table_decisions(table, v_rcal_v=0.36)
    low = calibration.table_decisions(table, v_rcal_v=0.24)
    assert calibration.search_result(high[0]) == 9
    assert calibration.search_result(low[0]) == 14


@pytest.mark.parametrize("found_up, found_down, want", [
    (8, 16, (8, 16, False)),
    (16, 8, (16, 8, False)),
    (7, 11, (11, 11, True)),
    (11, 7, (11, 11, True)),
    (17, 11, (11, 11, True)),
    (11, 17, (11, 11, True)),
    (0, 0, (11, 11, True)),
])
def test_cal_fail_rule(found_up, found_down, want):
    assert calibration.calibrated_counts(found_up, found_down) == want


def test_search_result_picks_the_first_zero():
    assert calibration.search_result([1] * 17) == 17
    assert calibration.search_result([0] * 17) == 0
    assert calibration.search_result([1, 1, 0] + [1] * 14) == 2
    with pytest.raises(ValueError):
        calibration.search_result([1] * 16)
    with pytest.raises(ValueError):
        calibration.search_result([2] + [0] * 16)


def test_decisions_file(tmp_path):
    cmp = np.zeros((2, 17), dtype=int)
    cmp[0, :11] = 1
    cmp[1, :13] = 1
    path = tmp_path / "d.txt"
    calibration.write_decisions(path, cmp, "a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "// generated by a test"
    assert len(lines) == 35
    assert lines[1 + 10] == "1" and lines[1 + 11] == "0"
    assert lines[1 + 17 + 12] == "1" and lines[1 + 17 + 13] == "0"
    assert (calibration.read_decisions(path) == cmp).all()


@pytest.mark.parametrize("edit", [
    ("drop", lambda lines: lines[:-1]),                                   # count 16 missing
    ("extra", lambda lines: lines + ["17 0.1 0.1"]),
    ("no comment", lambda lines: lines[1:]),
    ("key", lambda lines: [lines[0], lines[1].replace("v_rcal_v", "v_rcal")] + lines[2:]),
    ("number", lambda lines: lines[:8] + [lines[8].replace(lines[8].split()[1], "0.3x")]
     + lines[9:]),
    ("nan", lambda lines: lines[:8] + ["3 nan 0.9"] + lines[9:]),
    ("order", lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:]),
    ("columns", lambda lines: lines[:8] + ["3 0.9"] + lines[9:]),
    ("header", lambda lines: lines[:4] + ["count drop_up_v drop_dn_v"] + lines[5:]),
])
def test_garbled_table_raises(tmp_path, edit):
    name, change = edit
    good = ideal_table(tmp_path / "good.txt", 550.0, 550.0).read_text().splitlines()
    calibration.read_replica_table(tmp_path / "good.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(change(good)) + "\n")
    with pytest.raises(ValueError):
        calibration.read_replica_table(bad)


def test_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        calibration.read_replica_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "0\n" * 33, "0\n" * 35, "0\n" * 16 + "x\n" + "0\n" * 17])
def test_garbled_decisions_raise(tmp_path, text):
    path = tmp_path / "d.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        calibration.read_decisions(path)
