"""The impedance over the pad's swing: its deck on a stand-in driver whose resistance differs with
side, direction, count and pad voltage, and the figures read from it."""
import itertools
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import driver_decks  # noqa: E402
import deck_run  # noqa: E402

STAND_IN = os.path.join(ROOT, "tests", "cases", "sided_tx_driver.sp")
LEAVES = ("spice/predrv.sp", "spice/sst_out.sp")
VDD = 1.2

# the stand-in's conductance (S) and square-law term (A/V2) a leg, by side and direction
DRIVER_LEG = {("p", "high"): (1 / 560, 0.2e-3), ("p", "low"): (1 / 520, 0.3e-3),
              ("n", "high"): (1 / 600, 0.1e-3), ("n", "low"): (1 / 480, 0.4e-3)}
LEVEL_V = {"v25": VDD / 4, "v50": VDD / 2, "v75": 3 * VDD / 4}
ORDER = [(side, state, level) for side, state in (("p", "high"), ("p", "low"), ("n", "high"),
                                                   ("n", "low")) for level in LEVEL_V]


def stand_in_ohm(side, state, level, ku, kd):
    """1 / (K (g + 2 a D)), D the drop across the legs: vdd less the pad driving high, the pad
    driving low. The stand-in's current is square in D, so the slope over a step either side
    of the level is exactly the slope at it."""
    g, a = DRIVER_LEG[(side, state)]
    legs, drop = (ku, VDD - LEVEL_V[level]) if state == "high" else (kd, LEVEL_V[level])
    return 1 / (legs * (g + 2 * a * drop))


def stand_in_deck(text):
    lines = text.splitlines()
    out = [lines[0], f".param vdd={VDD}"]
    for line in lines[1:]:
        mt = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if mt:
            target = mt.group(1)
            if target in LEAVES:
                continue
            line = f".include {STAND_IN if target == 'spice/tx_driver.sp' else os.path.join(ROOT, target)}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_deck(name, text, tmp_path):
    """The deck on the stand-in in plain ngspice; its .meas figures."""
    return deck_run.meas_values(name, stand_in_deck(text), tmp_path)  # measured 0.05 s


def test_stand_in_answers_differ_everywhere():
    # so that a swapped side, direction, level or count reads otherwise, by 50 times the tolerance
    for ku, kd in ((11, 12), (12, 11)):
        answers = [stand_in_ohm(*key, ku, kd) for key in ORDER]
        for a, b in itertools.combinations(answers, 2):
            assert abs(a - b) > 0.005 * min(a, b)
    for key in ORDER:
        a, b = stand_in_ohm(*key, 11, 12), stand_in_ohm(*key, 12, 11)
        assert abs(a - b) > 0.005 * min(a, b)


@pytest.mark.parametrize("ku, kd", [(11, 12), (12, 11)])
def test_swing_deck_on_stand_in_reads_each_side_direction_and_level(tmp_path, ku, kd):
    meas = run_deck("driver_zout_swing", driver_decks.zout_swing_deck(ku, kd), tmp_path)
    figures = driver_decks.zout_swing_figures(meas)
    assert list(figures) == [f"zout_swing_{side}_{state}_{level}_ohm" for side, state, level in ORDER]
    for side, state, level in ORDER:
        assert figures[f"zout_swing_{side}_{state}_{level}_ohm"] == pytest.approx(
            stand_in_ohm(side, state, level, ku, kd), rel=1e-4), (side, state, level)


def test_swing_deck_holds_the_pad_one_step_either_side_of_each_level(tmp_path):
    meas = run_deck("driver_zout_swing", driver_decks.zout_swing_deck(11, 12), tmp_path)
    step = VDD / driver_decks.SWING_STEPS
    for side, state, level in ORDER:
        tag = f"{side}_{state}_{level}"
        assert meas[f"driver_swing_v_{tag}_plus"] == pytest.approx(LEVEL_V[level] + step, abs=1e-6)
        assert meas[f"driver_swing_v_{tag}_minus"] == pytest.approx(LEVEL_V[level] - step, abs=1e-6)
        # a side driving high sources current into the pad at every level, one driving low sinks it
        current = meas[f"driver_swing_i_{tag}_plus"]
        assert current > 1e-3 if state == "high" else current < -1e-3


def test_swing_deck_refuses_bad_counts():
    with pytest.raises(ValueError):
        driver_decks.zout_swing_deck(0, 12)
    with pytest.raises(ValueError):
        driver_decks.zout_swing_deck(11, 17)


# the figures from readings

def readings(ohm_of):
    """Readings of a linear side of ohm_of(side, state, level) ohm about each level, its current
    out of the pad pin 5 mA at the level."""
    meas = {}
    step = VDD / driver_decks.SWING_STEPS
    for side, state, level in ORDER:
        tag = f"{side}_{state}_{level}"
        for name, sign in (("plus", 1), ("minus", -1)):
            meas[f"driver_swing_v_{tag}_{name}"] = LEVEL_V[level] + sign * step
            meas[f"driver_swing_i_{tag}_{name}"] = 5e-3 - sign * step / ohm_of(side, state, level)
    return meas


def known_ohm(side, state, level):
    return 40.0 + 4 * ["p", "n"].index(side) + 2 * ["high", "low"].index(state) + int(level[1:]) / 25


def test_swing_figures_known_answer_and_order():
    figures = driver_decks.zout_swing_figures(readings(known_ohm))
    assert list(figures) == [f"zout_swing_{side}_{state}_{level}_ohm" for side, state, level in ORDER]
    assert list(figures.values()) == pytest.approx([known_ohm(*key) for key in ORDER], rel=1e-9)
    assert figures["zout_swing_n_low_v75_ohm"] == pytest.approx(49.0)
    assert figures["zout_swing_p_high_v25_ohm"] == pytest.approx(41.0)


def test_swing_figures_ignore_case_of_the_names():
    meas = {name.upper(): value for name, value in readings(known_ohm).items()}
    assert driver_decks.zout_swing_figures(meas)["zout_swing_p_low_v50_ohm"] == pytest.approx(44.0)


@pytest.mark.parametrize("name", ["driver_swing_v_p_high_v25_plus", "driver_swing_i_n_low_v75_minus",
                                  "driver_swing_i_p_low_v50_plus"])
def test_swing_figures_missing_reading_fails(name):
    meas = readings(known_ohm)
    del meas[name]
    with pytest.raises(ValueError, match=name):
        driver_decks.zout_swing_figures(meas)


@pytest.mark.parametrize("value", [float("nan"), "0.3", None])
def test_swing_figures_garbled_reading_fails(value):
    meas = readings(known_ohm)
    meas["driver_swing_v_n_high_v50_minus"] = value
    with pytest.raises(ValueError):
        driver_decks.zout_swing_figures(meas)


def test_swing_figures_current_sensed_the_wrong_way_fails():
    meas = readings(known_ohm)
    for step in ("plus", "minus"):
        meas[f"driver_swing_i_n_high_v25_{step}"] *= -1
    with pytest.raises(ValueError):
        driver_decks.zout_swing_figures(meas)


def test_swing_figures_of_no_dict_fail():
    with pytest.raises(ValueError):
        driver_decks.zout_swing_figures(None)
    with pytest.raises(ValueError):
        driver_decks.zout_swing_figures({})
