import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import logic  # noqa: E402
from model import calibration  # noqa: E402

LEG_OHM = {"tt": 550.0, "slow": 621.0, "fast": 487.0}
T_CK300_S = 1.0 / 300e6


def ideal_table(path, leg_dn_ohm, leg_up_ohm):
    k = np.arange(calibration.COUNTS)
    drop_v = np.vstack([calibration.ideal_replica_drop_v(leg_dn_ohm, k),
                        calibration.ideal_replica_drop_v(leg_up_ohm, k)])
    calibration.write_replica_table(path, "ideal legs for a test", 0.3, (0.0, 0.0), drop_v)
    return path


@pytest.fixture
def tables(tmp_path):
    return {corner: ideal_table(tmp_path / f"replica_{corner}.txt", leg, leg)
            for corner, leg in LEG_OHM.items()}


def run_bench(tmp_path, tables, extra=()):
    args = [sys.executable, str(REPO / "benches" / "logic.py"), "--run-dir", str(tmp_path / "run"),
            "--tables"] + [f"{corner}={path}" for corner, path in tables.items()] + list(extra)
    res = subprocess.run(args, capture_output=True, text=True, cwd=REPO,
                         timeout=120)  # measured 0.3 to 4.4 s
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", res.stdout, re.M)}
    return res, figures


def test_logic_bench(tmp_path, tables):
    res, figures = run_bench(tmp_path, tables)
    assert res.returncode == 0, res.stderr[-4000:]
    assert figures["failures"] == 0, res.stderr[-4000:]
    assert figures["cal_cases"] >= 4
    assert figures["unknown_outputs"] == 0
    assert figures["prbs_bits_checked"] > 50000
    assert 0 < figures["cal_time_max_ns"] <= 2000
    assert "case rcal_open: 0 failures" in res.stderr
    # every printed line with ' = ' is a figure
    assert all(re.fullmatch(r"\w+ = [-+0-9.eE]+", line) for line in res.stdout.splitlines())


def test_logic_bench_missing_table_fails(tmp_path, tables):
    tables["slow"] = tmp_path / "absent.txt"
    res, figures = run_bench(tmp_path, tables)
    assert res.returncode != 0
    assert figures == {}


def test_logic_bench_garbled_table_fails(tmp_path, tables):
    lines = tables["fast"].read_text().splitlines()
    tables["fast"].write_text("\n".join(lines[:10] + lines[11:]) + "\n")
    res, figures = run_bench(tmp_path, tables)
    assert res.returncode != 0
    assert figures == {}


def test_search_tt(tmp_path, tables):
    result = logic.search(tables["tt"], tmp_path / "search", n_post=2)
    assert (result["found_up"], result["found_down"]) == (11, 11)
    assert (result["ku"], result["kd"], result["n_post"]) == (11, 11, 2)
    assert not result["cal_fail"] and not result["n_clamped"]
    assert result["en_up"] == [1] * 11 + [0] * 5
    assert result["sel"] == [0] * 9 + [1, 1] + [0] * 5

    lines, strobes = logic.trace_pwl(result["trace"], 1.2, 200.0, 40e-12)
    assert len(lines) == 2 * (6 + 32)
    cmp = calibration.table_decisions(calibration.read_replica_table(tables["tt"]))
    assert [(m, k) for _, m, k, _ in strobes] == [(0, 8), (0, 13), (0, 11), (0, 10),
                                                  (1, 8), (1, 13), (1, 11), (1, 10)]
    assert all(c == cmp[m, k] for _, m, k, c in strobes)
    # decisions 43 ck300 cycles apart within a search
    steps = np.diff([t for t, *_ in strobes[:4]]) / T_CK300_S
    assert np.allclose(steps, 43, atol=1e-3)


def test_search_override_clamps_n(tmp_path, tables):
    result = logic.search(tables["tt"], tmp_path / "search", n_post=5, override=(12, 10))
    assert (result["ku"], result["kd"]) == (12, 10)
    assert (result["found_up"], result["found_down"]) == (0, 0)
    assert result["n_post"] == 4 and result["n_clamped"]
    assert result["sel"] == [0] * 6 + [1] * 4 + [0] * 6
    lines, strobes = logic.trace_pwl(result["trace"], 1.2, 200.0, 40e-12)
    assert strobes == []


KNOWN_TRACE = """\
# a one-decision search
level 10000 0 0 0 0 0 0 0000 0000
level 20000 0 0 0 0 0 1 0000 0000
level 23333 1 0 0 0 1 1 0000 00ff
level 76667 0 0 0 0 1 1 0000 00ff
level 80000 0 1 0 0 1 1 0000 00ff
decision 160000 0 8 1
level 160000 0 0 1 0 1 1 0000 00ff
level 163333 0 0 0 0 1 1 0000 00ff
level 166667 0 0 0 0 0 0 0000 0000
"""


def test_trace_pwl_known_search(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(KNOWN_TRACE)
    lines, strobes = logic.trace_pwl(path, 1.2, 200.0, 40e-12)
    origin_ps = 20000 - 1e12 * T_CK300_S
    by_name = {line.split()[0]: line for line in lines}
    assert by_name["Vcal_on"] == ("Vcal_on cal_on_src 0 pwl(0.0p 0 3333.3p 0 3373.3p 1.2 "
                                  "150000.3p 1.2 150040.3p 0)")
    assert by_name["Rcal_on"] == "Rcal_on cal_on_src cal_on 200"
    assert by_name["Vstrobe"] == ("Vstrobe strobe_src 0 pwl(0.0p 0 143333.3p 0 143373.3p 1.2 "
                                  "146666.3p 1.2 146706.3p 0)")
    assert by_name["Ved7"].startswith("Ved7 ed7_src 0 pwl(0.0p 0 6666.3p 0 6706.3p 1.2 ")
    assert by_name["Ved8"] == "Ved8 ed8_src 0 pwl(0.0p 0)"
    assert by_name["Veu0"] == "Veu0 eu0_src 0 pwl(0.0p 0)"
    assert len(strobes) == 1
    t, mode, count, cmp = strobes[0]
    assert t == pytest.approx((160000 - origin_ps) * 1e-12)
    assert (mode, count, cmp) == (0, 8, 1)


@pytest.mark.parametrize("change", [
    ("decision 160000 0 8 1", "decision 160000 0 9 1"),      # count not on the legs
    ("decision 160000 0 8 1", "decision 160000 1 8 1"),      # mode not the trace's
    ("decision 160000 0 8 1", "decision 163333 0 8 1"),      # not at a strobe
    ("level 80000 0 1 0 0 1 1 0000 00ff", "level 80000 0 1 0 0 1 1 0000 00fg"),
    ("level 80000 0 1 0 0 1 1 0000 00ff", "level 80000 0 1 0 0 1 0000 00ff"),
    ("level 80000 0 1 0 0 1 1 0000 00ff", "level 80000 0 2 0 0 1 1 0000 00ff"),
    ("level 80000", "levels 80000"),
])
def test_trace_pwl_garbled_raises(tmp_path, change):
    path = tmp_path / "trace.txt"
    path.write_text(KNOWN_TRACE.replace(*change))
    with pytest.raises(ValueError):
        logic.trace_pwl(path, 1.2, 200.0, 40e-12)


def test_trace_pwl_missing_raises(tmp_path):
    with pytest.raises(OSError):
        logic.trace_pwl(tmp_path / "absent.txt", 1.2, 200.0, 40e-12)


@pytest.mark.parametrize("unsynchronised", [
    ("    .dcc_rail        (status_hclk[18]),", "    .dcc_rail        (dcc_rail),"),
    ("    .dcc_rail        (status_hclk[18]),", "    .dcc_rail        (u_dcc_rail_sync.meta),"),
    ("    .source_data       ({dcc_railed, found_down",
     "    .source_data       ({u_dcc_rail_sync.meta, found_down"),
])
def test_logic_bench_catches_an_unsynchronised_rail_read(tmp_path, tables, unsynchronised):
    # control bit 7 from the raw rail flag or the synchroniser's first flop, or the status
    # taking the first flop: the rail bit reads new before its status has crossed
    rtl = tmp_path / "rtl"
    shutil.copytree(REPO / "rtl", rtl)
    text = (rtl / "tx_logic.sv").read_text()
    assert text.count(unsynchronised[0]) == 1
    (rtl / "tx_logic.sv").write_text(text.replace(*unsynchronised))
    res, figures = run_bench(tmp_path, tables, ["--rtl", str(rtl)])
    assert res.returncode == 0, res.stderr[-4000:]
    assert figures["failures"] > 0
    logs = "".join(p.read_text() for p in (tmp_path / "run").glob("*.log"))
    assert re.search(r"FAIL at .*(control bit 7 (follows|reads)|the status takes)", logs)
