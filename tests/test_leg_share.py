import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import lane  # noqa: E402
import runner  # noqa: E402
import leg_share  # noqa: E402


def printed(down, up, rppd_down, rppd_up, caps=(13e-15, 26e-15, 11e-15)):
    values = {}
    for v in (25, 50, 75):
        values[f"down_{v}"], values[f"up_{v}"] = down[v], up[v]
        values[f"rppd_down_{v}"], values[f"rppd_up_{v}"] = rppd_down, rppd_up
    values["pad_c"], values["pg_c"], values["ng_c"] = caps
    return values


def test_figures_read_each_direction_at_its_own_operating_point():
    down = {25: 550.0, 50: 566.5, 75: 600.0}
    up = {25: 570.0, 50: 556.0, 75: 500.0}
    out = leg_share.leg_figures(printed(down, up, 0.76, 0.70))
    assert out["count_down"] == pytest.approx(11.0)
    assert out["count_up"] == pytest.approx(10.0)
    assert out["down_mid_pct"] == pytest.approx(3.0)
    assert out["up_mid_pct"] == pytest.approx(11.2)
    assert out["rppd_down_pct"] == pytest.approx(76.0)
    assert out["rppd_up_pct"] == pytest.approx(70.0)
    assert out["pad_off_ff"] == pytest.approx(13.0)
    assert out["pg_ff"] == pytest.approx(26.0)
    assert out["ng_ff"] == pytest.approx(11.0)


def test_deck_prints_every_value_that_the_figures_read():
    deck = leg_share.leg_deck("s76", "header.lib", "cells.spice")
    for name in leg_share.NAMES:
        assert f"let {name} =" in deck
    assert "ng=14" in deck and "l=4.26u" in deck


def test_block_deck_drives_leg_zero_and_reads_its_drain():
    deck = leg_share.leg_deck("block", "header.lib", "cells.spice")
    instance = next(line for line in deck.splitlines() if line.startswith("Xs "))
    words = instance.split()
    assert words[1] == "pg" and words[17] == "ng"
    assert words[2:17] == ["vdd"] * 15 and words[18:33] == ["vss"] * 15
    assert words[-1] == "sst_out" and len(words) == 1 + 64 + 4 + 1
    assert "xd0.xs.d_p0" in deck
    assert "/ 16" in deck


def test_missing_value_fails():
    log = "down_25 = 5.5e+02\nup_25 = 5.6e+02\n"
    with pytest.raises(SystemExit):
        runner.parse_meas(log, leg_share.NAMES, "s76")
