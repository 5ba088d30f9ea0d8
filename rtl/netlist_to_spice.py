#!/usr/bin/env python3
"""Write a synthesised top as a SPICE subcircuit of the kit's standard cells.

Usage: netlist_to_spice.py SYN_JSON CELL_SPICE [TOP] > NAME.sp
"""
import json
import re
import sys
from collections import Counter

SUPPLY = {"VDD": "vdd", "VSS": "vss"}
PORTS_PER_LINE = 22

# subcircuit, RTL ports in the subcircuit's order, and the blackbox (instance type, the top's
# ports that only it drives, its input pins whose nets become ports)
TOPS = {
    "tx_gearbox": {
        "subckt": "tx_gearbox",
        "ports": ["ck300", "rstn", "din", "dq_e", "dq_o", "wclk"],
        "blackbox": None,
    },
    "tx_logic": {
        "subckt": "tx_logic_rest",
        "ports": ["ck300", "hclk", "rstn", "din", "reg_write", "reg_address", "reg_write_data",
                  "reg_read_data", "cmp", "eu", "ed", "half", "cal_on", "mode", "phi1", "phi2",
                  "strobe", "dcc_en", "dcc_rail", "en_up", "en_dn", "sel"],
        "blackbox": {"type": "tx_gearbox", "outputs": ["dq_e", "dq_o", "wclk"],
                     "inputs": ["din", "rstn", "ck300"]},
    },
}


def cell_pin_orders(spice_text):
    """Pin order of every .subckt in the kit's cell file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", spice_text)
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = [w for w in words[2:] if "=" not in w]
    return orders


def cell_transistors(spice_text):
    """Number of MOS devices in every .subckt of the kit's cell file."""
    counts, current = {}, None
    for line in spice_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            counts[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "XxMm" and any("_lv_" in w or "_hv_" in w for w in words):
            counts[current] += 1
    return counts


def natural_key(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def plain(name):
    return re.sub(r"\W", "_", name)


def flat_names(module, port_order):
    """Bit id -> net name: ports first, then the RTL's named wires, then n<bit>."""
    names = {}
    ports = module["ports"]
    for port in port_order:
        bits = ports[port]["bits"]
        for i, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}{i}"
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = plain(name) if len(bits) == 1 else f"{plain(name)}{i}"
    # a net without an rtl name that feeds one cell input is named after that cell's output and
    # pin: the d of flop hi_e_q0 is hi_e_q0_d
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


def split_blackbox(module, top):
    """The kit cells, and the blackbox's input nets that become ports (pin, bits), for a top
    with a blackbox; checks that its outputs are the top's ports it alone drives."""
    box = TOPS[top]["blackbox"]
    cells = dict(module["cells"])
    if box is None:
        return cells, []
    boxes = [name for name, cell in cells.items() if cell["type"] == box["type"]]
    if len(boxes) != 1:
        raise SystemExit(f"netlist_to_spice: {len(boxes)} instances of {box['type']}, want 1")
    cell = cells.pop(boxes[0])
    for pin in box["outputs"]:
        if cell["connections"].get(pin) != module["ports"][pin]["bits"]:
            raise SystemExit(f"netlist_to_spice: {box['type']} pin {pin} is not the port {pin}")
    if sorted(cell["connections"]) != sorted(box["outputs"] + box["inputs"]):
        raise SystemExit(f"netlist_to_spice: {box['type']} pins {sorted(cell['connections'])}")
    box_bits = {b for pin in box["outputs"] for b in cell["connections"][pin]}
    for other in cells.values():
        for pin, bits in other["connections"].items():
            if other["port_directions"][pin] == "output" and box_bits & set(bits):
                raise SystemExit(f"netlist_to_spice: a cell drives {box['type']}'s output {pin}")
    port_bits = {b for p in module["ports"].values() for b in p["bits"]}
    handed = []
    for pin in box["inputs"]:
        bits = cell["connections"][pin]
        if any(not isinstance(b, int) for b in bits):
            raise SystemExit(f"netlist_to_spice: constant on {box['type']} pin {pin}")
        if not all(b in port_bits for b in bits):
            handed.append((pin, bits))
    return cells, handed


def instance_names(module, cells, names, orders):
    """(instance, cell type, Yosys cell name, cell) for each cell, each instance named after the
    net it drives where that net has an RTL name."""
    instances, counts = [], Counter()
    for cell_name, cell in cells.items():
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
        instances.append((inst, ctype, cell_name, cell))
    return sorted(instances, key=lambda t: natural_key(t[0]))


def read_top(json_path, spice_path, top):
    """The top's module, its kit cells, net names, instances and subcircuit port groups."""
    if top not in TOPS:
        raise SystemExit(f"netlist_to_spice: top {top} is none of {sorted(TOPS)}")
    spec = TOPS[top]
    modules = json.load(open(json_path))["modules"]
    if top not in modules:
        raise SystemExit(f"netlist_to_spice: {json_path} holds no module {top}")
    module = modules[top]
    orders = cell_pin_orders(open(spice_path).read())
    box = spec["blackbox"]
    want = spec["ports"] + (box["outputs"] if box else [])
    if sorted(module["ports"]) != sorted(want):
        raise SystemExit(f"netlist_to_spice: ports {sorted(module['ports'])} are not {want}")
    names = flat_names(module, want)
    written = [b for port in spec["ports"] for b in module["ports"][port]["bits"]]
    shared = sorted({names.get(b, str(b)) for b in written if written.count(b) > 1})
    if shared:
        raise SystemExit(f"netlist_to_spice: ports share a net ({shared}): a subcircuit can't")
    cells, handed = split_blackbox(module, top)
    instances = instance_names(module, cells, names, orders)
    groups = []
    for port in spec["ports"]:
        bits = module["ports"][port]["bits"]
        groups.append([port] if len(bits) == 1 else [f"{port}{i}" for i in range(len(bits))])
    for _, bits in handed:
        groups.append([names[b] for b in bits])
    groups.append(["vdd", "vss"])
    return module, names, instances, groups, orders


def port_lines(subckt, groups):
    """The .subckt line and its continuations: whole port groups, at most 22 names a line."""
    lines, current = [], []
    for group in groups:
        while group:
            if current and len(current) + len(group) > PORTS_PER_LINE:
                lines.append(current)
                current = []
            take = group[:PORTS_PER_LINE - len(current)]
            current += take
            group = group[len(take):]
    lines.append(current)
    return [f".subckt {subckt} " + " ".join(lines[0])] + ["+ " + " ".join(l) for l in lines[1:]]


def main(json_path, spice_path, top="tx_gearbox"):
    module, names, instances, groups, orders = read_top(json_path, spice_path, top)

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"netlist_to_spice: constant {bit!r} on a cell pin (expected tie cells)")
        return names.get(bit, f"n{bit}")

    lines_out = []
    cell_count = Counter()
    for inst, ctype, _, cell in instances:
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

    # fanout in cell inputs, for the header
    fanout = Counter()
    for _, _, _, cell in instances:
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                fanout[net(bits[0])] += 1
    inputs = {names[b] for p in module["ports"].values() if p["direction"] == "input"
              for b in p["bits"]}
    internal = max((c for n, c in fanout.items() if n not in inputs), default=0)

    out = sys.stdout
    total = sum(cell_count.values())
    parts = ", ".join(f"{n} {c}" for c, n in sorted(cell_count.items()))
    if top == "tx_gearbox":
        out.write("* tx_gearbox: generated from rtl/tx_gearbox.sv by `make netlist` (rtl/synth.tcl, "
                  "rtl/netlist_to_spice.py). Do not edit.\n")
        out.write("* 20:10 gearbox of the sst-tx lane as the kit's standard cells (sg13g2_stdcell, "
                  "mapped with the typical 1.20 V 25 C Liberty).\n")
        out.write("* Ports: ck300 rstn din0..din19 in; dq_e0..dq_e4 dq_o0..dq_o4 wclk out; vdd vss.\n")
        out.write("* The deck includes sg13g2_stdcell.spice and the kit's MOS models.\n")
        out.write(f"* Cells: {total} ({parts}).\n")
        out.write(f"* Fanout in cell inputs: ck300 {fanout['ck300']}, rstn {fanout['rstn']}, "
                  f"largest internal net {internal}.\n")
    else:
        mos = cell_transistors(open(spice_path).read())
        transistors = sum(mos[c] * n for c, n in cell_count.items())
        out.write("* tx_logic_rest: generated from rtl/tx_logic.sv and its modules by `make netlist` "
                  "(rtl/synth_logic.tcl, rtl/netlist_to_spice.py). Do not edit.\n")
        out.write("* tx_logic less tx_gearbox as the kit's standard cells (sg13g2_stdcell, mapped "
                  "with the typical 1.20 V 25 C Liberty).\n")
        out.write(f"* Cells: {total} ({parts}).\n")
        out.write(f"* Transistors: {transistors}.\n")
        out.write(f"* Fanout in cell inputs: ck300 {fanout['ck300']}, hclk {fanout['hclk']}, "
                  f"largest internal net {internal}.\n")
    for line in port_lines(TOPS[top]["subckt"], groups):
        out.write(line + "\n")
    for line in lines_out:
        out.write(line + "\n")
    out.write(f".ends {TOPS[top]['subckt']}\n")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
