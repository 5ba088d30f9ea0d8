"""Tests of the rest of tx_logic's netlist and of its run-state energy bench."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))

import logic_energy as le  # noqa: E402
from spice_raw import read_raw  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
T = le.T_CK300_S


def run(cmd, cwd, timeout):
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"}, timeout=timeout)
    assert res.returncode == 0, f"{cmd[0]} exited {res.returncode}:\n{(res.stdout + res.stderr)[-4000:]}"
    return res.stdout + res.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """`make netlist` into a temporary folder."""
    out = tmp_path_factory.mktemp("rtl")
    run(["make", "-s", "-C", str(REPO), "netlist", f"RTL_BUILD={out}"], REPO,
        timeout=120)  # measured 5.7 s
    return out


def spice_run(folder, name, lines):
    (folder / ".spiceinit").write_text(le.SPICEINIT)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    out = run(["ngspice", "-b", f"{name}.sp", "-r", f"{name}.raw"], folder,
              timeout=60)  # measured 0.03 to 1.1 s
    assert not re.search(r"^\s*error", out, re.I | re.M), out[-4000:]
    return read_raw(str(folder / f"{name}.raw"))


# netlist

def test_rest_holds_no_gearbox_cell_and_loses_no_flop(built, tmp_path):
    """The rest's flops and the gearbox's add up to those of tx_logic synthesised whole."""
    text = (built / "tx_logic_rest.sp").read_text()
    assert "tx_gearbox" not in re.findall(r"^X\S+ .* (\S+)$", text, re.M)
    rest = len(re.findall(r"^X.* sg13g2_dfrbpq_1$", text, re.M))
    gearbox = len(re.findall(r"^X.* sg13g2_dfrbpq_1$", (built / "tx_gearbox.sp").read_text(), re.M))
    lib = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    sources = " ".join(f"rtl/{m}.sv" for m in ("tx_reset_sync", "tx_sync_bit", "tx_sync_bus",
                       "tx_cal", "tx_seq", "tx_slicemap", "tx_prbs", "tx_regs", "tx_gearbox",
                       "tx_logic"))
    stat = tmp_path / "whole.txt"
    run(["yosys", "-q", "-p", f"read_liberty -lib {lib}; read_slang {sources} --top tx_logic; "
         f"synth -top tx_logic -flatten; dfflibmap -liberty {lib}; tee -o {stat} stat"], REPO,
        timeout=120)  # measured 2.9 s
    whole = int(re.search(r"(\d+)\s+\S*\s*sg13g2_dfrbpq_1", stat.read_text()).group(1))
    assert rest > 250 and gearbox == 25
    assert rest + gearbox == whole


def test_rest_netlist_is_deterministic(built, tmp_path):
    run(["make", "-s", "-C", str(REPO), "netlist", f"RTL_BUILD={tmp_path}"], REPO,
        timeout=120)  # measured 5.8 s
    assert (tmp_path / "tx_logic_rest.sp").read_text() == (built / "tx_logic_rest.sp").read_text()


def test_rest_ports_and_supplies(built):
    text = re.sub(r"\n\+", " ", (built / "tx_logic_rest.sp").read_text())
    ports = re.search(r"^\.subckt tx_logic_rest (.*)$", text, re.M).group(1).split()
    for p in ["ck300", "hclk", "rstn", "din0", "din19", "cmp", "en_up15", "sel0", "cal_on",
              "dcc_en", "dcc_rail", "gearbox_din0", "gearbox_din19", "rstn_ck300"]:
        assert p in ports
    assert ports[-2:] == ["vdd", "vss"]
    assert not any(p.startswith(("dq_e", "dq_o", "wclk")) for p in ports)
    assert not re.search(r"^Xwclk |^Xdq_e0 |^Xhi_e_q0 ", text, re.M)
    assert str(REPO) not in text and str(PDK_ROOT) not in text


def test_rest_cells_name_every_flop(built):
    flops = le.rest_cells(str(built / "tx_logic_rest_syn.json"))
    text = (built / "tx_logic_rest.sp").read_text()
    lines = {l.split()[0]: l.split() for l in text.splitlines() if l.startswith("X")}
    assert len(flops) == len(re.findall(r"sg13g2_dfrbpq_1$", text, re.M))
    for inst, ctype, cell, q, d in flops:
        assert lines[inst][-1] == ctype and lines[inst][1] == q and lines[inst][3] == d   # Q CLK D
        assert re.fullmatch(r"cell\d+", cell)
    assert [f[3] for f in flops if f[4] == "cmp"] == ["u_cal_cmp_q"]


def test_rest_cells_missing_json_fails(tmp_path):
    with pytest.raises(le.LogicEnergyError):
        le.rest_cells(str(tmp_path / "none.json"))


# run state in Icarus

def test_run_state_from_icarus(built, tmp_path):
    flops = le.rest_cells(str(built / "tx_logic_rest_syn.json"))
    state = le.run_state(str(tmp_path), flops, le.din_words(1)[0],
                         str(built / "tx_logic_rest_syn.v"))
    assert state["port"]["en_up"] == 0x7FF and state["port"]["en_dn"] == 0x7FF
    assert state["port"]["sel"] == 0x600 and state["port"]["cal_on"] == 0
    assert state["port"]["dcc_en"] == 0 and state["port"]["dcc_rail"] == 0
    assert all(q == d for q, d in state["flop"].values())
    assert 0 < sum(q for q, _ in state["flop"].values()) < len(flops)


def test_run_state_outputs_known_answer():
    want = le.run_state_outputs(11, 11, 2)
    assert want["sel"] == 0b11000000000 and want["en_up"] == 0x7FF
    # unequal counts in both orders; N clamped to (k - 1) / 2
    assert le.run_state_outputs(12, 9, 7)["sel"] == 0b111100000
    assert le.run_state_outputs(9, 12, 7)["sel"] == 0b111100000
    assert le.run_state_outputs(9, 12, 7)["en_dn"] == 0xFFF


def snapshot_log(flop_lines, extra=""):
    ports = "".join(f"port {n} 0\n" for n in list(le.OUTPUT_BUSES) + list(le.OUTPUT_BITS)
                    + list(le.STATIC_INPUTS))
    body = "".join(f"flop {c} {q} {d}\n" for c, q, d in flop_lines) + ports
    return f"snapshot 0\n{body}snapshot 1\n{body}{extra}"


FLOPS = [("X1", "sg13g2_dfrbpq_1", "c0", "a", "a_d"), ("X2", "sg13g2_dfrbpq_1", "c2", "b", "b_d")]


def test_parse_state_known_answer():
    state = le.parse_state(snapshot_log([("c0", 1, 1), ("c2", 0, 0)]), FLOPS)
    assert state["flop"] == {"c0": (1, 1), "c2": (0, 0)} and state["port"]["sel"] == 0


@pytest.mark.parametrize("log", [
    snapshot_log([("c0", 1, 0), ("c2", 0, 0)]),                     # D is not Q: would move
    snapshot_log([("c0", 1, 1), ("c2", 0, 0)]).replace("flop c0 1 1", "flop c0 0 0", 1),
    snapshot_log([("c0", 1, 1)]),                                   # a flop missing
    snapshot_log([("c0", "x", 1), ("c2", 0, 0)]),                   # unknown
    snapshot_log([("c0", 1, 1), ("c2", 0, 0)]).split("snapshot 1")[0],   # one snapshot
    "",
])
def test_parse_state_broken_fails(log):
    with pytest.raises(le.LogicEnergyError):
        le.parse_state(log, FLOPS)


# state setting on transistors

@pytest.mark.parametrize("q", [0, 1])
def test_power_up_sets_a_flop(tmp_path, q):
    """A lone flop, set at power-up as the bench sets each flop, holds Q with its D at the other
    value until the first rising clock edge, then takes D."""
    raw = spice_run(tmp_path, "flop", [
        "* one flop set at power-up",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".include {le.CELL_SPICE}",
        "vdd vdd 0 1.2",
        "vck ck_src 0 pulse(0 1.2 2n 80p 80p 1.5n 3.333n)", "rck ck_src ck 50",
        f"rd d {'0' if q else 'vdd'} 1k", "rr rb vdd 1k",
        "x1 q ck d rb vdd 0 sg13g2_dfrbpq_1", "cq q 0 5f",
        le.state_setting_line("x1", "x1.net5", q),
        ".options klu", ".tran 10p 4n 0 100p uic", ".end"])
    t, v = raw["time"], raw["v(q)"]
    held = v[(t > le.SET_END_S) & (t < 1.95e-9)]
    assert np.all(np.abs(held - 1.2 * q) < 0.1), f"Q did not hold {q}: {held.min()}..{held.max()}"
    assert abs(v[-1] - 1.2 * (1 - q)) < 0.1


def test_state_setting_current_ends_at_zero():
    line = le.state_setting_line("x", "x.net5", 1)
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    assert values[-1] == "0" and float(values[-2].rstrip("p")) * 1e-12 == pytest.approx(le.SET_END_S)
    assert le.SET_END_S < le.FIRST_CK300_RISE_S
    assert "-0.0002" in le.state_setting_line("x", "x.net5", 0)


# measurement

def test_energy_known_answer_inverter_and_capacitor(tmp_path):
    """A kit inverter toggling 200 fF at 100 MHz draws C V^2 a cycle from its supply; the
    source driving a 100 fF capacitor through 50 ohm gives it C V^2 a cycle."""
    c_load, c_clock, vdd, period, cycles = 200e-15, 100e-15, 1.2, 10e-9, 8
    raw = spice_run(tmp_path, "inv", [
        "* known answers",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".include {le.CELL_SPICE}",
        f"vdd vdd 0 {vdd}",
        f"vin in_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n {period * 1e9:g}n)", "rin in_src in 50",
        "x1 out in vdd 0 sg13g2_inv_1", f"cl out 0 {c_load * 1e15:g}f",
        f"vck ck_src 0 pulse(0 {vdd} 1n 80p 80p 4.92n {period * 1e9:g}n)", "rck ck_src ck 50",
        f"cck ck 0 {c_clock * 1e15:g}f",
        ".tran 10p 92n", ".end"])
    t0, t1, bits = 10e-9, 10e-9 + cycles * period, 10 * cycles
    supply = le.measure.energy_pj_per_bit(raw["time"], -vdd * raw["i(vdd)"], t0, t1, bits)
    clock = le.charge_energy_pj_per_bit(raw["time"], -raw["i(vck)"], vdd, t0, t1, bits)
    want_supply = c_load * vdd ** 2 * cycles / bits * 1e12
    want_clock = c_clock * vdd ** 2 * cycles / bits * 1e12
    assert supply == pytest.approx(want_supply, rel=0.05)
    assert clock == pytest.approx(want_clock, rel=0.02)
    # the current out of the load (wrong sign) gives the discharge's share only
    assert le.charge_energy_pj_per_bit(raw["time"], raw["i(vck)"], vdd, t0, t1, bits) \
        == pytest.approx(want_clock, rel=0.02)


def test_energy_known_answer_resistors(tmp_path):
    """A resistor across a source draws V / R throughout, V^2 / R * T over the window: the supply's
    and the clocks' measurements both give it, the currents taken from ngspice as the bench takes
    them; the other sign is refused (supply) or reads nothing (clock), and 2 R reads half."""
    vdd, r_ohm = 1.2, 1200.0
    t0, t1 = le.window_s()
    raw = spice_run(tmp_path, "dc", [
        "* dc loads", f"vdd vdd 0 {vdd}", f"rl vdd 0 {r_ohm:g}", f"vck ck 0 {vdd}",
        f"rck ck 0 {r_ohm:g}", f"vhalf half 0 {vdd}", f"rhalf half 0 {2 * r_ohm:g}",
        f".tran 100p {(t1 + T / 4) * 1e9:.3f}n", ".end"])
    t = raw["time"]
    want = vdd ** 2 / r_ohm * (t1 - t0) / le.BITS * 1e12              # 0.4 pJ/bit
    assert le.measure.energy_pj_per_bit(t, -vdd * raw["i(vdd)"], t0, t1, le.BITS) \
        == pytest.approx(want, rel=1e-6)
    assert le.charge_energy_pj_per_bit(t, -raw["i(vck)"], vdd, t0, t1, le.BITS) \
        == pytest.approx(want, rel=1e-6)
    assert le.charge_energy_pj_per_bit(t, -raw["i(vhalf)"], vdd, t0, t1, le.BITS) \
        == pytest.approx(want / 2, rel=1e-6)
    with pytest.raises(ValueError):
        le.measure.energy_pj_per_bit(t, vdd * raw["i(vdd)"], t0, t1, le.BITS)
    assert le.charge_energy_pj_per_bit(t, raw["i(vck)"], vdd, t0, t1, le.BITS) == 0.0


def test_bench_figures_known_answer_resistors(tmp_path, monkeypatch):
    """The bench's own figures on a deck of resistors across its sources (vlogic 1.2 kohm,
    vck300 2.4 kohm, vhclk 4.8 kohm, vcal 9.6 kohm): each V^2 / R * T over the window, in its
    own figure."""
    vdd = 1.2
    ohms = {"vlogic": 1200.0, "vck300": 2400.0, "vhclk": 4800.0, "vcal": 9600.0}

    def deck(header_lines, vdd, state, flops, words, t_stop_s, *_):
        lines = ["* resistors across the bench's sources"] + list(header_lines)
        for src, r_ohm in ohms.items():
            lines += [f"{src} n_{src} 0 {vdd}", f"r_{src} n_{src} 0 {r_ohm:g}"]
        return "\n".join(lines + ["vcmp cmp 0 0", f".tran 100p {t_stop_s * 1e9:.3f}n",
                                   ".end"]) + "\n"

    monkeypatch.setattr(le, "rest_cells", lambda *a: [])
    monkeypatch.setattr(le, "run_state", lambda *a: {"flop": {}, "port": {}})
    monkeypatch.setattr(le, "cal_includes", lambda header_lines: [])
    monkeypatch.setattr(le, "deck_text", deck)
    monkeypatch.setattr(le, "rest_ports", lambda path: [])
    monkeypatch.setattr(le, "check_run", lambda *a: None)

    def run_ngspice(run_dir, name, text):
        """ngspice as spice_run calls it, under a time-out."""
        spice_run(Path(run_dir), name, text.splitlines())
        return 0.0

    monkeypatch.setattr(le, "run_ngspice", run_ngspice)
    got = le.logic_energy(str(tmp_path), [f".lib {MODELS}/cornerMOSlv.lib mos_tt"], vdd)
    t0, t1 = le.window_s()
    want = {src: vdd ** 2 / r_ohm * (t1 - t0) / le.BITS * 1e12 for src, r_ohm in ohms.items()}
    assert got["cells_pj_per_bit"] == pytest.approx(want["vlogic"], rel=1e-6)        # 0.4
    assert got["clocks_pj_per_bit"] == pytest.approx(want["vck300"] + want["vhclk"], rel=1e-6)
    assert got["cal_pj_per_bit"] == pytest.approx(want["vcal"], rel=1e-6)            # 0.05
    assert got["energy_pj_per_bit"] == pytest.approx(sum(want.values()), rel=1e-6)   # 0.75


def test_charge_energy_synthetic_known_answer():
    """Charge 1 pF to 1.2 V and back in each of 16 cycles: 1.44 pJ a cycle, 0.144 pJ a bit."""
    t = np.linspace(0, 16 * T, 16001)
    phase = (t % T) / T
    i = np.where(phase < 0.25, 1, np.where((phase >= 0.5) & (phase < 0.75), -1, 0)) * 1.2e-12 / (T / 4)
    e = le.charge_energy_pj_per_bit(t, i, 1.2, 0, 16 * T, 160)
    assert e == pytest.approx(0.144, rel=0.01)
    assert le.charge_energy_pj_per_bit(t, i, 2.4, 0, 16 * T, 160) == pytest.approx(0.288, rel=0.01)


@pytest.mark.parametrize("bad", [
    dict(vdd=float("nan")), dict(vdd=-1.2), dict(i=np.full(101, np.nan)), dict(t1=20 * T),
    dict(n_bits=0)])
def test_charge_energy_bad_input_fails(bad):
    args = dict(t=np.linspace(0, 16 * T, 101), i=np.ones(101) * 1e-6, vdd=1.2, t0=0, t1=16 * T,
                n_bits=160)
    args.update(bad)
    with pytest.raises(ValueError):
        le.charge_energy_pj_per_bit(args["t"], args["i"], args["vdd"], args["t0"], args["t1"],
                                    args["n_bits"])


def test_held_levels_both_ways():
    t = np.linspace(0, 1e-9, 11)
    le.held_levels(t, np.full(11, 1.19), 1, 1.2, "high")
    le.held_levels(t, np.full(11, 0.01), 0, 1.2, "low")
    dip = np.full(11, 1.19)
    dip[5] = 0.5
    bump = np.full(11, 0.01)
    bump[5] = 0.7
    for v, want in ((dip, 1), (bump, 0), (np.full(11, 1.19), 0), (np.full(11, 0.01), 1),
                    (np.full(11, np.nan), 0)):
        with pytest.raises(le.LogicEnergyError):
            le.held_levels(t, v, want, 1.2, "node")


# stimulus and deck

def test_din_changes_at_odd_ck300_edges():
    words = [0b1, 0b10, 0b10]
    lines = le.din_lines(words, 1.2)
    pwl0 = next(l for l in lines if l.startswith("vdin0 "))
    pwl1 = next(l for l in lines if l.startswith("vdin1 "))
    t = le.ck300_rise_s(1) * 1e12
    assert f"{t:.3f}p 1.2 {t + le.DIN_EDGE_S * 1e12:.3f}p 0" in pwl0
    assert f"{t:.3f}p 0 {t + le.DIN_EDGE_S * 1e12:.3f}p 1.2" in pwl1
    assert pwl0.count("p ") == 3 and len(lines) == 2 * le.WORD_BITS


def test_din_words_are_the_lanes_prbs7():
    bits = le.measure.prbs7(40)
    words = le.din_words(2)
    assert [(words[1] >> i) & 1 for i in range(20)] == list(bits[20:40])


def test_window_is_16_cycles_in_a_quiet_phase():
    t0, t1 = le.window_s()
    assert t1 - t0 == pytest.approx(16 * T)
    fall_end = le.ck300_rise_s(le.SETTLE_CYCLES - 1) + le.CK300_HIGH_S + le.CK300_EDGE_S
    assert fall_end < t0 < le.ck300_rise_s(le.SETTLE_CYCLES)


@pytest.mark.parametrize("header", [[], ["* not an include"], ["garbage line"]])
def test_bad_header_fails_before_running(tmp_path, header):
    with pytest.raises(le.LogicEnergyError):
        le.logic_energy(str(tmp_path), header, 1.2)


@pytest.mark.parametrize("vdd", [0.0, 12.0, float("nan")])
def test_bad_vdd_fails_before_running(tmp_path, vdd):
    with pytest.raises((le.LogicEnergyError, ValueError)):
        le.logic_energy(str(tmp_path), [".include /work/x.spice"], vdd)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(le, "REST_JSON", str(tmp_path / "absent.json"))
    with pytest.raises(le.LogicEnergyError):
        le.logic_energy(str(tmp_path), [".include /work/x.spice"], 1.2)


def test_cal_includes_follow_the_files(tmp_path, monkeypatch):
    rep, cmp, src = tmp_path / "cal_rep.sp", tmp_path / "cal_cmp.sp", tmp_path / "cal_sources.sp"
    monkeypatch.setattr(le, "CAL_BLOCKS", {"cal_rep": str(rep), "cal_cmp": str(cmp)})
    monkeypatch.setattr(le, "CAL_SOURCES", str(src))
    assert le.cal_includes([".include x"]) is None
    rep.write_text(".subckt cal_rep a vdd vss\n.ends\n")
    with pytest.raises(le.LogicEnergyError):              # one block alone
        le.cal_includes([".include x"])
    cmp.write_text(".subckt cal_cmp a vdd vss\n.ends\n")
    with pytest.raises(le.LogicEnergyError):              # no bench references
        le.cal_includes([".include x"])
    src.write_text(".subckt cal_sources a vdd vss\n.ends\n")
    assert le.cal_includes([".include x"]) == [f".include {rep}", f".include {cmp}", f".include {src}"]
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt cal_rep a vdd vss\n.ends\n")
    assert le.cal_includes([".include x", f".include {netlist}"]) == [f".include {cmp}", f".include {src}"]
    netlist.write_text(".subckt cal_rep a\n.ends\n.subckt cal_cmp a\n.ends\n.subckt cal_sources a\n.ends\n")
    assert le.cal_includes([f".include {netlist}"]) == []


def test_deck_sets_every_flop_and_ties_the_inputs(built):
    flops = le.rest_cells(str(built / "tx_logic_rest_syn.json"))
    state = {"flop": {f[2]: (k % 2, k % 2) for k, f in enumerate(flops)},
             "port": {**{n: 0 for n in list(le.OUTPUT_BUSES) + list(le.OUTPUT_BITS)},
                      "rstn": 1, "reg_write": 0, "reg_address": 5, "reg_write_data": 0, "cmp": 1,
                      "dcc_rail": 0}}
    words = le.din_words(4)
    for cal in (None, [".include cal.sp"], []):        # absent, included, in the netlist
        text = le.deck_text([".include header.spice"], 1.2, state, flops, words, 1e-7, 20e-12,
                            200e-12, cal, str(built / "tx_logic_rest.sp"),
                            str(built / "tx_gearbox.sp"))
        lines = text.splitlines()
        assert lines[1] == ".include header.spice"
        for k, (inst, _, _, _, _) in enumerate(flops):
            line = next(l for l in lines if l.startswith(f"iset_{inst[1:].lower()} "))
            assert f"xrest.{inst.lower()}.net5" in line
            assert ("-0.0002" in line) == (k % 2 == 0)
        assert "rtie_rstn rstn vbench 1000" in lines
        assert "rtie_reg_address0 reg_address0 vbench 1000" in lines
        assert "rtie_reg_address1 reg_address1 0 1000" in lines
        assert "rtie_dcc_rail dcc_rail 0 1000" in lines
        assert ("rtie_cmp cmp vbench 1000" in lines) == (cal is None)
        assert any(l.startswith("xcmp ") for l in lines) == (cal is not None)
        assert (".include cal.sp" in lines) == bool(cal)
        assert re.search(r"^\.tran .* uic$", text, re.M)


def test_deck_s_replica_follows_cal_rep_s_ports(built):
    """irc takes the bench's 3 mA, rcal carries the board's resistor and cal_cmp's sense."""
    flops = le.rest_cells(str(built / "tx_logic_rest_syn.json"))
    state = {"flop": {f[2]: (0, 0) for f in flops},
             "port": {**{n: 0 for n in list(le.OUTPUT_BUSES) + list(le.OUTPUT_BITS)},
                      "rstn": 1, "reg_write": 0, "reg_address": 5, "reg_write_data": 0, "cmp": 0,
                      "dcc_rail": 0}}
    text = le.deck_text([".include header.spice"], 1.2, state, flops, le.din_words(4), 1e-7,
                        20e-12, 200e-12, [".include cal.sp"], str(built / "tx_logic_rest.sp"),
                        str(built / "tx_gearbox.sp"))
    lines = text.replace("\n+", " ").splitlines()
    ports = (REPO / "spice" / "cal_rep.sp").read_text().replace("\n+", " ").splitlines()[0].split()[2:]
    rep = next(l.split()[1:] for l in lines if l.startswith("xrep "))
    assert rep[-1] == "cal_rep" and len(rep) - 1 == len(ports)
    at = dict(zip(ports, rep))
    assert (at["irc"], at["rcal"], at["vdd"], at["vss"]) == ("irc", "rcal", "vcal", "0")
    assert next(l for l in lines if l.startswith("xsources ")).split()[1] == "irc"
    assert next(l for l in lines if l.startswith("xcmp ")).split()[1] == "rcal"
    assert f"rrcal rcal 0 {le.RCAL_OHM}" in lines


def test_netlist_writer_refuses_ports_on_one_net(built, tmp_path):
    """Two outputs on one net (one tie cell for both) would leave a port of the subcircuit
    unconnected: the writer must stop."""
    data = json.loads((built / "tx_logic_rest_syn.json").read_text())
    ports = data["modules"]["tx_logic"]["ports"]
    ports["sel"]["bits"][0] = ports["sel"]["bits"][1]
    broken = tmp_path / "shared.json"
    broken.write_text(json.dumps(data))
    res = subprocess.run([sys.executable, str(REPO / "rtl" / "netlist_to_spice.py"), str(broken),
                          str(le.CELL_SPICE), "tx_logic"], capture_output=True, text=True,
                         timeout=60)  # measured 0.1 s
    assert res.returncode != 0 and "share a net" in res.stderr


def test_netlist_writer_gearbox_default_top(built, tmp_path):
    """Without a top the writer writes tx_gearbox, as with the top named."""
    writer = [sys.executable, str(REPO / "rtl" / "netlist_to_spice.py"),
              str(built / "tx_gearbox_syn.json"), str(le.CELL_SPICE)]
    default = subprocess.run(writer, capture_output=True, text=True,
                             timeout=60)  # measured 0.07 s
    named = subprocess.run(writer + ["tx_gearbox"], capture_output=True, text=True,
                           timeout=60)  # measured 0.07 s
    assert default.returncode == 0 and named.returncode == 0, default.stderr + named.stderr
    assert default.stdout == named.stdout
    assert re.search(r"^\.subckt tx_gearbox ck300 rstn din0 ", default.stdout, re.M)
