"""sst_out's pad-capacitance deck on a known load, and the EXTBlock step of the layout build."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
PINS = " ".join([f"pg_p{i}" for i in range(16)] + [f"ng_p{i}" for i in range(16)]
                + [f"pg_n{i}" for i in range(16)] + [f"ng_n{i}" for i in range(16)])


def stub(cap_p_ff, cap_n_ff):
    """A stand-in for sst_out: each pad a resistor to a rail and a known capacitor."""
    return "\n".join([f".subckt sst_out {PINS} padp padn vdd vss",
                      "Rp padp vss 900", f"Cp padp vss {cap_p_ff}f",
                      "Rn padn vdd 1.3k", f"Cn padn vss {cap_n_ff}f", ".ends sst_out"])


def run_pad_deck(tmp_path, block, drop=None):
    with open(os.path.join(ROOT, "benches", "sst_pad.sp")) as f:
        deck = f.read()
    assert ".include spice/sst_out.sp" in deck
    deck = deck.replace(".include spice/sst_out.sp", ".param vdd=1.2 legs=11\n" + block)
    if drop:
        deck = "\n".join(l for l in deck.splitlines() if not l.startswith(drop))
    path = tmp_path / "sst_pad.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=60)  # measured 0.1 s
    return dict((m.group(1), float(m.group(2))) for m in
                re.finditer(r"^(pad_cap\w*)\s*=\s*([-+0-9.eE]+)", out.stdout, re.M)), out.stdout


@pytest.mark.parametrize("cap_p, cap_n", [(100.0, 40.0), (40.0, 100.0)])
def test_pad_cap_known_answer_and_the_worse_side(tmp_path, cap_p, cap_n):
    figures, log = run_pad_deck(tmp_path, stub(cap_p, cap_n))
    assert figures["pad_cap_p_ff"] == pytest.approx(cap_p, rel=0.03), log
    assert figures["pad_cap_n_ff"] == pytest.approx(cap_n, rel=0.03), log
    assert figures["pad_cap_ff"] == pytest.approx(max(cap_p, cap_n), rel=0.03), log


def test_pad_cap_without_its_triangle_fails(tmp_path):
    # ngspice's max() still prints the other side; the failed measure is what voids the run
    figures, log = run_pad_deck(tmp_path, stub(100.0, 40.0), drop="VTP ")
    assert "pad_cap_p_ff" not in figures, log
    assert re.search(r"^pad_cap_p_ff\s*=\s*failed", log, re.M), log


def run_extblock(gds):
    return subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", "extblock.py"), str(gds)],
                          capture_output=True, text=True, timeout=60)  # measured 0.3 s


def write_gds(path, cells):
    """A GDS of the given cells, each with one pSD (14/0) box, through $PYTHON_EXE's klayout."""
    script = ("import sys, klayout.db as db\n"
              "ly = db.Layout(); ly.dbu = 0.001\n"
              "top = ly.create_cell('top')\n"
              "for i, name in enumerate(sys.argv[2:]):\n"
              "    c = ly.create_cell(name)\n"
              "    c.shapes(ly.layer(14, 0)).insert(db.Box(0, 0, 1400, 2790))\n"
              "    top.insert(db.CellInstArray(c.cell_index(), db.Trans(i * 5000, 0)))\n"
              "ly.write(sys.argv[1])\n")
    subprocess.run([PYTHON_EXE, "-c", script, str(path)] + cells, check=True,
                   timeout=60)  # measured 0.3 s


def layer_boxes(path, layer, datatype):
    script = ("import sys, klayout.db as db\n"
              "ly = db.Layout(); ly.read(sys.argv[1])\n"
              "li = ly.find_layer(int(sys.argv[2]), int(sys.argv[3]))\n"
              "for c in ly.each_cell():\n"
              "    for s in (c.shapes(li).each() if li is not None else []):\n"
              "        print(c.name, s.box)\n")
    out = subprocess.run([PYTHON_EXE, "-c", script, str(path), str(layer), str(datatype)],
                         check=True, capture_output=True, text=True, timeout=60)  # measured 0.4 s
    return sorted(out.stdout.split("\n")[:-1])


def test_extblock_covers_each_rppd_and_nothing_else(tmp_path):
    gds = tmp_path / "a.gds"
    write_gds(gds, ["rppd_ABC", "sg13_lv_nmos_XYZ"])
    done = run_extblock(gds)
    assert done.returncode == 0, done.stderr
    assert layer_boxes(gds, 111, 0) == ["rppd_ABC (0,0;1400,2790)"]


def test_extblock_without_an_rppd_fails(tmp_path):
    gds = tmp_path / "b.gds"
    write_gds(gds, ["sg13_lv_nmos_XYZ"])
    assert run_extblock(gds).returncode != 0


def test_extblock_missing_file_fails(tmp_path):
    assert run_extblock(tmp_path / "none.gds").returncode != 0
