"""benches/wiring.py: the legs' resistance reduced from rc netlists of known answer, and the
current density on drawn structures of known cuts and widths, written with klayout.db."""
import os
import re
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wiring  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LEGS_RC = os.path.join(CASES, "wiring_legs_rc.spice")
PADS, SUPPLIES = ["padp", "padn"], ["vdd", "vss"]

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUT = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125}
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
ACTIV, GATPOLY, PSD, POLYRES, SALBLOCK = 1, 5, 14, 128, 28


# rc netlists

# tests/cases/wiring_legs_rc.spice by hand: each part a sum of series resistors of its tree; p0's
# two nmos fingers of 1 and 3 um on 1 and 2 ohm read 0.25^2 x 1 + 0.75^2 x 2 = 1.1875 ohm
HAND_LEGS = {
    "p0": {"pad": 2.10, "down_drain": 2.1875, "down_supply": 1.3075, "up_drain": 2.5, "up_supply": 0.98},
    "p1": {"pad": 2.95, "down_drain": 2.0, "down_supply": 1.0, "up_drain": 2.6, "up_supply": 0.98},
    "p2": {"pad": 2.80, "down_drain": 2.0, "down_supply": 1.14, "up_drain": 2.7, "up_supply": 1.32},
    "n0": {"pad": 2.70, "down_drain": 1.9, "down_supply": 0.65, "up_drain": 2.5, "up_supply": 0.90},
    "n1": {"pad": 2.65, "down_drain": 2.0, "down_supply": 0.77, "up_drain": 2.3, "up_supply": 1.00},
}
# the bus or stripe from its pin to where the farthest leg leaves the leg next to it
HAND_COMMON = {"padp pad": 0.45, "padp down_supply": 0.30, "padp up_supply": 0.18,
               "padn pad": 0.30, "padn down_supply": 0.05, "padn up_supply": 0.40}


def hand_totals(legs):
    return {name: {**parts, "down": parts["pad"] + parts["down_drain"] + parts["down_supply"],
                   "up": parts["pad"] + parts["up_drain"] + parts["up_supply"]}
            for name, parts in legs.items()}


def swapped(text, first, second):
    """The text with names first and second exchanged, also within a node's name."""
    pattern = re.compile(rf"(?<![a-z0-9])({re.escape(first)}|{re.escape(second)})(?![a-z0-9])")
    return pattern.sub(lambda m: second if m.group(1) == first else first, text)


def case_text():
    with open(LEGS_RC) as f:
        return f.read()


def reduce(path, cell="sst_out"):
    network = wiring.RcNetwork(str(path), cell)
    legs = wiring.rc_legs(network, PADS, SUPPLIES)
    return legs, *wiring.leg_resistances(network, legs)


def test_rc_legs_known_answer():
    legs, results, common = reduce(LEGS_RC)
    assert list(legs) == ["n0", "n1", "p0", "p1", "p2"]
    assert {name: leg["pad"] for name, leg in legs.items()} == {
        "n0": "padn", "n1": "padn", "p0": "padp", "p1": "padp", "p2": "padp"}
    for name, parts in hand_totals(HAND_LEGS).items():
        assert results[name] == pytest.approx(parts, abs=1e-9), name
    assert common == pytest.approx(HAND_COMMON, abs=1e-9)


def test_rc_summary_known_answer():
    _, results, common = reduce(LEGS_RC)
    (where, worst), spreads, worst_spread = wiring.leg_summary(results)
    assert (where, worst) == ("p2 up", pytest.approx(6.82))
    assert spreads == {"up": pytest.approx(6.82 - 5.58), "down": pytest.approx(5.95 - 5.25)}
    assert worst_spread == pytest.approx(1.24)
    assert wiring.largest(common) == ("padp pad", pytest.approx(0.45))


def test_rc_worst_leg_in_both_orders(tmp_path):
    """The legs renamed end for end: the farthest and largest leg comes first."""
    path = tmp_path / "swapped.spice"
    path.write_text(swapped(case_text(), "p0", "p2"))
    _, results, common = reduce(path)
    hand = hand_totals(HAND_LEGS)
    hand["p0"], hand["p2"] = hand["p2"], hand["p0"]
    for name, parts in hand.items():
        assert results[name] == pytest.approx(parts, abs=1e-9), name
    assert common == pytest.approx(HAND_COMMON, abs=1e-9)
    (where, worst), spreads, worst_spread = wiring.leg_summary(results)
    assert (where, worst) == ("p0 up", pytest.approx(6.82))
    assert worst_spread == pytest.approx(1.24)


def test_rc_worst_common_path_in_both_orders(tmp_path):
    """The two pads exchanged: the largest common path comes first."""
    path = tmp_path / "swapped.spice"
    path.write_text(swapped(case_text(), "padp", "padn"))
    legs, results, common = reduce(path)
    assert legs["p0"]["pad"] == "padn"
    for name, parts in hand_totals(HAND_LEGS).items():
        assert results[name] == pytest.approx(parts, abs=1e-9), name
    assert common == pytest.approx({swapped(name, "padp", "padn"): value for name, value in HAND_COMMON.items()},
                                   abs=1e-9)
    assert list(common)[0] == "padn pad"
    assert wiring.largest(common) == ("padn pad", pytest.approx(0.45))


@pytest.mark.parametrize("order", [1, -1])
def test_shared_is_the_farthest_legs_in_both_orders(order):
    # legs landing 0.1, 0.4 and 0.7 ohm from the pin: the farthest shares 0.4 with its neighbour
    landing = np.array([0.1, 0.4, 0.7])[::order]
    transfer = np.minimum.outer(landing, landing) + np.diag([2.0, 2.5, 2.2])
    assert wiring.shared(transfer) == pytest.approx(0.4)


def test_one_leg_has_no_shared_path_or_spread():
    with pytest.raises(wiring.NetlistError, match="one leg"):
        wiring.shared([[3.0]])
    with pytest.raises(wiring.NetlistError, match="fewer than two legs"):
        wiring.leg_summary({"p0": {"up": 5.0, "down": 6.0}})


@pytest.mark.parametrize("order", [1, -1])
def test_leg_summary_in_both_orders(order):
    results = {"p0": {"up": 10.0, "down": 12.0}, "p1": {"up": 11.5, "down": 9.0},
               "n0": {"up": 10.5, "down": 9.5}}
    results = dict(list(results.items())[::order])
    (where, worst), spreads, worst_spread = wiring.leg_summary(results)
    assert (where, worst) == ("p0 down", 12.0)
    assert spreads == {"up": pytest.approx(1.5), "down": pytest.approx(3.0)}
    assert worst_spread == pytest.approx(3.0)


@pytest.mark.parametrize("values", [{"via1": 0.5, "metal2": 0.9, "rppd": 0.7},
                                    {"rppd": 0.7, "metal2": 0.9, "via1": 0.5}])
def test_largest_in_both_orders(values):
    assert wiring.largest(values) == ("metal2", 0.9)


GARBLED = [
    ("Rw17 vss__v0 vss__v1 0.18", "Rw17 vss__v0 vss__v1 point18", "line"),
    ("Rw17 vss__v0 vss__v1 0.18", "Rw17 vss__v0 vss__v1", "line"),
    ("Rw17 vss__v0 vss__v1 0.18", "Rw17 vss__v0 vss__v1 -0.18", "line"),
    ("w=4u l=0.13u", "l=0.13u", "line"),
    ("Rw17 vss__v0 vss__v1 0.18", "", "no path"),
    ("Rw0 padp padp__b0", "Rw0 padq padp__b0", "no node padp"),
    (".ends sst_out", "", "no .ends"),
    ("X1 padp__h1 d_p1__h", "X1 vss__t9 d_p1__h", "reaches no pad"),
    ("X12 d_n0__n ng_n0 vss__n0", "X12 d_n0__n ng_n0 vdd__n0", "not on one of|fed from"),
    ("X5 d_p1__n ng_p1 vss__p1 vss sg13_lv_nmos w=4u l=0.13u\n", "", "no nmos"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_garbled_rc_netlist_fails(tmp_path, old, new, message):
    text = case_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(wiring.NetlistError, match=message):
        reduce(path)


def test_missing_or_empty_rc_netlist_fails(tmp_path):
    with pytest.raises(wiring.NetlistError, match="no such file"):
        reduce(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(wiring.NetlistError, match="0 subcircuits named sst_out"):
        reduce(tmp_path / "empty.spice")
    (tmp_path / "bare.spice").write_text(".subckt sst_out a b\nR1 a b 1\n.ends sst_out\n")
    with pytest.raises(wiring.NetlistError, match="not an rc extraction"):
        reduce(tmp_path / "bare.spice")


def test_rc_netlist_reads_the_named_cell_alone(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(case_text() + ".subckt other a b\nX1 a b 0 rppd w=1u l=1u\nR1 a b 3\n.ends other\n")
    legs, _, _ = reduce(path)
    assert list(legs) == ["n0", "n1", "p0", "p1", "p2"]
    with pytest.raises(wiring.NetlistError, match="0 subcircuits named cal_rep"):
        reduce(path, cell="cal_rep")


def test_head_credit_from_the_rppd_width():
    legs, _, _ = reduce(LEGS_RC)
    assert legs["p0"]["head_credit"] == pytest.approx(2 * 4.5 / 2.8)


# the command line

def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wiring.py"), *arguments],
                          capture_output=True, text=True, timeout=60, env=env)  # measured 2.5 s


def figures_of(stdout):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in stdout.splitlines()))


def test_cli_prints_the_rows_figures_from_the_rc_netlist():
    done = run_cli("--cell", "sst_out", "--pads", *PADS, "--supplies", *SUPPLIES, "--rc", LEGS_RC)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["leg_largest_target_ohm"] == pytest.approx(6.82, abs=1e-5)
    assert figures["leg_spread_target_ohm"] == pytest.approx(1.24, abs=1e-5)
    assert figures["common_largest_target_ohm"] == pytest.approx(0.45, abs=1e-5)
    assert figures["common_padn_up_supply_target_ohm"] == pytest.approx(0.40, abs=1e-5)
    assert figures["leg_p0_down_supply_target_ohm"] == pytest.approx(1.3075, abs=1e-5)
    # the bound above the kit's maximum: Via1 to Via4 at 20 ohm a cut against 9
    assert figures["leg_largest_max_ohm"] == pytest.approx(6.82 * 20 / 9, abs=1e-4)
    assert figures["common_largest_max_ohm"] == pytest.approx(0.45 * 20 / 9, abs=1e-5)
    assert "3.21 ohm for a leg's two heads" in done.stderr


@pytest.mark.parametrize("arguments, code", [
    (["--rc", "none.spice"], 1), (["--rc", LEGS_RC.replace(".spice", "")], 1), ([], 2), (["--replica"], 2)])
def test_cli_fails_on_a_missing_input(arguments, code):
    done = run_cli("--cell", "sst_out", "--pads", *PADS, "--supplies", *SUPPLIES, *arguments)
    assert done.returncode == code
    assert " = " not in done.stdout


def test_cli_fails_on_a_garbled_rc_netlist(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(case_text().replace("Rw17 vss__v0 vss__v1 0.18", "Rw17 vss__v0 vss__v1 x"))
    done = run_cli("--cell", "sst_out", "--pads", *PADS, "--supplies", *SUPPLIES, "--rc", str(path))
    assert done.returncode == 1
    assert "FAILED" in done.stderr
    assert " = " not in done.stdout


# drawn structures

def write_gds(path, boxes, texts, cells=1):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for extra in range(1, cells):
        layout.create_cell(f"top{extra}").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    for layer, datatype, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    for layer, datatype, text, x, y in texts:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return str(path)


def pin(boxes, texts, layer, name, x1, y1, x2, y2):
    boxes += [[METAL[layer], 0, x1, y1, x2, y2], [METAL[layer], 2, x1, y1, x2, y2]]
    texts.append([METAL[layer], 25, name, (x1 + x2) / 2, (y1 + y2) / 2])


def cut_column(boxes, cut, x, y_low, y_high, count):
    """count cuts centred on x, spread evenly over y_low..y_high."""
    size = CUT_SIZE[cut]
    for y in np.linspace(y_low + size / 2, y_high - size / 2, count):
        boxes.append([CUT[cut], 0, x - size / 2, y - size / 2, x + size / 2, y + size / 2])


def wire_and_cuts(lower, cut, upper, width, squares, cuts, drop_cuts=False):
    """Pin a on the lower metal, a wire of the given squares, a column of cuts at its end and
    pin b over the whole upper plate: (boxes, texts) of a two-pin structure."""
    boxes, texts = [], []
    length = width * squares
    pin(boxes, texts, lower, "a", 0.0, 0.0, 1.0, width)
    boxes.append([METAL[lower], 0, 1.0, 0.0, 1.0 + length + 1.0, width])
    if not drop_cuts:
        cut_column(boxes, cut, 1.0 + length + 0.4, 0.05, width - 0.05, cuts)
    pin(boxes, texts, upper, "b", 1.0 + length, 0.0, 1.0 + length + 1.0, width)
    return boxes, texts


def bridge(first, second):
    """Pin a on a Metal1 island, first Via1 cuts up to a Metal2 bridge, second Via1 cuts down to
    a second Metal1 island with pin b."""
    boxes, texts = [], []
    pin(boxes, texts, "Metal1", "a", 0.0, 0.0, 1.0, 1.0)
    boxes.append([METAL["Metal1"], 0, 1.0, 0.0, 3.0, 1.0])
    cut_column(boxes, "Via1", 2.5, 0.05, 0.95, first)
    boxes.append([METAL["Metal2"], 0, 2.0, 0.0, 9.0, 1.0])
    cut_column(boxes, "Via1", 8.5, 0.05, 0.95, second)
    boxes.append([METAL["Metal1"], 0, 8.0, 0.0, 10.0, 1.0])
    pin(boxes, texts, "Metal1", "b", 10.0, 0.0, 11.0, 1.0)
    return boxes, texts


def stack(via1_cuts, via2_cuts):
    """Pin a on Metal1, via1_cuts Via1 cuts to a Metal2 strip, via2_cuts Via2 cuts to pin b on
    Metal3."""
    boxes, texts = [], []
    pin(boxes, texts, "Metal1", "a", 0.0, 0.0, 1.0, 1.0)
    boxes.append([METAL["Metal1"], 0, 1.0, 0.0, 3.0, 1.0])
    cut_column(boxes, "Via1", 2.5, 0.05, 0.95, via1_cuts)
    boxes.append([METAL["Metal2"], 0, 2.0, 0.0, 7.0, 1.0])
    cut_column(boxes, "Via2", 6.5, 0.05, 0.95, via2_cuts)
    pin(boxes, texts, "Metal3", "b", 6.0, 0.0, 7.0, 1.0)
    return boxes, texts


def contact(boxes, x, y):
    boxes.append([CUT["Cont"], 0, x - 0.08, y - 0.08, x + 0.08, y + 0.08])


def leg(boxes, texts, name, x, rppd_width=1.0, head_contacts=1, drop=None, pad_pin=True):
    """One leg, moved x um right: an nmos and a pmos of one finger each (one contact a piece),
    their drains on a Metal1 wire to the rppd's lower head, its upper head on a wire up to
    y = 10 um (to pin pad where pad_pin); the sources on wires to pins vss and vdd. Every wire
    is 0.6 um of Metal1; the rppd is rppd_width wide with head_contacts contacts a head."""
    drawn = []
    # nmos: source piece left, drain piece right
    drawn += [[ACTIV, 0, 0.0, 0.0, 3.0, 1.0], [GATPOLY, 0, 1.4, -0.3, 1.6, 1.3],
              [GATPOLY, 0, 1.3, -0.8, 1.7, -0.3]]
    contact(drawn, 0.68, 0.5)
    contact(drawn, 2.28, 0.5)
    contact(drawn, 1.5, -0.55)
    labels = []
    pin(drawn, labels, "Metal1", f"ng_{name}", 1.2, -0.9, 1.8, -0.2)
    # pmos: drain piece left, source piece right
    drawn += [[ACTIV, 0, 4.0, 0.0, 7.0, 1.0], [PSD, 0, 3.8, -0.2, 7.2, 1.2],
              [GATPOLY, 0, 5.4, -0.3, 5.6, 1.3], [GATPOLY, 0, 5.3, -0.8, 5.7, -0.3]]
    contact(drawn, 4.68, 0.5)
    contact(drawn, 6.28, 0.5)
    contact(drawn, 5.5, -0.55)
    pin(drawn, labels, "Metal1", f"pg_{name}", 5.2, -0.9, 5.8, -0.2)
    # rppd, heads above and below its body
    right = 2.0 + rppd_width
    drawn += [[POLYRES, 0, 2.0, 4.0, right, 6.0], [SALBLOCK, 0, 1.8, 4.0, right + 0.2, 6.0],
              [PSD, 0, 1.8, 3.3, right + 0.2, 6.7], [GATPOLY, 0, 2.0, 3.5, right, 4.0],
              [GATPOLY, 0, 2.0, 6.0, right, 6.5]]
    for k in range(head_contacts):
        contact(drawn, 2.3 - 0.15 * (head_contacts - 1) + 0.3 * k, 3.75)
        contact(drawn, 2.3 - 0.15 * (head_contacts - 1) + 0.3 * k, 6.25)
    # wiring
    drawn += [[METAL["Metal1"], 0, 2.0, 0.2, 4.96, 0.8], [METAL["Metal1"], 0, 2.0, 0.2, 2.6, 3.9],
              [METAL["Metal1"], 0, 2.0, 6.0, 2.6, 10.0], [METAL["Metal1"], 0, -6.0, 0.2, 0.96, 0.8],
              [METAL["Metal1"], 0, 6.0, 0.2, 12.0, 0.8]]
    if pad_pin:
        pin(drawn, labels, "Metal1", "pad", 2.0, 9.4, 2.6, 10.0)
    pin(drawn, labels, "Metal1", "vss", -6.0, 0.2, -5.4, 0.8)
    pin(drawn, labels, "Metal1", "vdd", 11.4, 0.2, 12.0, 0.8)
    boxes += [[b[0], b[1], b[2] + x, b[3], b[4] + x, b[5]] for b in drawn if b[0] != drop]
    texts += [[t[0], t[1], t[2], t[3] + x, t[4]] for t in labels]


def two_legs(path, drop=None):
    """Leg a at x = 0 and leg b at x = 20 um, their pad wires on a Metal1 bus 0.6 um wide at
    y = 10..10.6 um with pin pad at its left end; leg a's rppd 1 um wide with one contact a head,
    leg b's 0.8 um wide with two."""
    boxes, texts = [], []
    leg(boxes, texts, "a0", 0.0, drop=drop, pad_pin=False)
    leg(boxes, texts, "b0", 20.0, rppd_width=0.8, head_contacts=2, drop=drop, pad_pin=False)
    boxes.append([METAL["Metal1"], 0, -4.0, 10.0, 22.6, 10.6])
    pin(boxes, texts, "Metal1", "pad", -4.0, 10.0, -3.4, 10.6)
    return write_gds(path, boxes, texts)


STRUCTURES = [("Metal1", "Via1", "Metal2", 1.0, 20, 3),
              ("Metal5", "TopVia1", "TopMetal1", 1.5, 10, 2),
              ("Metal3", "Via3", "Metal4", 0.5, 30, 1)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wiring")
    paths = {}
    for k, structure in enumerate(STRUCTURES):
        paths[f"cuts{k}"] = write_gds(folder / f"cuts{k}.gds", *wire_and_cuts(*structure))
    paths["no_via"] = write_gds(folder / "no_via.gds", *wire_and_cuts(*STRUCTURES[0], drop_cuts=True))
    paths["wide"] = write_gds(folder / "wide.gds", *wire_and_cuts("Metal1", "Via1", "Metal2", 2.0, 10, 6))
    paths["narrow"] = write_gds(folder / "narrow.gds", *wire_and_cuts("Metal2", "Via2", "Metal3", 0.26, 20, 1))
    for first, second in ((1, 3), (3, 1)):
        paths[f"bridge{first}{second}"] = write_gds(folder / f"bridge{first}{second}.gds", *bridge(first, second))
        paths[f"stack{first}{second}"] = write_gds(folder / f"stack{first}{second}.gds", *stack(first, second))
    for name, drop in (("leg", None), ("leg_no_activ", ACTIV), ("leg_no_polyres", POLYRES)):
        boxes, texts = [], []
        leg(boxes, texts, "x0", 0.0, drop=drop)
        paths[name] = write_gds(folder / f"{name}.gds", boxes, texts)
    paths["two_legs"] = two_legs(folder / "two_legs.gds")
    paths["two_top_cells"] = write_gds(folder / "two_top_cells.gds", *wire_and_cuts(*STRUCTURES[0]), cells=2)
    boxes, texts = wire_and_cuts(*STRUCTURES[0])
    paths["no_metal"] = write_gds(folder / "no_metal.gds", [b for b in boxes if b[0] == CUT["Via1"]], [])
    return paths


def between(path, amps):
    """The network of a two-pin structure and its node voltages with amps from pin a to pin b."""
    network = wiring.Network(path)
    column = np.zeros(network.node_count)
    column[network.pin_nodes("a")[0]] = amps
    return network, network.solve(network.pin_nodes("b"), column)[:, 0]


def hand_ohm(lower, cut, upper, width, squares, cuts):
    # the wire, and about 0.4 um more to the cut column
    return wiring.SHEET_OHM[lower][0] * (squares + 0.4 / width) + wiring.CUT_OHM[cut][0] / cuts


@pytest.mark.parametrize("k", range(len(STRUCTURES)))
def test_network_at_the_kits_target_figures(drawn, k):
    """The current divides by the network's conductances: the drop from a to b at 1 A is the
    structure's resistance by hand."""
    network, voltages = between(drawn[f"cuts{k}"], 1.0)
    measured = voltages[network.pin_nodes("a")[0]]
    assert measured == pytest.approx(hand_ohm(*STRUCTURES[k]), rel=0.03)


def test_missing_via_layer_is_an_open(drawn):
    with pytest.raises(wiring.LayoutError, match="no path"):
        between(drawn["no_via"], 1e-3)


def test_missing_pin_label_fails(drawn):
    network = wiring.Network(drawn["cuts0"])
    with pytest.raises(wiring.LayoutError, match="no pin labelled c"):
        network.pin_nodes("c")


def test_missing_and_garbled_layouts_fail(drawn, tmp_path):
    with pytest.raises(wiring.LayoutError, match="no such file"):
        wiring.Network(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\x00\x1c\x01\x02" + bytes(20))
    with pytest.raises(wiring.LayoutError, match="not a layout"):
        wiring.Network(str(garbled))
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(wiring.LayoutError, match="not a layout"):
        wiring.Network(str(empty))
    with pytest.raises(wiring.LayoutError, match="2 top cells"):
        wiring.Network(drawn["two_top_cells"])
    with pytest.raises(wiring.LayoutError, match="no metal"):
        wiring.Network(drawn["no_metal"])


def test_layout_reads_paths_and_references(tmp_path):
    """A Metal1 path in a child cell placed twice, rotated and moved, reads as two boxes; the
    child's own label is no pin of the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    child.shapes(layout.layer(8, 0)).insert(db.DPath([db.DPoint(0, 0), db.DPoint(4, 0)], 0.5))
    child.shapes(layout.layer(8, 25)).insert(db.DText("b", 1, 0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(10, 0))))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 20))))
    top.shapes(layout.layer(8, 25)).insert(db.DText("a", 1, 20))
    path = tmp_path / "paths.gds"
    layout.write(str(path))
    shapes, texts, name, dbu_um = wiring.read_layout(str(path))
    boxes = sorted(tuple(np.concatenate([p.min(axis=0), p.max(axis=0)])) for p in shapes[(8, 0)])
    assert boxes == [(0, 19750, 4000, 20250), (9750, 0, 10250, 4000)]
    assert texts == [(8, 25, "a", 1000, 20000)] and name == "top" and dbu_um == pytest.approx(0.001)


# current density

def test_current_shared_by_n_cuts(drawn):
    network, voltages = between(drawn["cuts0"], 1.2e-3)
    figures, ratios, _ = wiring.wire_densities(network, voltages)
    assert figures["em_via1_ma_per_cut"] == pytest.approx(1.2 / 3, rel=0.03)
    assert ratios["via1"] == pytest.approx(1.2 / 3 / 0.4, rel=0.03)


def test_wide_wire_current_per_um(drawn):
    network, voltages = between(drawn["wide"], 1.0e-3)
    figures, ratios, _ = wiring.wire_densities(network, voltages)
    assert figures["em_metal1_ma_per_um"] == pytest.approx(0.5, rel=0.03)
    assert ratios["metal1"] == pytest.approx(0.5, rel=0.03)


def test_narrow_wire_uses_its_absolute_limit(drawn):
    network, voltages = between(drawn["narrow"], 0.3e-3)
    figures, ratios, _ = wiring.wire_densities(network, voltages)
    assert figures["em_metal2_narrow_ma"] == pytest.approx(0.3, rel=0.03)
    # 0.3 mA / 0.6 mA, not 0.3 mA / (2 mA/um x 0.26 um)
    assert ratios["metal2"] == pytest.approx(0.5, rel=0.03)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_worst_cut_of_a_layer_in_both_orders(drawn, first, second):
    network, voltages = between(drawn[f"bridge{first}{second}"], 0.3e-3)
    figures, _, places = wiring.wire_densities(network, voltages)
    assert figures["em_via1_ma_per_cut"] == pytest.approx(0.3, rel=0.03)
    x = 2.5 if first == 1 else 8.5
    assert any(p.startswith("Via1:") and f"({x:.2f}," in p for p in places), places


@pytest.mark.parametrize("via1_cuts, via2_cuts, worst", [(1, 3, "via1"), (3, 1, "via2")])
def test_worst_layer_in_both_orders(drawn, via1_cuts, via2_cuts, worst):
    network, voltages = between(drawn[f"stack{via1_cuts}{via2_cuts}"], 0.3e-3)
    figures, ratios, _ = wiring.wire_densities(network, voltages)
    assert figures["em_via1_ma_per_cut"] == pytest.approx(0.3 / via1_cuts, rel=0.03)
    assert figures["em_via2_ma_per_cut"] == pytest.approx(0.3 / via2_cuts, rel=0.03)
    assert wiring.largest(ratios)[0] == worst


def test_leg_found_with_its_supplies(drawn):
    network = wiring.Network(drawn["leg"])
    legs = wiring.find_legs(network, ["pad"], SUPPLIES)
    assert [leg["name"] for leg in legs] == ["x0"]
    assert {d: p["supply"] for d, p in legs[0]["paths"].items()} == {"up": "vdd", "down": "vss"}


def test_leg_current_density(drawn):
    network = wiring.Network(drawn["leg"])
    legs = wiring.find_legs(network, ["pad"], SUPPLIES)
    voltages = wiring.em_voltages(network, legs, {("x0", "up"): 0.9e-3, ("x0", "down"): 0.0})
    figures, _ = wiring.current_densities(network, legs, voltages, {"x0": 0.9e-3})
    assert figures["em_cont_ma_per_cut"] == pytest.approx(0.9, rel=0.01)
    assert figures["em_cont_head_ma_per_cut"] == pytest.approx(0.9, rel=0.01)
    assert figures["em_rppd_ma_per_um"] == pytest.approx(0.9, rel=0.01)
    assert figures["em_worst_ratio"] == pytest.approx(0.9 / 0.3, rel=0.01)


# leg a: 1 um of rppd and one contact a head; leg b: 0.8 um and two. Each case puts the worst
# current per um of rppd and per head contact on one leg or the other.
TWO_LEG_CURRENTS = [(0.5e-3, 0.6e-3), (0.3e-3, 1.0e-3), (0.9e-3, 0.4e-3)]


@pytest.mark.parametrize("amps_a, amps_b", TWO_LEG_CURRENTS)
def test_two_legs_worst_of_rppd_and_heads(drawn, amps_a, amps_b):
    network = wiring.Network(drawn["two_legs"])
    legs = wiring.find_legs(network, ["pad"], SUPPLIES)
    assert [(leg["name"], [r["width_um"] for r in leg["rppds"]], leg["rppds"][0]["contacts"]) for leg in legs] \
        == [("a0", [pytest.approx(1.0)], [1, 1]), ("b0", [pytest.approx(0.8)], [2, 2])]
    currents = {("a0", "up"): amps_a, ("a0", "down"): 0.0, ("b0", "up"): amps_b, ("b0", "down"): 0.0}
    voltages = wiring.em_voltages(network, legs, currents)
    figures, places = wiring.current_densities(network, legs, voltages, {"a0": amps_a, "b0": amps_b})
    rppd = max(amps_a / 1.0, amps_b / 0.8) * 1e3
    head = max(amps_a / 1, amps_b / 2) * 1e3
    assert figures["em_rppd_ma_per_um"] == pytest.approx(rppd, rel=1e-6)
    assert figures["em_rppd_ratio"] == pytest.approx(rppd / 1.2, rel=1e-6)
    assert figures["em_cont_head_ma_per_cut"] == pytest.approx(head, rel=1e-6)
    # the bus from the tap to leg a, 0.6 um wide, carries both legs' currents
    assert figures["em_metal1_ma_per_um"] == pytest.approx((amps_a + amps_b) * 1e3 / 0.6, rel=0.03)


@pytest.mark.parametrize("case, message", [("leg_no_activ", "no transistor"),
                                           ("leg_no_polyres", "no rppd")])
def test_leg_with_a_layer_missing_fails(drawn, case, message):
    network = wiring.Network(drawn[case])
    with pytest.raises(wiring.LayoutError, match=message):
        wiring.find_legs(network, ["pad"], SUPPLIES)


def test_leg_with_a_missing_supply_label_fails(drawn):
    network = wiring.Network(drawn["leg"])
    with pytest.raises(wiring.LayoutError, match="no pin labelled vddx"):
        wiring.find_legs(network, ["pad"], ["vddx", "vss"])


def test_leg_without_a_simulated_current_fails(drawn):
    network = wiring.Network(drawn["two_legs"])
    legs = wiring.find_legs(network, ["pad"], SUPPLIES)
    with pytest.raises(wiring.LayoutError, match="no simulated current for leg b0"):
        wiring.em_voltages(network, legs, {("a0", "up"): 1e-3, ("a0", "down"): 0.0})


def test_cli_without_signoff_fails_in_the_electromigration_case(drawn):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = run_cli("--cell", "top", "--pads", "pad", "--supplies", *SUPPLIES, "--em", drawn["leg"], env=env)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


def test_cli_fails_on_a_layout_of_another_cell(drawn):
    done = run_cli("--cell", "sst_out", "--pads", "pad", "--supplies", *SUPPLIES, "--em", drawn["leg"])
    assert done.returncode == 1
    assert "top cell top, not sst_out" in done.stderr


def test_cli_fails_on_a_missing_layout(tmp_path):
    done = run_cli("--cell", "sst_out", "--pads", *PADS, "--supplies", *SUPPLIES, "--em", str(tmp_path / "none.gds"))
    assert done.returncode == 1
    assert "FAILED" in done.stderr and "no such file" in done.stderr


# the electromigration case's operating point

RC_NETLIST = """* a leg, rc
.subckt leg pad vdd vss ng_x0 pg_x0
X1 d_x0 ng_x0 vss__1 vss sg13_lv_nmos w=1u l=0.13u
X2 d_x0__2 pg_x0 vdd__1 vdd sg13_lv_pmos w=1u l=0.13u
X3 pad__1 d_x0__3 vss rppd w=1u l=2u
R1 d_x0 d_x0__3 4.0
R2 d_x0__2 d_x0__3 6.0
R3 vss__1 vss 2.5
R4 vdd__1 vdd 3.5
R5 pad__1 pad 1.5
.ends leg
"""


def test_sensed_netlist_puts_a_source_in_each_transistor_source(tmp_path):
    path = tmp_path / "leg_rc.spice"
    path.write_text(RC_NETLIST)
    senses = wiring.sensed_netlist(str(path), str(tmp_path / "sensed.spice"), SUPPLIES)
    assert sorted(senses.values()) == [("x0", "down"), ("x0", "up")]
    text = (tmp_path / "sensed.spice").read_text()
    assert "X1 d_x0 ng_x0 wiring_sense0 vss sg13_lv_nmos" in text
    assert "vwiring0 wiring_sense0 vss__1 0" in text
    assert "vwiring1 vdd__1 wiring_sense1 0" in text


def test_sensed_netlist_without_transistors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt leg a b\nR1 a b 1\n.ends leg\n")
    with pytest.raises(wiring.NetlistError, match="no transistor"):
        wiring.sensed_netlist(str(path), str(tmp_path / "sensed.spice"), SUPPLIES)


def test_held_off_device_takes_its_legs_key(tmp_path):
    path = tmp_path / "held.spice"
    path.write_text(RC_NETLIST.replace("X2 d_x0__2 pg_x0 vdd__1 vdd", "X2 d_x0__2 vdd vdd__1 vdd"))
    senses = wiring.sensed_netlist(str(path), str(tmp_path / "sensed.spice"), SUPPLIES)
    assert sorted(senses.values()) == [("x0", "down"), ("x0", "up")]


def test_replica_deck_forces_the_bench_currents(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    deck = wiring.replica_deck("sensed.spice", {"vwiring0": ("ed0", "down")}, "cal_rep").splitlines()
    assert "iical_dn 0 ical_dn 0.006" in deck
    assert "iical_up ical_up 0 0.006" in deck
    assert "iirc 0 irc 0.003" in deck
    assert "rrcal rcal 0 100" in deck
    on = [line.split()[1] for line in deck if line.startswith(("veu", "ved")) and line.split()[3] != "0"]
    assert sorted(on) == sorted([f"eu{i}" for i in range(8)] + [f"ed{i}" for i in range(8)])
    assert "vhalf half 0 1.26" in deck and "vcal_on cal_on 0 1.26" in deck
    instance = next(line for line in deck if line.startswith("xrep ")).split()
    assert instance[1:] == wiring.REPLICA_PORTS + ["vdd", "0", "cal_rep"]
    assert "let i_vwiring0 = i(v.xrep.vwiring0)" in deck


def test_cli_without_signoff_fails_in_the_replica_case(drawn):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = run_cli("--cell", "top", "--pads", "pad", "--supplies", *SUPPLIES, "--em", drawn["leg"], "--replica",
                   env=env)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# the replica's case: a leg with two rppds in series, gates tied to a supply, current through a switch

def chain_leg(path, drop_second=False):
    """The leg of leg() with a second rppd in series above the first, joined head to head by
    Metal1, its upper head on a wire to pin pad; the pmos gate pin labelled vdd, as in a leg held
    off."""
    boxes, texts = [], []
    leg(boxes, texts, "x0", 0.0, pad_pin=False)
    boxes = [b for b in boxes if b != [METAL["Metal1"], 0, 2.0, 6.0, 2.6, 10.0]]
    texts = [t for t in texts if t[2] != "pg_x0"]
    texts.append([METAL["Metal1"], 25, "vdd", 5.5, -0.55])
    if not drop_second:
        boxes += [[POLYRES, 0, 2.0, 8.5, 3.0, 10.5], [SALBLOCK, 0, 1.8, 8.5, 3.2, 10.5],
                  [PSD, 0, 1.8, 7.8, 3.2, 11.2], [GATPOLY, 0, 2.0, 8.0, 3.0, 8.5],
                  [GATPOLY, 0, 2.0, 10.5, 3.0, 11.0]]
        contact(boxes, 2.3, 8.25)
        contact(boxes, 2.3, 10.75)
    boxes += [[METAL["Metal1"], 0, 2.0, 6.0, 2.6, 8.5], [METAL["Metal1"], 0, 2.0, 10.5, 2.6, 14.0]]
    pin(boxes, texts, "Metal1", "pad", 2.0, 13.4, 2.6, 14.0)
    return write_gds(path, boxes, texts)


def switch(path, via_cuts, drop=None):
    """An nmos of one finger between pin a (Metal1, left) and pin b (Metal2, right, via_cuts Via1
    cuts up from the Metal1 wire)."""
    boxes, texts = [], []
    boxes += [[ACTIV, 0, 0.0, 0.0, 3.0, 1.0], [GATPOLY, 0, 1.4, -0.3, 1.6, 1.3]]
    contact(boxes, 0.68, 0.5)
    contact(boxes, 2.28, 0.5)
    boxes += [[METAL["Metal1"], 0, -4.0, 0.2, 0.96, 0.8], [METAL["Metal1"], 0, 2.0, 0.0, 7.0, 1.0],
              [METAL["Metal2"], 0, 6.0, 0.0, 9.0, 1.0]]
    cut_column(boxes, "Via1", 6.5, 0.05, 0.95, via_cuts)
    pin(boxes, texts, "Metal1", "a", -4.0, 0.2, -3.4, 0.8)
    pin(boxes, texts, "Metal2", "b", 8.4, 0.0, 9.0, 1.0)
    return write_gds(path, [b for b in boxes if b[0] != drop], texts)


@pytest.fixture(scope="module")
def replica_drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replica")
    return {"chain": chain_leg(folder / "chain.gds"),
            "chain_open": chain_leg(folder / "chain_open.gds", drop_second=True),
            "switch": switch(folder / "switch.gds", 3),
            "switch_no_activ": switch(folder / "switch_no_activ.gds", 3, drop=ACTIV)}


def test_chain_of_rppds_is_one_leg_with_its_joint(replica_drawn):
    network = wiring.Network(replica_drawn["chain"])
    legs = wiring.find_legs(network, ["pad"], SUPPLIES)
    assert [leg["name"] for leg in legs] == ["x0"]
    assert len(legs[0]["rppds"]) == 2 and len(legs[0]["joints"]) == 1


def test_rppd_in_no_chain_fails(replica_drawn):
    network = wiring.Network(replica_drawn["chain_open"])
    with pytest.raises(wiring.LayoutError, match=r"neither head on a pad pin \(pad\) and in no chain"):
        wiring.find_legs(network, ["pad"], SUPPLIES)


def test_chain_current_runs_through_the_joint(replica_drawn):
    network = wiring.Network(replica_drawn["chain"])
    legs = wiring.find_legs(network, ["pad"], SUPPLIES)
    voltages = wiring.em_voltages(network, legs, {("x0", "up"): 0.0, ("x0", "down"): 0.5e-3})
    figures, _ = wiring.current_densities(network, legs, voltages, {"x0": -0.5e-3})
    # 0.5 mA in each of the two rppds' four head contacts, one a head
    assert figures["em_cont_head_ma_per_cut"] == pytest.approx(0.5, rel=0.01)
    # the joint wire (0.6 um of Metal1) carries the leg's current
    assert figures["em_metal1_ma_per_um"] == pytest.approx(0.5 / 0.6, rel=0.03)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_current_through_a_switch(replica_drawn, first, second):
    network = wiring.Network(replica_drawn["switch"])
    voltages = wiring.through_voltages(network, first, second, 1.2e-3)
    figures, _, _ = wiring.wire_densities(network, voltages)
    assert figures["em_via1_ma_per_cut"] == pytest.approx(1.2 / 3, rel=0.03)
    assert figures["em_cont_ma_per_cut"] == pytest.approx(1.2, rel=0.01)
    # the current leaves the first pin's net into the switch and reaches the second's pin
    entering = network.pin_nodes(first)[0]
    pieces = {int(network.net[node]): node for t in network.transistors for node, _ in t["pieces"]}
    assert voltages[pieces[int(network.net[entering])]] < 0
    assert voltages[pieces[int(network.net[network.pin_nodes(second)[0]])]] > 0


def test_switch_missing_fails(replica_drawn):
    network = wiring.Network(replica_drawn["switch_no_activ"])
    with pytest.raises(wiring.LayoutError, match="no transistor between a and b"):
        wiring.through_voltages(network, "a", "b", 1e-3)
