#!/usr/bin/env python3
"""Write the synthesised tx_gearbox as a SPICE subcircuit of the kit's standard cells.

Usage: netlist_to_spice.py SYN_JSON CELL_SPICE > tx_gearbox.sp

SYN_JSON is Yosys's JSON of the mapped netlist (rtl/synth.tcl). CELL_SPICE is the kit's
sg13g2_stdcell.spice: each instance's nodes follow that file's .subckt pin order, with the cells'
VDD/VSS pins on the subcircuit's vdd/vss. Bus bits get flat names (din[3] -> din3). An output pin
left open by synthesis gets its own net nc_<instance>_<pin>. The text depends only on the two
inputs' contents (no date, no path), so the same sources give the same file on every run.
"""
import json
import re
import sys
from collections import Counter

TOP = "tx_gearbox"
PORT_ORDER = ["ck300", "rstn", "din", "dq_e", "dq_o", "wclk"]   # the subcircuit's order
SUPPLY = {"VDD": "vdd", "VSS": "vss"}


def cell_pin_orders(spice_text):
    """Pin order of every .subckt in the kit's cell file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", spice_text)
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = [w for w in words[2:] if "=" not in w]
    return orders


def natural_key(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def flat_names(module):
    """Bit id -> net name: ports first, then the RTL's named wires, then n<bit>."""
    names = {}
    ports = module["ports"]
    for port in PORT_ORDER:
        bits = ports[port]["bits"]
        for i, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}{i}"
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(bits) == 1 else f"{name}{i}"
    # A net without an RTL name that feeds one cell input is named after that cell's output and
    # pin: the D of flop hi_e_q0 is hi_e_q0_d.
    sinks = {}
    for cell in module["cells"].values():
        dirs = cell["port_directions"]
        out_bits = [cell["connections"][p][0] for p in sorted(dirs) if dirs[p] == "output"
                    and p in cell["connections"]]
        for pin, bits in sorted(cell["connections"].items()):
            if dirs[pin] == "input" and isinstance(bits[0], int):
                sinks.setdefault(bits[0], []).append((out_bits, pin))
    for bit, sink in sorted(sinks.items()):
        if bit not in names and len(sink) == 1:
            out_bits, pin = sink[0]
            if out_bits and out_bits[0] in names:
                names[bit] = f"{names[out_bits[0]]}_{pin.lower()}"
    used = Counter(names.values())
    clash = [n for n, c in used.items() if c > 1]
    if clash:
        raise SystemExit(f"netlist_to_spice: flat net names clash: {clash}")
    return names


def main(json_path, spice_path):
    module = json.load(open(json_path))["modules"][TOP]
    orders = cell_pin_orders(open(spice_path).read())
    if sorted(module["ports"]) != sorted(PORT_ORDER):
        raise SystemExit(f"netlist_to_spice: ports {sorted(module['ports'])} are not {PORT_ORDER}")
    names = flat_names(module)

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"netlist_to_spice: constant {bit!r} on a cell pin (expected tie cells)")
        return names.get(bit, f"n{bit}")

    # Name each instance after the net it drives where that net has an RTL name.
    instances, counts = [], Counter()
    for cell in module["cells"].values():
        ctype = cell["type"]
        if ctype not in orders:
            raise SystemExit(f"netlist_to_spice: {ctype} has no SPICE model in the kit's cell file")
        outs = [p for p, d in sorted(cell["port_directions"].items()) if d == "output"]
        out_bits = [cell["connections"][p][0] for p in outs if p in cell["connections"]]
        named = [names[b] for b in out_bits if isinstance(b, int) and b in names]
        if named:
            inst = "X" + named[0]
        else:
            short = ctype.replace("sg13g2_", "")
            inst = f"X{short}_{counts[short]}"
            counts[short] += 1
        instances.append((inst, ctype, cell))

    lines_out = []
    cell_count = Counter()
    for inst, ctype, cell in sorted(instances, key=lambda t: natural_key(t[0])):
        nodes = []
        for pin in orders[ctype]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            elif cell["port_directions"].get(pin) == "output":
                nodes.append(f"nc_{inst[1:]}_{pin}")
            else:
                raise SystemExit(f"netlist_to_spice: {inst} ({ctype}) input {pin} unconnected")
        lines_out.append(f"{inst} {' '.join(nodes)} {ctype}")
        cell_count[ctype] += 1

    ports = []
    for port in PORT_ORDER:
        bits = module["ports"][port]["bits"]
        ports += [port] if len(bits) == 1 else [f"{port}{i}" for i in range(len(bits))]
    ports += ["vdd", "vss"]

    # Fanout of each net (cell input pins it drives), for the header.
    fanout = Counter()
    for _, _, cell in instances:
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                fanout[net(bits[0])] += 1
    inputs = {names[b] for p in module["ports"].values() if p["direction"] == "input"
              for b in p["bits"]}
    internal = max((c for n, c in fanout.items() if n not in inputs), default=0)

    out = sys.stdout
    out.write("* tx_gearbox: generated from rtl/tx_gearbox.sv by `make netlist` (rtl/synth.tcl, "
              "rtl/netlist_to_spice.py). Do not edit.\n")
    out.write("* 20:10 gearbox of the sst-tx lane as the kit's standard cells (sg13g2_stdcell, "
              "mapped with the typical 1.20 V 25 C Liberty).\n")
    out.write("* Ports: ck300 rstn din0..din19 in; dq_e0..dq_e4 dq_o0..dq_o4 wclk out; vdd vss.\n")
    out.write("* The deck includes sg13g2_stdcell.spice and the kit's MOS models.\n")
    total = sum(cell_count.values())
    parts = ", ".join(f"{n} {c}" for c, n in sorted(cell_count.items()))
    out.write(f"* Cells: {total} ({parts}).\n")
    out.write(f"* Fanout in cell inputs: ck300 {fanout['ck300']}, rstn {fanout['rstn']}, "
              f"largest internal net {internal}.\n")
    out.write(f".subckt {TOP} " + " ".join(ports[:22]) + "\n")
    out.write("+ " + " ".join(ports[22:]) + "\n")
    for line in lines_out:
        out.write(line + "\n")
    out.write(f".ends {TOP}\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
