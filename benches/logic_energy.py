#!/usr/bin/env python3
"""Energy of tx_logic less the gearbox in its run state, as the kit's standard cells."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "rtl"))

import measure  # noqa: E402
import netlist_to_spice  # noqa: E402
from spice_raw import read_raw  # noqa: E402

STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell")
CELL_SPICE = os.path.join(STDCELL, "spice", "sg13g2_stdcell.spice")
CELL_VERILOG = [os.path.join(STDCELL, "verilog", name)
                for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {KIT_OSDI}/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))

RTL_BUILD = os.path.join(ROOT, "build", "rtl")
REST_NETLIST = os.path.join(RTL_BUILD, "tx_logic_rest.sp")
REST_VERILOG = os.path.join(RTL_BUILD, "tx_logic_rest_syn.v")
REST_JSON = os.path.join(RTL_BUILD, "tx_logic_rest_syn.json")
GEARBOX_NETLIST = os.path.join(RTL_BUILD, "tx_gearbox.sp")
GEARBOX_RTL = os.path.join(ROOT, "rtl", "tx_gearbox.sv")
CAL_BLOCKS = {"cal_rep": os.path.join(ROOT, "spice", "cal_rep.sp"),
              "cal_cmp": os.path.join(ROOT, "spice", "cal_cmp.sp")}
CAL_SOURCES = os.path.join(ROOT, "benches", "cal_sources.sp")
RCAL_OHM = 100

# run state: the counts a calibration finds at tt, N post legs, din mode
COUNT = 11
N_POST = 2
LEGS = 16
WORD_BITS = 20

# start: every node at 0 V under the supplies (ngspice's initial solution is not used: it does
# not converge in reasonable time here), then currents into each flop's slave latch set its
# state and fall to nothing before the clocks start
SET_START_S = 0.2e-9
SET_CURRENT_A = 200e-6                  # about twice a latch keeper's drive
SET_END_S = 1.0e-9
SET_EDGE_S = 0.1e-9

# clocks and sources
T_CK300_S = 1.0 / 300e6
CK300_HIGH_S = 0.4 * T_CK300_S          # div5: high 2 of 5 ck periods
CK300_EDGE_S = 80e-12
CK300_OHM = 25
T_HCLK_S = 20e-9
HCLK_EDGE_S = 100e-12
HCLK_OHM = 50
DIN_EDGE_S = CK300_EDGE_S              # one breakpoint for both
DIN_OHM = 50
TIE_OHM = 1e3
FIRST_CK300_RISE_S = 30.0e-9             # after cal_cmp's enable has timed out (10 to 27 ns)
FIRST_HCLK_RISE_S = 33.0e-9

# estimated wire loads of the two clock nets and the gearbox inputs
CK300_WIRE_F = 600e-15
HCLK_WIRE_F = 350e-15
GEARBOX_DIN_WIRE_F = 5e-15

# the measured window: 16 ck300 cycles (160 bits) after two to settle, from mid low phase
SETTLE_CYCLES = 2
CYCLES = 16
BITS = 10 * CYCLES
TRAN_STEP_S = 20e-12
TRAN_MAX_STEP_S = 200e-12
SPICE_OPTIONS = "klu acct"

# the slave latch's node that carries Q in each flop type of the kit's netlist (dfrbpq_1:
# net5 = Q through two inverters), the one the power-up current sets
SLAVE_NODE = {"sg13g2_dfrbpq_1": "net5"}
SEQUENTIAL = re.compile(r"^sg13g2_(s?df|dl[hl]|s?lgcp)")

# the run state's outputs
OUTPUT_BUSES = {"eu": LEGS, "ed": LEGS, "en_up": LEGS, "en_dn": LEGS, "sel": LEGS,
                "reg_read_data": 8}
OUTPUT_BITS = ("half", "cal_on", "mode", "phi1", "phi2", "strobe", "dcc_en")
STATIC_INPUTS = {"rstn": 1, "reg_write": 1, "reg_address": 3, "reg_write_data": 8, "cmp": 1,
                 "dcc_rail": 1}
ADDRESS_STATUS = 5
STATUS_RUNNING = 0x08


class LogicEnergyError(RuntimeError):
    """The energy could not be measured: a missing file or tool, a crash, a broken state."""


def say(text):
    print(f"logic_energy.py: {text}".replace("=", ":"), file=sys.stderr)


def run_state_outputs(ku=COUNT, kd=COUNT, n_post=N_POST):
    """Slice map and calibration outputs in run: thermometer enables, the top n of the legs
    enabled both ways as post legs, the calibration interface idle, dcc off."""
    both = min(ku, kd)
    n = min(n_post, (both - 1) // 2)
    want = {"en_up": sum(1 << i for i in range(ku)), "en_dn": sum(1 << i for i in range(kd)),
            "sel": sum(1 << i for i in range(both - n, both)), "eu": 0, "ed": 0}
    want.update({name: 0 for name in OUTPUT_BITS})
    return want


# the synthesised netlist

def rest_cells(json_path=None, cell_spice=None):
    """Flops of the rest's netlist: (SPICE instance, cell type, Verilog cell, Q net, D net)."""
    json_path = json_path or REST_JSON
    cell_spice = cell_spice or CELL_SPICE
    for path in (json_path, cell_spice):
        if not os.path.isfile(path):
            raise LogicEnergyError(f"{path} is missing (run `make netlist`)")
    try:
        _, names, instances, _, _ = netlist_to_spice.read_top(json_path, cell_spice, "tx_logic")
    except SystemExit as err:
        raise LogicEnergyError(str(err)) from None
    flops = []
    for inst, ctype, cell_name, cell in instances:
        if ctype in SLAVE_NODE:
            if not re.fullmatch(r"[A-Za-z_]\w*", cell_name):
                raise LogicEnergyError(f"cell {cell_name} has no plain name (rtl/synth_logic.tcl "
                                       "renames every cell)")
            q, d = cell["connections"]["Q"][0], cell["connections"]["D"][0]
            flops.append((inst, ctype, cell_name, names.get(q, f"n{q}"), names.get(d, f"n{d}")))
        elif SEQUENTIAL.match(ctype):
            raise LogicEnergyError(f"{inst} is a {ctype}, whose slave latch is not known here")
    if not flops:
        raise LogicEnergyError(f"{json_path}: no flops")
    return flops


# run state from Icarus

def din_words(n_words):
    """The lane's PRBS7 words, bit 0 of word j being bit 20 j of the sequence."""
    bits = measure.prbs7(n_words * WORD_BITS)
    return [sum(int(bits[WORD_BITS * j + i]) << i for i in range(WORD_BITS))
            for j in range(n_words)]


def state_bench(flops, first_word):
    """An Icarus bench of the gate netlist: reset, ck300 started, N written, the searches run
    against a comparator that trips at COUNT, then two snapshots of every flop (Q, D) and port,
    64 ck300 cycles apart, once the status reads running."""
    snap = []
    for _, _, cell, _, _ in flops:
        snap.append(f'    $display("flop {cell} %b %b", dut.{cell}.Q, dut.{cell}.D);')
    for name in list(OUTPUT_BUSES) + list(OUTPUT_BITS) + list(STATIC_INPUTS):
        snap.append(f'    $display("port {name} %b", {name});')
    snap_text = "\n".join(snap)
    return f"""`timescale 1ns / 1ps

module tb_logic_run_state;

  localparam real T_CK300_NS = 10.0 / 3.0;
  localparam real T_HCLK_NS  = 20.0;
  localparam int  COUNT      = {COUNT};

  logic        ck300 = 1'b0;
  logic        hclk = 1'b0;
  logic        rstn = 1'b0;
  logic        ck300_running = 1'b0;
  logic [19:0] din = 20'd{first_word};
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = '0;
  logic [7:0]  reg_write_data = '0;
  logic        cmp = 1'b0;
  logic        dcc_rail = 1'b0;
  logic [4:0]  dq_e, dq_o;
  logic        wclk, half, cal_on, mode, phi1, phi2, strobe, dcc_en;
  logic [7:0]  reg_read_data;
  logic [15:0] eu, ed, en_up, en_dn, sel;

  tx_logic dut (
    .ck300 (ck300), .hclk (hclk), .rstn (rstn), .din (din), .dq_e (dq_e), .dq_o (dq_o),
    .wclk (wclk), .reg_write (reg_write), .reg_address (reg_address),
    .reg_write_data (reg_write_data), .reg_read_data (reg_read_data), .cmp (cmp), .eu (eu),
    .ed (ed), .half (half), .cal_on (cal_on), .mode (mode), .phi1 (phi1), .phi2 (phi2),
    .strobe (strobe), .dcc_en (dcc_en), .dcc_rail (dcc_rail), .en_up (en_up), .en_dn (en_dn),
    .sel (sel)
  );

  always #(T_HCLK_NS / 2) hclk = ~hclk;

  always begin
    if (ck300_running) begin
      #(T_CK300_NS / 2) ck300 = 1'b1;
      #(T_CK300_NS / 2) ck300 = 1'b0;
    end else begin
      @(ck300_running);
    end
  end

  // comparator: the count is too small below COUNT, in both modes
  function automatic int ones(input logic [15:0] legs);
    int n = 0;
    for (int i = 0; i < 16; i++) if (legs[i] === 1'b1) n++;
    return n;
  endfunction

  int decisions = 0;

  always @(posedge strobe) begin
    decisions++;
    #1.5 cmp = (mode ? ones(eu) : ones(ed)) < COUNT;
  end

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge hclk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge hclk);
    reg_write      = 1'b0;
    reg_write_data = '0;
  endtask

  task automatic snapshot(input int which);
    $display("snapshot %0d", which);
{snap_text}
  endtask

  logic [7:0] status;
  real        t_end;

  initial begin
    repeat (3) @(posedge hclk);
    #1 rstn = 1'b1;
    #7 ck300_running = 1'b1;
    repeat (4) @(posedge hclk);
    write_register(3'd2, 8'd{N_POST});
    write_register(3'd0, 8'h01);
    @(negedge hclk);
    reg_address = 3'd{ADDRESS_STATUS};
    t_end = $realtime + 12000.0;
    status = '0;
    while ($realtime < t_end && (status & 8'h{STATUS_RUNNING:02x}) == 0) begin
      #100;
      status = reg_read_data;
    end
    $display("status %b", status);
    $display("decisions %0d", decisions);
    repeat (100) @(posedge hclk);
    @(negedge ck300);
    #(T_CK300_NS / 4);
    snapshot(0);
    repeat (64) @(posedge ck300);
    @(negedge ck300);
    #(T_CK300_NS / 4);
    snapshot(1);
    $finish;
  end

endmodule
"""


def parse_state(log, flops):
    """Flop and port values of the two snapshots; raises unless both are complete,
    known and equal and every flop's D equals its Q (nothing would move at the next edge)."""
    snaps, current = [], None
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "snapshot":
            current = {"flop": {}, "port": {}}
            snaps.append(current)
        elif words[0] in ("flop", "port") and current is not None:
            if words[0] == "flop":
                if len(words) != 4 or any(w not in ("0", "1") for w in words[2:]):
                    raise LogicEnergyError(f"Icarus state line unknown or garbled: '{line}'")
                current["flop"][words[1]] = (int(words[2]), int(words[3]))
            else:
                if len(words) != 3 or not re.fullmatch(r"[01]+", words[2]):
                    raise LogicEnergyError(f"Icarus state line unknown or garbled: '{line}'")
                current[words[0]][words[1]] = int(words[2], 2)
    if len(snaps) != 2:
        raise LogicEnergyError(f"Icarus printed {len(snaps)} snapshots, want 2")
    first, second = snaps
    want_flops = {cell for _, _, cell, _, _ in flops}
    want_ports = set(OUTPUT_BUSES) | set(OUTPUT_BITS) | set(STATIC_INPUTS)
    for snap in snaps:
        if set(snap["flop"]) != want_flops or set(snap["port"]) != want_ports:
            raise LogicEnergyError("an Icarus snapshot is incomplete")
    if first != second:
        moved = [k for k in want_flops if first["flop"][k] != second["flop"][k]]
        raise LogicEnergyError(f"the state moved over 64 ck300 cycles: {sorted(moved)[:8]}")
    moving = sorted(cell for cell, (q, d) in first["flop"].items() if q != d)
    if moving:
        raise LogicEnergyError(f"flops whose D is not Q in run: {moving[:8]}")
    return first


def run_state(run_dir, flops, first_word, rest_verilog=None):
    """The run state from Icarus on the gate netlist; checks it against the run's outputs."""
    rest_verilog = rest_verilog or REST_VERILOG
    for path in [rest_verilog, GEARBOX_RTL] + CELL_VERILOG:
        if not os.path.isfile(path):
            raise LogicEnergyError(f"{path} is missing")
    bench = os.path.join(run_dir, "tb_logic_run_state.sv")
    with open(bench, "w") as f:
        f.write(state_bench(flops, first_word))
    vvp = os.path.join(run_dir, "tb_logic_run_state.vvp")
    for cmd in (["iverilog", "-g2012", "-Wno-timescale", "-o", vvp, bench, rest_verilog,
                 GEARBOX_RTL] + CELL_VERILOG, ["vvp", "-n", vvp]):
        try:
            res = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as err:
            raise LogicEnergyError(f"{cmd[0]} did not run: {err}") from None
        log = res.stdout + "\n".join(l for l in res.stderr.splitlines()
                                     if "sorry: ifnone with an edge-sensitive path" not in l)
        with open(os.path.join(run_dir, f"{cmd[0]}.log"), "w") as f:
            f.write(log)
        if res.returncode != 0 or re.search(r"\berror\b", log, re.I):
            raise LogicEnergyError(f"{cmd[0]} exited {res.returncode}; see {run_dir}/{cmd[0]}.log")
    state = parse_state(log, flops)
    m = re.search(r"^status ([01]{8})$", log, re.M)
    if not m or not int(m.group(1), 2) & STATUS_RUNNING:
        raise LogicEnergyError("the gate netlist did not reach run in Icarus")
    for name, value in run_state_outputs().items():
        if state["port"][name] != value:
            raise LogicEnergyError(f"Icarus run state: {name} is {state['port'][name]:b}, "
                                   f"want {value:b}")
    return state


# the deck

def bit_list(name, width):
    return [name] if width == 1 else [f"{name}{i}" for i in range(width)]


def ck300_rise_s(k):
    """Start of the k-th rising edge of ck300's source (k = 0 the first)."""
    return FIRST_CK300_RISE_S + k * round(T_CK300_S, 15)


def window_s():
    """The measured window: from mid low phase before rising edge SETTLE_CYCLES, 16 cycles."""
    t0 = ck300_rise_s(SETTLE_CYCLES) - (T_CK300_S - CK300_HIGH_S) / 4
    return t0, t0 + CYCLES * T_CK300_S


def din_lines(words, vdd):
    """din from PWL sources through 50 ohm: word j + 1 replaces word j at ck300's rising edge
    2 j + 1, midway between the edges that would capture them."""
    lines = []
    for i in range(WORD_BITS):
        level = (words[0] >> i) & 1
        points = [(0.0, level)]
        for j in range(1, len(words)):
            new = (words[j] >> i) & 1
            if new != level:
                t = ck300_rise_s(2 * j - 1)
                points += [(t, level), (t + DIN_EDGE_S, new)]
                level = new
        text = " ".join(f"{t * 1e12:.3f}p {v * vdd:g}" for t, v in points)
        lines += [f"vdin{i} din{i}_src 0 pwl({text})", f"rdin{i} din{i}_src din{i} {DIN_OHM}"]
    return lines


def rest_ports(netlist_path):
    with open(netlist_path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    m = re.search(r"^\.subckt tx_logic_rest (.*)$", text, re.M)
    if not m:
        raise LogicEnergyError(f"{netlist_path} holds no subcircuit tx_logic_rest")
    return m.group(1).split()


def state_setting_line(name, node, q):
    """A current into (q = 1) or out of (q = 0) a slave latch's Q node after the start, falling
    to exactly 0 A before the clocks start: an open circuit from then on."""
    a = SET_CURRENT_A if q else -SET_CURRENT_A
    return (f"iset_{name} 0 {node} pwl(0 0 {SET_START_S * 1e12:.1f}p 0 "
            f"{(SET_START_S + SET_EDGE_S) * 1e12:.1f}p {a:g} "
            f"{(SET_END_S - SET_EDGE_S) * 1e12:.1f}p {a:g} {SET_END_S * 1e12:.1f}p 0)")


def subckts_in(path):
    with open(path) as f:
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", f.read(), re.I | re.M)}


def cal_includes(header_lines):
    """Include lines for the calibration blocks and the bench's reference sources, or None if
    neither block exists yet. A block the header's netlist provides is taken from there."""
    present = [name for name, path in CAL_BLOCKS.items() if os.path.isfile(path)]
    if not present:
        return None
    if len(present) != len(CAL_BLOCKS):
        raise LogicEnergyError(f"only {present} of the calibration blocks exist")
    if not os.path.isfile(CAL_SOURCES):
        raise LogicEnergyError(f"{CAL_SOURCES} is missing: the replica needs the bench's currents")
    provided = set()
    for line in header_lines:
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m and os.path.isfile(m.group(1).strip("'\"")):
            provided |= subckts_in(m.group(1).strip("'\""))
    return ([f".include {path}" for name, path in CAL_BLOCKS.items() if name not in provided]
            + ([] if "cal_sources" in provided else [f".include {CAL_SOURCES}"]))


def deck_text(header_lines, vdd, state, flops, words, t_stop_s, step_s, max_step_s, cal=None,
              rest_netlist=None, gearbox_netlist=None):
    """The deck: the rest on its own supply vlogic, the gearbox as its load on vgearbox, the
    calibration blocks (cal: their include lines, or None) on vcal with the bench's references,
    clocks and din through source resistances, the static inputs tied through 1 kohm to the
    bench's rail; every node starts at 0 V and each flop is then set to its run state."""
    rest_netlist = rest_netlist or REST_NETLIST
    gearbox_netlist = gearbox_netlist or GEARBOX_NETLIST
    for path in (rest_netlist, gearbox_netlist, CELL_SPICE):
        if not os.path.isfile(path):
            raise LogicEnergyError(f"{path} is missing (run `make netlist`)")
    ports = rest_ports(rest_netlist)
    gearbox_din = bit_list("gearbox_din", WORD_BITS)
    expected = (["ck300", "hclk", "rstn", "cmp"] + bit_list("din", WORD_BITS)
                + [b for name, width in STATIC_INPUTS.items() for b in bit_list(name, width)]
                + [b for name, width in OUTPUT_BUSES.items() for b in bit_list(name, width)]
                + list(OUTPUT_BITS) + gearbox_din + ["rstn_ck300", "vdd", "vss"])
    missing = [p for p in expected if p not in ports]
    if missing:
        raise LogicEnergyError(f"tx_logic_rest lacks ports {missing}")

    period = round(T_CK300_S, 15)
    ck300 = (f"pulse(0 {vdd:g} {FIRST_CK300_RISE_S * 1e12:.1f}p {CK300_EDGE_S * 1e12:.1f}p "
             f"{CK300_EDGE_S * 1e12:.1f}p {(CK300_HIGH_S - CK300_EDGE_S) * 1e12:.1f}p "
             f"{period * 1e12:.3f}p)")
    hclk = (f"pulse(0 {vdd:g} {FIRST_HCLK_RISE_S * 1e12:.1f}p {HCLK_EDGE_S * 1e12:.1f}p "
            f"{HCLK_EDGE_S * 1e12:.1f}p {(T_HCLK_S / 2 - HCLK_EDGE_S) * 1e12:.1f}p "
            f"{T_HCLK_S * 1e12:.1f}p)")
    lines = [f"sst-tx tx_logic less the gearbox in run, {CYCLES} ck300 cycles"] + list(header_lines)
    lines += [f".include {CELL_SPICE}", f".include {rest_netlist}", f".include {gearbox_netlist}"]
    lines += list(cal or [])
    lines += ["",
              "* supplies: the rest, the gearbox (its load), the bench's ties",
              f"vlogic vlogic 0 {vdd:g}",
              f"vgearbox vgearbox 0 {vdd:g}",
              f"vbench vbench 0 {vdd:g}",
              "",
              "* ck300, 40 % high as div5 gives it; the gearbox's copy from its own source",
              f"vck300 ck300_src 0 {ck300}",
              f"rck300 ck300_src ck300 {CK300_OHM}",
              f"cw_ck300 ck300 0 {CK300_WIRE_F * 1e15:g}f ; wire: about 3 mm of clock tree to 234 pins",
              f"vck300_gearbox ck300_gearbox_src 0 {ck300}",
              f"rck300_gearbox ck300_gearbox_src ck300_gearbox {CK300_OHM}",
              "",
              "* host clock",
              f"vhclk hclk_src 0 {hclk}",
              f"rhclk hclk_src hclk {HCLK_OHM}",
              f"cw_hclk hclk 0 {HCLK_WIRE_F * 1e15:g}f ; wire: about 1.8 mm of clock tree to 80 pins",
              "",
              "* din: the lane's PRBS7 words"]
    lines += din_lines(words, vdd)
    lines += ["", "* static inputs at their run levels"]
    for name, width in STATIC_INPUTS.items():
        if name == "cmp" and cal is not None:
            continue
        value = state["port"][name]
        for i, node in enumerate(bit_list(name, width)):
            rail = "vbench" if (value >> i) & 1 else "0"
            lines.append(f"rtie_{node} {node} {rail} {TIE_OHM:g}")
    if cal is not None:
        lines += ["", "* calibration blocks, driven by the logic, with the bench's references and "
                  "the board's rcal",
                  f"vcal vcal 0 {vdd:g}"]
        lines += wrap("xrep " + " ".join(bit_list("eu", LEGS) + bit_list("ed", LEGS))
                      + " half cal_on ical_up ical_dn irc rcal repup repdn vcal 0 cal_rep")
        lines += ["xcmp rcal repup repdn mode phi1 phi2 strobe cmp vcal 0 cal_cmp",
                  "xsources irc ical_up ical_dn vbench 0 cal_sources",
                  f"rrcal rcal 0 {RCAL_OHM}"]

    nodes = [{"vdd": "vlogic", "vss": "0"}.get(p, p) for p in ports]
    lines += ["", "* the rest, and the gearbox as its load"]
    lines += wrap("xrest " + " ".join(nodes) + " tx_logic_rest")
    lines += wrap("xgearbox ck300_gearbox rstn_ck300 " + " ".join(gearbox_din) + " "
                  + " ".join(bit_list("dq_e", 5) + bit_list("dq_o", 5))
                  + " wclk vgearbox 0 tx_gearbox")
    lines += [f"cw_{n} {n} 0 {GEARBOX_DIN_WIRE_F * 1e15:g}f ; wire" for n in gearbox_din]

    lines += ["", "* run state: each flop's slave latch as Icarus left it"]
    for inst, ctype, cell, _, _ in flops:
        node = f"xrest.{inst.lower()}.{SLAVE_NODE[ctype]}"
        lines.append(state_setting_line(inst[1:].lower(), node, state["flop"][cell][0]))

    saves = ["i(vlogic)", "i(vck300)", "i(vhclk)"]
    saves += ["i(vcal)", "v(repup)", "v(repdn)"] if cal is not None else []
    saves += [f"v({p})" for p in ports if p not in ("vdd", "vss")]
    saves += [f"v({rest_node(q, ports)})" for _, _, _, q, _ in flops if q not in ports]
    lines += [""] + [".save " + " ".join(saves[k:k + 8]) for k in range(0, len(saves), 8)]
    lines += [f".options {SPICE_OPTIONS}", f".tran {step_s * 1e12:g}p {t_stop_s * 1e12:.1f}p 0 "
              f"{max_step_s * 1e12:g}p uic", ".end"]
    return "\n".join(lines) + "\n"


def rest_node(net, ports):
    """The deck's name of a net of the rest: its own name where it is a port, else inside xrest."""
    return net.lower() if net in ports else f"xrest.{net.lower()}"


def wrap(line, width=100):
    words = line.split()
    out, current = [], words[0]
    for w in words[1:]:
        if len(current) + 1 + len(w) > width:
            out.append(current)
            current = "+ " + w
        else:
            current += " " + w
    return out + [current]


def run_ngspice(run_dir, name, text):
    """ngspice on the deck in run_dir (one thread); returns its CPU seconds; raises on any
    error in its log or a non-zero exit."""
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    log_path = os.path.join(run_dir, f"{name}.log")
    # this child's own CPU time, so that a deck run beside it in another thread is not counted
    try:
        with open(log_path, "w") as f:
            proc = subprocess.Popen(["ngspice", "-b", deck, "-r",
                                     os.path.join(run_dir, f"{name}.raw")],
                                    cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
    except OSError as err:
        raise LogicEnergyError(f"ngspice did not run: {err}") from None
    with open(log_path) as f:
        log = f.read()
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|\bfailed\b|singular matrix|timestep too small|aborted", l, re.I)
           and not re.search(r"warning", l, re.I)]
    if proc.returncode != 0 or bad:
        raise LogicEnergyError(f"ngspice on {name} (exit {proc.returncode}): "
                               f"{' | '.join(bad[:5]) or 'see ' + log_path}")
    return usage.ru_utime + usage.ru_stime


# measurement

def charge_energy_pj_per_bit(t_s, i_a, vdd, t0_s, t1_s, n_bits):
    """Energy a CMOS driver's supply gives a load, per bit.

        E = (vdd / n_bits) * integral from t0 to t1 of max(i(t), 0) dt,  in pJ

    i is the current into the load (positive while it charges): the driver draws from its
    supply only the charge it pushes into the load.
    """
    v = measure._scalar("vdd", vdd)
    if v <= 0:
        raise ValueError(f"vdd {v} is not positive")
    t, i = measure._waveform(t_s, i_a, "i_a")
    return measure.energy_pj_per_bit(t, v * np.maximum(i, 0.0), t0_s, t1_s, n_bits)


def held_levels(t_s, v_v, want, vdd, name, t_from_s=0.0):
    """Raises unless v stays on the side of vdd / 2 that want (0 or 1) gives from t_from on,
    and ends within 10 % of vdd of its rail."""
    t = np.asarray(t_s, dtype=float)
    v = np.asarray(v_v, dtype=float)
    if v.size == 0 or v.shape != t.shape or not np.all(np.isfinite(v)):
        raise LogicEnergyError(f"{name}: no finite waveform")
    v = v[t >= t_from_s]
    if v.size == 0:
        raise LogicEnergyError(f"{name}: the record ends before {t_from_s:.3g} s")
    if want:
        ok = v.min() > vdd / 2 and v[-1] > 0.9 * vdd
    else:
        ok = v.max() < vdd / 2 and v[-1] < 0.1 * vdd
    if not ok:
        raise LogicEnergyError(f"{name} did not hold {want}: {v.min():.3f} to {v.max():.3f} V, "
                               f"{v[-1]:.3f} V at the end")


def check_run(vec, state, flops, words, vdd, ports, cal):
    """The transistor run held the state from the clocks' start: every flop's Q and every output
    as Icarus left them (a flop fed by the comparator as the comparator holds cmp), and the
    gearbox's inputs following din word by word."""
    t = vec["time"]
    t_from = FIRST_CK300_RISE_S - CK300_EDGE_S
    want_cmp = state["port"]["cmp"]
    if cal is not None:
        want_cmp = int(float(np.interp(t_from, t, vec["v(cmp)"])) > vdd / 2)
        held_levels(t, vec["v(cmp)"], want_cmp, vdd, "cmp", t_from)
    for _, _, cell, q_net, d_net in flops:
        key = f"v({rest_node(q_net, ports)})"
        if key not in vec:
            raise LogicEnergyError(f"the raw file lacks {key}")
        if d_net == "cmp":
            # started from Icarus's cmp, it takes the comparator's at the first edge
            held_levels(t, vec[key], want_cmp, vdd, f"flop {q_net}", window_s()[0])
        else:
            held_levels(t, vec[key], state["flop"][cell][0], vdd, f"flop {q_net}", t_from)
    for name, value in list(state["port"].items()):
        if name in STATIC_INPUTS:
            continue
        width = OUTPUT_BUSES.get(name, 1)
        for i, node in enumerate(bit_list(name, width)):
            if f"v({node})" not in vec:
                raise LogicEnergyError(f"the raw file lacks v({node})")
            held_levels(t, vec[f"v({node})"], (value >> i) & 1, vdd, node, t_from)
    for j in range(len(words)):
        t_mid = ck300_rise_s(2 * j) + T_CK300_S / 2
        if t_mid > t[-1]:
            break
        for i in range(WORD_BITS):
            v = float(np.interp(t_mid, t, vec[f"v(gearbox_din{i})"]))
            if abs(v - vdd * ((words[j] >> i) & 1)) > 0.1 * vdd:
                raise LogicEnergyError(f"gearbox_din{i} is {v:.3f} V in word {j}: not din")


def logic_energy(run_dir, header_lines, vdd, step_s=TRAN_STEP_S, max_step_s=TRAN_MAX_STEP_S):
    """The deck's figures, per bit in pJ: the rest's cells (vlogic), the two clocks' loads (pins
    and wire, as vdd times the charge their drivers push in), the calibration blocks (vcal, None
    where they don't exist yet) and the sum; and the run's CPU seconds."""
    vdd = measure._scalar("vdd", vdd)
    if not 0.5 < vdd < 2.0:
        raise LogicEnergyError(f"vdd {vdd} V is not a supply of this kit's thin-oxide cells")
    header_lines = list(header_lines)
    if not header_lines or not all(l.strip().lower().startswith((".include", ".lib"))
                                   for l in header_lines):
        raise LogicEnergyError(f"header lines must be .include or .lib lines: {header_lines}")
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)

    t0, t1 = window_s()
    t_stop = t1 + T_CK300_S / 4
    words = din_words(int(np.ceil((t_stop - FIRST_CK300_RISE_S) / (2 * T_CK300_S))) + 2)
    flops = rest_cells()
    state = run_state(run_dir, flops, words[0])
    cal = cal_includes(header_lines)

    text = deck_text(header_lines, vdd, state, flops, words, t_stop, step_s, max_step_s, cal)
    cpu_s = run_ngspice(run_dir, "logic_energy", text)
    try:
        vec = read_raw(os.path.join(run_dir, "logic_energy.raw"))
    except ValueError as err:
        raise LogicEnergyError(str(err)) from None
    keys = ["time", "i(vlogic)", "i(vck300)", "i(vhclk)"]
    keys += ["i(vcal)", "v(cmp)"] if cal is not None else []
    for key in keys:
        if key not in vec:
            raise LogicEnergyError(f"the raw file lacks {key}")
    check_run(vec, state, flops, words, vdd, rest_ports(REST_NETLIST), cal)
    t = vec["time"]
    try:
        cells = measure.energy_pj_per_bit(t, -vdd * vec["i(vlogic)"], t0, t1, BITS)
        clocks = (charge_energy_pj_per_bit(t, -vec["i(vck300)"], vdd, t0, t1, BITS)
                  + charge_energy_pj_per_bit(t, -vec["i(vhclk)"], vdd, t0, t1, BITS))
        calibration = (measure.energy_pj_per_bit(t, -vdd * vec["i(vcal)"], t0, t1, BITS)
                       if cal is not None else None)
    except ValueError as err:
        raise LogicEnergyError(str(err)) from None
    return {"energy_pj_per_bit": cells + clocks + (calibration or 0.0),
            "cells_pj_per_bit": cells, "clocks_pj_per_bit": clocks,
            "cal_pj_per_bit": calibration, "cpu_s": cpu_s, "flops": len(flops), "points": len(t)}


def logic_energy_pj_per_bit(run_dir, header_lines, vdd):
    """Energy per bit in pJ of tx_logic less the gearbox in run, 16 ck300 cycles on the kit's
    cells; raises LogicEnergyError on any failure."""
    return logic_energy(run_dir, header_lines, vdd)["energy_pj_per_bit"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER and "
                        "$SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    parser.add_argument("--run-dir", help="work folder (default $SIGNOFF_DIR/logic_energy, else "
                        "build/logic_energy)")
    parser.add_argument("--step-ps", type=float, default=TRAN_STEP_S * 1e12)
    parser.add_argument("--max-step-ps", type=float, default=TRAN_MAX_STEP_S * 1e12)
    args = parser.parse_args(argv)
    try:
        if args.header:
            header = [f".include {os.path.abspath(args.header)}"]
        else:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
            if not all(os.environ.get(n) for n in names):
                raise LogicEnergyError("give --header or run under signoff")
            header = [f".include {os.environ[n]}" for n in names]
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        run_dir = args.run_dir or os.path.join(os.environ.get("SIGNOFF_DIR")
                                               or os.path.join(ROOT, "build"), "logic_energy")
        result = logic_energy(run_dir, header, vdd, args.step_ps * 1e-12, args.max_step_ps * 1e-12)
    except (LogicEnergyError, ValueError, OSError) as err:
        say(f"FAILED: {err}")
        return 1
    for name in ("energy_pj_per_bit", "cells_pj_per_bit", "clocks_pj_per_bit", "cal_pj_per_bit",
                 "cpu_s"):
        if result[name] is None:
            say(f"{name}: the calibration blocks are not built yet")
        else:
            print(f"logic_{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
