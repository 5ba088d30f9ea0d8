"""benches/wiring.py on drawn structures of known cuts and squares, written with klayout.db."""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

import wiring  # noqa: E402

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUT = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125}
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
ACTIV, GATPOLY, PSD, POLYRES, SALBLOCK = 1, 5, 14, 128, 28

WRITER = """
import json, sys
import klayout.db as db
for drawing in json.load(sys.stdin):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in drawing["boxes"]:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    for layer, datatype, text, x, y in drawing["texts"]:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    layout.write(drawing["path"])
"""


def write_gds(drawings):
    """Writes each drawing ({path, boxes, texts}) as a GDS through $PYTHON_EXE's klayout.db."""
    done = subprocess.run([PYTHON_EXE, "-c", WRITER], input=json.dumps(drawings), text=True,
                          capture_output=True, timeout=60)  # measured 0.3 s
    assert done.returncode == 0, done.stderr


def pin(boxes, texts, layer, name, x1, y1, x2, y2):
    boxes += [[METAL[layer], 0, x1, y1, x2, y2], [METAL[layer], 2, x1, y1, x2, y2]]
    texts.append([METAL[layer], 25, name, (x1 + x2) / 2, (y1 + y2) / 2])


def cut_column(boxes, cut, x, y_low, y_high, count):
    """count cuts centred on x, spread evenly over y_low..y_high."""
    size = CUT_SIZE[cut]
    for y in np.linspace(y_low + size / 2, y_high - size / 2, count):
        boxes.append([CUT[cut], 0, x - size / 2, y - size / 2, x + size / 2, y + size / 2])


def wire_and_cuts(path, lower, cut, upper, width, squares, cuts, drop_cuts=False):
    """Pin a on the lower metal, a wire of the given squares, a column of cuts at its end and
    pin b over the whole upper plate: (boxes, texts) of a two-pin structure."""
    boxes, texts = [], []
    length = width * squares
    pin(boxes, texts, lower, "a", 0.0, 0.0, 1.0, width)
    boxes.append([METAL[lower], 0, 1.0, 0.0, 1.0 + length + 1.0, width])
    if not drop_cuts:
        cut_column(boxes, cut, 1.0 + length + 0.4, 0.05, width - 0.05, cuts)
    pin(boxes, texts, upper, "b", 1.0 + length, 0.0, 1.0 + length + 1.0, width)
    return {"path": str(path), "boxes": boxes, "texts": texts}


def cut_hand_ohm(lower, cut, width, squares, cuts, level):
    column = wiring.LEVELS.index(level)
    # the wire, and about 0.4 um more to the cut column
    wire = wiring.SHEET_OHM[lower][column] * (squares + 0.4 / width)
    return wire + wiring.CUT_OHM[cut][column] / cuts


STRUCTURES = [("Metal1", "Via1", "Metal2", 1.0, 20, 3),
              ("Metal5", "TopVia1", "TopMetal1", 1.5, 10, 2),
              ("Metal3", "Via3", "Metal4", 0.5, 30, 1)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wiring")
    drawings = {}
    for k, structure in enumerate(STRUCTURES):
        drawings[f"cuts{k}"] = wire_and_cuts(folder / f"cuts{k}.gds", *structure)
    drawings["no_via"] = wire_and_cuts(folder / "no_via.gds", *STRUCTURES[0], drop_cuts=True)
    drawings["wide"] = wire_and_cuts(folder / "wide.gds", "Metal1", "Via1", "Metal2", 2.0, 10, 6)
    drawings["narrow"] = wire_and_cuts(folder / "narrow.gds", "Metal2", "Via2", "Metal3", 0.26, 20, 1)
    for first, second in ((1, 3), (3, 1)):
        drawings[f"bridge{first}{second}"] = bridge(folder / f"bridge{first}{second}.gds", first, second)
    for cuts in ((1, 3), (3, 1)):
        drawings[f"stack{cuts[0]}{cuts[1]}"] = stack(folder / f"stack{cuts[0]}{cuts[1]}.gds", *cuts)
    drawings["leg"] = leg(folder / "leg.gds")
    drawings["leg_no_activ"] = leg(folder / "leg_no_activ.gds", drop=ACTIV)
    drawings["leg_no_polyres"] = leg(folder / "leg_no_polyres.gds", drop=POLYRES)
    write_gds(list(drawings.values()))
    return {name: d["path"] for name, d in drawings.items()}


def bridge(path, first, second):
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
    return {"path": str(path), "boxes": boxes, "texts": texts}


def stack(path, via1_cuts, via2_cuts):
    """Pin a on Metal1, via1_cuts Via1 cuts to a Metal2 strip, via2_cuts Via2 cuts to pin b on
    Metal3."""
    boxes, texts = [], []
    pin(boxes, texts, "Metal1", "a", 0.0, 0.0, 1.0, 1.0)
    boxes.append([METAL["Metal1"], 0, 1.0, 0.0, 3.0, 1.0])
    cut_column(boxes, "Via1", 2.5, 0.05, 0.95, via1_cuts)
    boxes.append([METAL["Metal2"], 0, 2.0, 0.0, 7.0, 1.0])
    cut_column(boxes, "Via2", 6.5, 0.05, 0.95, via2_cuts)
    pin(boxes, texts, "Metal3", "b", 6.0, 0.0, 7.0, 1.0)
    return {"path": str(path), "boxes": boxes, "texts": texts}


def contact(boxes, x, y):
    boxes.append([CUT["Cont"], 0, x - 0.08, y - 0.08, x + 0.08, y + 0.08])


def leg(path, drop=None):
    """One leg: an nmos and a pmos of one finger each (one contact a piece), their drains on a
    Metal1 wire to the rppd's lower head, its upper head on a wire to pin pad; the sources on wires
    to pins vss and vdd. Every wire is 0.6 um of Metal1."""
    boxes, texts = [], []
    # nmos: source piece left, drain piece right
    boxes += [[ACTIV, 0, 0.0, 0.0, 3.0, 1.0], [GATPOLY, 0, 1.4, -0.3, 1.6, 1.3],
              [GATPOLY, 0, 1.3, -0.8, 1.7, -0.3]]
    contact(boxes, 0.68, 0.5)
    contact(boxes, 2.28, 0.5)
    contact(boxes, 1.5, -0.55)
    pin(boxes, texts, "Metal1", "ng_x0", 1.2, -0.9, 1.8, -0.2)
    # pmos: drain piece left, source piece right
    boxes += [[ACTIV, 0, 4.0, 0.0, 7.0, 1.0], [PSD, 0, 3.8, -0.2, 7.2, 1.2],
              [GATPOLY, 0, 5.4, -0.3, 5.6, 1.3], [GATPOLY, 0, 5.3, -0.8, 5.7, -0.3]]
    contact(boxes, 4.68, 0.5)
    contact(boxes, 6.28, 0.5)
    contact(boxes, 5.5, -0.55)
    pin(boxes, texts, "Metal1", "pg_x0", 5.2, -0.9, 5.8, -0.2)
    # rppd, 1 um wide, heads above and below its body
    boxes += [[POLYRES, 0, 2.0, 4.0, 3.0, 6.0], [SALBLOCK, 0, 1.8, 4.0, 3.2, 6.0],
              [PSD, 0, 1.8, 3.3, 3.2, 6.7], [GATPOLY, 0, 2.0, 3.5, 3.0, 4.0],
              [GATPOLY, 0, 2.0, 6.0, 3.0, 6.5]]
    contact(boxes, 2.3, 3.75)
    contact(boxes, 2.3, 6.25)
    # wiring
    boxes += [[METAL["Metal1"], 0, 2.0, 0.2, 4.96, 0.8], [METAL["Metal1"], 0, 2.0, 0.2, 2.6, 3.9],
              [METAL["Metal1"], 0, 2.0, 6.0, 2.6, 10.0], [METAL["Metal1"], 0, -6.0, 0.2, 0.96, 0.8],
              [METAL["Metal1"], 0, 6.0, 0.2, 12.0, 0.8]]
    pin(boxes, texts, "Metal1", "pad", 2.0, 9.4, 2.6, 10.0)
    pin(boxes, texts, "Metal1", "vss", -6.0, 0.2, -5.4, 0.8)
    pin(boxes, texts, "Metal1", "vdd", 11.4, 0.2, 12.0, 0.8)
    boxes = [b for b in boxes if b[0] != drop]
    return {"path": str(path), "boxes": boxes, "texts": texts}


# resistance

@pytest.mark.parametrize("k", range(len(STRUCTURES)))
@pytest.mark.parametrize("level", wiring.LEVELS)
def test_wire_and_cuts_known_answer(drawn, k, level):
    lower, cut, upper, width, squares, cuts = STRUCTURES[k]
    network = wiring.Network(drawn[f"cuts{k}"])
    measured = wiring.resistance_between(network, level, "a", "b")
    assert measured == pytest.approx(cut_hand_ohm(lower, cut, width, squares, cuts, level), rel=0.03)


def test_missing_via_layer_is_an_open(drawn):
    network = wiring.Network(drawn["no_via"])
    with pytest.raises(wiring.LayoutError, match="no path"):
        wiring.resistance_between(network, "target", "a", "b")


def test_missing_pin_label_fails(drawn):
    network = wiring.Network(drawn["cuts0"])
    with pytest.raises(wiring.LayoutError, match="no pin labelled c"):
        wiring.resistance_between(network, "target", "a", "c")


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(wiring.LayoutError, match="no such file"):
        wiring.Network(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\x00\x1c\x01\x02" + bytes(20))
    with pytest.raises(wiring.LayoutError):
        wiring.Network(str(garbled))


def test_cli_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wiring.py"),
                           str(tmp_path / "none.gds"), "--pads", "padp", "padn", "--supplies", "vdd", "vss"],
                          capture_output=True, text=True, timeout=60)  # measured 1.5 s
    assert done.returncode != 0
    assert "FAILED" in done.stderr
    assert " = " not in done.stdout


# current density

def em_between(path, amps):
    network = wiring.Network(path)
    column = wiring.unit_injection(network.node_count, [(network.pin_nodes("a")[0], 1.0)]) * amps
    voltages = network.solve("target", network.pin_nodes("b"), column)[:, 0]
    return wiring.wire_densities(network, voltages)


def test_current_shared_by_n_cuts(drawn):
    figures, ratios, _ = em_between(drawn["cuts0"], 1.2e-3)
    assert figures["em_via1_ma_per_cut"] == pytest.approx(1.2 / 3, rel=0.03)
    assert ratios["via1"] == pytest.approx(1.2 / 3 / 0.4, rel=0.03)


def test_wide_wire_current_per_um(drawn):
    figures, ratios, _ = em_between(drawn["wide"], 1.0e-3)
    assert figures["em_metal1_ma_per_um"] == pytest.approx(0.5, rel=0.03)
    assert ratios["metal1"] == pytest.approx(0.5, rel=0.03)


def test_narrow_wire_uses_its_absolute_limit(drawn):
    figures, ratios, _ = em_between(drawn["narrow"], 0.3e-3)
    assert figures["em_metal2_narrow_ma"] == pytest.approx(0.3, rel=0.03)
    # 0.3 mA / 0.6 mA, not 0.3 mA / (2 mA/um x 0.26 um)
    assert ratios["metal2"] == pytest.approx(0.5, rel=0.03)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_worst_cut_of_a_layer_in_both_orders(drawn, first, second):
    figures, _, places = em_between(drawn[f"bridge{first}{second}"], 0.3e-3)
    assert figures["em_via1_ma_per_cut"] == pytest.approx(0.3, rel=0.03)
    x = 2.5 if first == 1 else 8.5
    assert any(p.startswith("Via1:") and f"({x:.2f}," in p for p in places), places


@pytest.mark.parametrize("via1_cuts, via2_cuts, worst", [(1, 3, "via1"), (3, 1, "via2")])
def test_worst_layer_in_both_orders(drawn, via1_cuts, via2_cuts, worst):
    figures, ratios, _ = em_between(drawn[f"stack{via1_cuts}{via2_cuts}"], 0.3e-3)
    assert figures["em_via1_ma_per_cut"] == pytest.approx(0.3 / via1_cuts, rel=0.03)
    assert figures["em_via2_ma_per_cut"] == pytest.approx(0.3 / via2_cuts, rel=0.03)
    assert wiring.largest(ratios)[0] == worst


@pytest.mark.parametrize("values", [{"via1": 0.5, "metal2": 0.9, "rppd": 0.7},
                                    {"rppd": 0.7, "metal2": 0.9, "via1": 0.5}])
def test_largest_in_both_orders(values):
    assert wiring.largest(values) == ("metal2", 0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_leg_summary_in_both_orders(order):
    results = {"p0": {"up": 10.0, "down": 12.0}, "p1": {"up": 11.5, "down": 9.0},
               "n0": {"up": 10.5, "down": 9.5}}
    results = dict(list(results.items())[::order])
    (where, worst), spreads, worst_spread = wiring.leg_summary(results)
    assert (where, worst) == ("p0 down", 12.0)
    assert spreads == {"up": pytest.approx(1.5), "down": pytest.approx(3.0)}
    assert worst_spread == pytest.approx(3.0)


def test_shared_path_is_the_largest_transfer_off_the_diagonal():
    assert wiring.shared([[5.0, 1.0, 0.2], [1.0, 6.0, 0.7], [0.2, 0.7, 9.0]]) == pytest.approx(1.0)
    assert wiring.shared([[5.0]]) == 0.0


# a leg

def leg_hand_ohm(level):
    column = wiring.LEVELS.index(level)
    metal1 = wiring.SHEET_OHM["Metal1"][column]
    contact = wiring.CUT_OHM["Cont"][column]
    return {"pad": metal1 * (9.4 - 6.25) / 0.6,
            "down_drain": contact + metal1 * (3.75 - 0.5) / 0.6,
            "up_drain": contact + metal1 * ((4.68 - 2.3) + (3.75 - 0.5)) / 0.6,
            "down_supply": contact + metal1 * (0.68 + 5.4) / 0.6,
            "up_supply": contact + metal1 * (11.4 - 6.28) / 0.6}


@pytest.mark.parametrize("level", wiring.LEVELS)
def test_leg_known_answer(drawn, level):
    network = wiring.Network(drawn["leg"])
    legs = wiring.find_legs(network, ["pad"], ["vdd", "vss"])
    assert [leg["name"] for leg in legs] == ["x0"]
    assert {d: p["supply"] for d, p in legs[0]["paths"].items()} == {"up": "vdd", "down": "vss"}
    results, common, _ = wiring.leg_resistances(network, legs, level)
    for part, hand in leg_hand_ohm(level).items():
        assert results["x0"][part] == pytest.approx(hand, rel=0.02, abs=0.1), part
    assert results["x0"]["up"] == pytest.approx(
        results["x0"]["up_supply"] + results["x0"]["up_drain"] + results["x0"]["pad"])


def test_leg_current_density(drawn):
    network = wiring.Network(drawn["leg"])
    legs = wiring.find_legs(network, ["pad"], ["vdd", "vss"])
    voltages = wiring.em_voltages(network, legs, {("x0", "up"): 0.9e-3, ("x0", "down"): 0.0})
    figures, _ = wiring.current_densities(network, legs, voltages, {"x0": 0.9e-3})
    assert figures["em_cont_ma_per_cut"] == pytest.approx(0.9, rel=0.01)
    assert figures["em_cont_head_ma_per_cut"] == pytest.approx(0.9, rel=0.01)
    assert figures["em_rppd_ma_per_um"] == pytest.approx(0.9, rel=0.01)
    assert figures["em_worst_ratio"] == pytest.approx(0.9 / 0.3, rel=0.01)


@pytest.mark.parametrize("case, message", [("leg_no_activ", "no transistor"),
                                           ("leg_no_polyres", "no rppd")])
def test_leg_with_a_layer_missing_fails(drawn, case, message):
    network = wiring.Network(drawn[case])
    with pytest.raises(wiring.LayoutError, match=message):
        wiring.find_legs(network, ["pad"], ["vdd", "vss"])


def test_leg_with_a_missing_supply_label_fails(drawn):
    network = wiring.Network(drawn["leg"])
    with pytest.raises(wiring.LayoutError, match="no pin labelled vddx"):
        wiring.find_legs(network, ["pad"], ["vddx", "vss"])


# netlists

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


def test_rc_netlist_known_answer(tmp_path):
    path = tmp_path / "leg_rc.spice"
    path.write_text(RC_NETLIST)
    results = wiring.rc_leg_resistances(str(path), ["pad"], ["vdd", "vss"])
    assert results["x0"] == {"pad": pytest.approx(1.5), "down_drain": pytest.approx(4.0),
                             "down_supply": pytest.approx(2.5), "down": pytest.approx(8.0),
                             "up_drain": pytest.approx(6.0), "up_supply": pytest.approx(3.5),
                             "up": pytest.approx(11.0)}


@pytest.mark.parametrize("text", [RC_NETLIST.replace("R3 vss__1 vss 2.5", "R3 vss__1 vss two"),
                                  RC_NETLIST.replace("R", "C"),
                                  RC_NETLIST.replace("R4 vdd__1 vdd 3.5", "R4 vdd__1 vdd"),
                                  ""])
def test_garbled_rc_netlist_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(wiring.NetlistError):
        wiring.rc_leg_resistances(str(path), ["pad"], ["vdd", "vss"])


def test_missing_rc_netlist_fails(tmp_path):
    with pytest.raises(wiring.NetlistError, match="no such file"):
        wiring.rc_leg_resistances(str(tmp_path / "none.spice"), ["pad"], ["vdd", "vss"])


def test_sensed_netlist_puts_a_source_in_each_transistor_source(tmp_path):
    path = tmp_path / "leg_rc.spice"
    path.write_text(RC_NETLIST)
    senses = wiring.sensed_netlist(str(path), str(tmp_path / "sensed.spice"), ["vdd", "vss"])
    assert sorted(senses.values()) == [("x0", "down"), ("x0", "up")]
    text = (tmp_path / "sensed.spice").read_text()
    assert "X1 d_x0 ng_x0 wiring_sense0 vss sg13_lv_nmos" in text
    assert "vwiring0 wiring_sense0 vss__1 0" in text
    assert "vwiring1 vdd__1 wiring_sense1 0" in text


def test_sensed_netlist_without_transistors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt leg a b\nR1 a b 1\n.ends leg\n")
    with pytest.raises(wiring.NetlistError, match="no transistor"):
        wiring.sensed_netlist(str(path), str(tmp_path / "sensed.spice"), ["vdd", "vss"])


def test_rc_netlist_reads_the_named_cell_alone(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(RC_NETLIST + ".subckt other a b\nX1 a b 0 rppd w=1u l=1u\nR1 a b 3\n.ends other\n")
    results = wiring.rc_leg_resistances(str(path), ["pad"], ["vdd", "vss"], cell="leg")
    assert list(results) == ["x0"]
    with pytest.raises(wiring.NetlistError, match="reaches no pad"):
        wiring.rc_leg_resistances(str(path), ["pad"], ["vdd", "vss"])
    with pytest.raises(wiring.NetlistError, match="0 subcircuits named sst_out"):
        wiring.rc_leg_resistances(str(path), ["pad"], ["vdd", "vss"], cell="sst_out")


def run_cli(path, *extra, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wiring.py"), path,
                           "--pads", "pad", "--supplies", "vdd", "vss", *extra],
                          capture_output=True, text=True, timeout=60, env=env)  # measured 1.3 s


def test_cli_prints_the_leg_figures(drawn):
    done = run_cli(drawn["leg"])
    assert done.returncode == 0, done.stderr
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in done.stdout.splitlines()))
    hand = leg_hand_ohm("target")
    assert figures["leg_x0_down_target_ohm"] == pytest.approx(
        hand["down_supply"] + hand["down_drain"] + hand["pad"], rel=0.02)
    assert figures["leg_largest_max_ohm"] == pytest.approx(figures["leg_x0_up_max_ohm"])
    assert figures["leg_spread_target_ohm"] == 0.0


def test_cli_without_signoff_fails_in_the_electromigration_case(drawn):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = run_cli(drawn["leg"], "--em", env=env)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# the replica's case: a leg with two rppds in series, gates tied to a supply, current through a switch

def chain_leg(path, drop_second=False):
    """The leg of leg() with a second rppd in series above the first, joined head to head by
    Metal1, its upper head on a wire to pin pad; the pmos gate pin labelled vdd, as in a leg held
    off."""
    drawing = leg(path)
    boxes = [b for b in drawing["boxes"]
             if b not in ([METAL["Metal1"], 0, 2.0, 6.0, 2.6, 10.0], [METAL["Metal1"], 0, 2.0, 9.4, 2.6, 10.0],
                          [METAL["Metal1"], 2, 2.0, 9.4, 2.6, 10.0])]
    texts = [t for t in drawing["texts"] if t[2] not in ("pad", "pg_x0")]
    texts.append([METAL["Metal1"], 25, "vdd", 5.5, -0.55])
    if not drop_second:
        boxes += [[POLYRES, 0, 2.0, 8.5, 3.0, 10.5], [SALBLOCK, 0, 1.8, 8.5, 3.2, 10.5],
                  [PSD, 0, 1.8, 7.8, 3.2, 11.2], [GATPOLY, 0, 2.0, 8.0, 3.0, 8.5],
                  [GATPOLY, 0, 2.0, 10.5, 3.0, 11.0]]
        contact(boxes, 2.3, 8.25)
        contact(boxes, 2.3, 10.75)
    boxes += [[METAL["Metal1"], 0, 2.0, 6.0, 2.6, 8.5], [METAL["Metal1"], 0, 2.0, 10.5, 2.6, 14.0]]
    pin(boxes, texts, "Metal1", "pad", 2.0, 13.4, 2.6, 14.0)
    return {"path": str(path), "boxes": boxes, "texts": texts}


def switch(path, via_cuts):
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
    return {"path": str(path), "boxes": boxes, "texts": texts}


@pytest.fixture(scope="module")
def replica_drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replica")
    drawings = {"chain": chain_leg(folder / "chain.gds"),
                "chain_open": chain_leg(folder / "chain_open.gds", drop_second=True),
                "switch": switch(folder / "switch.gds", 3),
                "switch_no_activ": switch(folder / "switch_no_activ.gds", 3)}
    drawings["switch_no_activ"]["boxes"] = [b for b in drawings["switch_no_activ"]["boxes"] if b[0] != ACTIV]
    write_gds(list(drawings.values()))
    return {name: d["path"] for name, d in drawings.items()}


@pytest.mark.parametrize("level", wiring.LEVELS)
def test_chain_of_rppds_is_one_leg_with_its_joint(replica_drawn, level):
    network = wiring.Network(replica_drawn["chain"])
    legs = wiring.find_legs(network, ["pad"], ["vdd", "vss"])
    assert [leg["name"] for leg in legs] == ["x0"]
    assert len(legs[0]["rppds"]) == 2 and len(legs[0]["joints"]) == 1
    results, _, _ = wiring.leg_resistances(network, legs, level)
    metal1 = wiring.SHEET_OHM["Metal1"][wiring.LEVELS.index(level)]
    r = results["x0"]
    # the contacts' spreading adds about 0.05 ohm to each
    assert r["joint"] == pytest.approx(metal1 * (8.25 - 6.25) / 0.6, abs=0.06)
    assert r["pad"] == pytest.approx(metal1 * (13.4 - 10.75) / 0.6, abs=0.06)
    assert r["down"] == pytest.approx(r["down_supply"] + r["down_drain"] + r["pad"] + r["joint"])


def test_rppd_in_no_chain_fails(replica_drawn):
    network = wiring.Network(replica_drawn["chain_open"])
    with pytest.raises(wiring.LayoutError, match=r"neither head on a pad pin \(pad\) and in no chain"):
        wiring.find_legs(network, ["pad"], ["vdd", "vss"])


def test_chain_current_runs_through_the_joint(replica_drawn):
    network = wiring.Network(replica_drawn["chain"])
    legs = wiring.find_legs(network, ["pad"], ["vdd", "vss"])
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


def test_held_off_device_takes_its_legs_key(tmp_path):
    path = tmp_path / "held.spice"
    path.write_text(RC_NETLIST.replace("X2 d_x0__2 pg_x0 vdd__1 vdd", "X2 d_x0__2 vdd vdd__1 vdd"))
    senses = wiring.sensed_netlist(str(path), str(tmp_path / "sensed.spice"), ["vdd", "vss"])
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
    done = run_cli(drawn["leg"], "--em", "--replica", env=env)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
