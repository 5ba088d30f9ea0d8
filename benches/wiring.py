#!/usr/bin/env python3
"""Wiring of a drawn output stage: its resistance reduced from signoff's rc extraction, its current
density at the electromigration case from the drawn geometry."""

import argparse
import os
import re
import sys
import time

import klayout.db as db
import numpy as np
import scipy.ndimage as ndimage
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as sparse_linalg

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import driver_decks  # noqa: E402
import lane  # noqa: E402
import runner  # noqa: E402

# SG13G2 Process Specification, 2.13 Resistances and 2.14 Contact and Via Resistances:
# target and maximum, ohm a square and ohm a cut
SHEET_OHM = {"Metal1": (0.110, 0.135), "Metal2": (0.088, 0.103), "Metal3": (0.088, 0.103),
             "Metal4": (0.088, 0.103), "Metal5": (0.088, 0.103), "TopMetal1": (0.018, 0.021),
             "TopMetal2": (0.011, 0.0145)}
CUT_OHM = {"Cont": (17.0, 22.0), "Via1": (9.0, 20.0), "Via2": (9.0, 20.0), "Via3": (9.0, 20.0),
           "Via4": (9.0, 20.0), "TopVia1": (2.2, 4.0), "TopVia2": (1.1, 2.2)}

# the rc extraction is at the target figures. Every resistor scaled by the largest maximum over
# target of any layer (Via1 to Via4, 20 / 9) bounds the maximum wiring from above.
MAX_OVER_TARGET = max(maximum / target for target, maximum in [*SHEET_OHM.values(), *CUT_OHM.values()])

# the same, 2.15 Maximum Current Densities (11 years at 105 C) and 2.8 Rppd
CUT_LIMIT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
                "TopVia2": 10.0}
# mA/um; a line no wider than the width (um) has the absolute limit (mA) instead
WIRE_LIMIT = {"Metal1": (1.0, 0.36, 0.36), "Metal2": (2.0, 0.3, 0.6), "Metal3": (2.0, 0.3, 0.6),
              "Metal4": (2.0, 0.3, 0.6), "Metal5": (2.0, 0.3, 0.6), "TopMetal1": (15.0, 0.0, 0.0),
              "TopMetal2": (16.0, 0.0, 0.0)}
RPPD_LIMIT_MA_PER_UM = 1.2

# the kit's rppd model at postsim=1 takes this over the width (ohm um, its rqrc) off each head,
# for the head's contacts that an extraction adds
RPPD_POSTSIM_OHM_UM = 4.5

# the kit's GDS layers
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
CUTS = [("Cont", 6, None, "Metal1"), ("Via1", 19, "Metal1", "Metal2"),
        ("Via2", 29, "Metal2", "Metal3"), ("Via3", 49, "Metal3", "Metal4"),
        ("Via4", 66, "Metal4", "Metal5"), ("TopVia1", 125, "Metal5", "TopMetal1"),
        ("TopVia2", 133, "TopMetal1", "TopMetal2")]
ACTIV, GATPOLY, PSD, NSD, POLYRES, SALBLOCK = 1, 5, 14, 7, 128, 28
DRAWING, PIN = 0, 2
LABEL_DATATYPES = (0, 1, 2, 25)

# longest side of a metal tile; the layout's own edges and cuts set the rest of the grid
MAX_TILE_UM = 0.25

# the electromigration case: a held bit, every leg on, one post leg pulling against the rest
EM_VDD_V = 1.26
EM_LEGS = 16
EM_POST = 1
EM_LOAD_OHM = 100
SST_INSTANCE = "xdrv.xsst"      # sst_out inside the deck's tx_driver

# the replica's current case: the bench currents at the smallest valid count with the half leg on,
# and the rcal current, each through its switch
REPLICA_LEGS = 8
REPLICA_AMPS = 6e-3
RCAL_AMPS = 3e-3
RCAL_OHM = 100
REPLICA_INSTANCE = "xrep"
REPLICA_PORTS = ([f"eu{i}" for i in range(16)] + [f"ed{i}" for i in range(16)]
                 + ["half", "cal_on", "ical_up", "ical_dn", "irc", "rcal", "repup", "repdn"])
# (pin the current enters by, pin it leaves by, A) through the switches between them
REPLICA_THROUGH = (("ical_dn", "repdn", REPLICA_AMPS), ("repup", "ical_up", REPLICA_AMPS),
                   ("irc", "rcal", RCAL_AMPS))


class LayoutError(Exception):
    pass


class NetlistError(Exception):
    pass


def say(text):
    print(f"wiring.py: {text}".replace("=", ":"), file=sys.stderr)


# layout

def read_layout(path):
    """Every shape of the layout's one top cell and of the cells below it as polygons in database
    units, {(layer, datatype): [points]}, the top cell's own texts (layer, datatype, text, x, y),
    the top cell's name and the database unit in um."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise LayoutError(f"{path}: not a layout that klayout.db reads ({str(err).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(c.name for c in tops[:5])})")
    top = tops[0]
    shapes, texts = {}, []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        found = shapes.setdefault(key, [])
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            if polygon.holes():
                polygon = polygon.resolved_holes()
            found.append(np.array([(p.x, p.y) for p in polygon.each_point_hull()], np.int64))
        for shape in top.shapes(index).each():
            if shape.is_text():
                at = shape.text.trans.disp
                texts.append((info.layer, info.datatype, shape.text.string, at.x, at.y))
    return shapes, texts, top.name, layout.dbu


# rasters on grids of the layout's own edges

def grid_lines(coordinates, max_step=None):
    lines = np.unique(np.concatenate([np.asarray(c, dtype=np.int64).ravel() for c in coordinates]
                                     + [np.zeros(0, np.int64)]))
    if max_step and len(lines) > 1:
        gaps = np.diff(lines)
        extra = [lines[i] + gaps[i] * np.arange(1, n) // n
                 for i, n in ((i, int(np.ceil(gaps[i] / max_step))) for i in np.nonzero(gaps > max_step)[0])]
        lines = np.unique(np.concatenate([lines] + extra))
    return lines


def is_box(points):
    if len(points) != 4:
        return False
    following = np.roll(points, -1, axis=0)
    return bool(np.all((points[:, 0] == following[:, 0]) | (points[:, 1] == following[:, 1])))


def polygon_cells(points, cx, cy):
    """The slice of the grid (tile centres cx, cy) that holds a polygon, and which of its tiles
    have their centres inside it; None where it holds no centre."""
    (x0, y0), (x1, y1) = points.min(axis=0), points.max(axis=0)
    i0, i1 = np.searchsorted(cx, x0), np.searchsorted(cx, x1)
    j0, j1 = np.searchsorted(cy, y0), np.searchsorted(cy, y1)
    if i1 <= i0 or j1 <= j0:
        return None
    if is_box(points):
        return (slice(j0, j1), slice(i0, i1)), np.ones((j1 - j0, i1 - i0), bool)
    inside = np.zeros((j1 - j0, i1 - i0), bool)
    for (xa, ya), (xb, yb) in zip(points, np.roll(points, -1, axis=0)):
        if ya == yb:
            continue
        rows = (cy[j0:j1] >= min(ya, yb)) & (cy[j0:j1] < max(ya, yb))
        if rows.any():
            crossing = xa + (cy[j0:j1][rows] - ya) * (xb - xa) / (yb - ya)
            inside[rows] ^= cx[i0:i1][None, :] < crossing[:, None]
    return (slice(j0, j1), slice(i0, i1)), inside


def raster(polygons, xs, ys):
    """Tiles of the grid whose centres lie inside any polygon."""
    mask = np.zeros((max(len(ys) - 1, 0), max(len(xs) - 1, 0)), bool)
    if mask.size == 0:
        return mask
    cx, cy = centres(xs), centres(ys)
    for points in polygons:
        cells = polygon_cells(points, cx, cy)
        if cells is not None:
            mask[cells[0]] |= cells[1]
    return mask


def centres(lines):
    return (lines[:-1] + lines[1:]) / 2.0


def box_slice(cx, cy, box):
    """Index ranges of the tiles whose centres (cx, cy) lie inside box (x1, y1, x2, y2)."""
    return (slice(np.searchsorted(cy, box[1]), np.searchsorted(cy, box[3])),
            slice(np.searchsorted(cx, box[0]), np.searchsorted(cx, box[2])))


def padded(found, shape):
    """A slice pair grown by one tile on each side, within the grid."""
    return tuple(slice(max(s.start - 1, 0), min(s.stop + 1, n)) for s, n in zip(found, shape))


def tile_at(xs, ys, x, y):
    i, j = np.searchsorted(xs, x, side="right") - 1, np.searchsorted(ys, y, side="right") - 1
    if 0 <= i < len(xs) - 1 and 0 <= j < len(ys) - 1:
        return j, i
    return None


def shared_length(first, second, xs, ys):
    """Length of the boundary between two tile masks of one grid, in dbu."""
    height, width = np.diff(ys), np.diff(xs)
    across = ((first[:, :-1] & second[:, 1:]) | (second[:, :-1] & first[:, 1:])).sum(axis=1) @ height
    along = ((first[:-1, :] & second[1:, :]) | (second[:-1, :] & first[1:, :])).sum(axis=0) @ width
    return int(across + along)


def boxes_of(polygons):
    if not polygons:
        return np.zeros((0, 4), np.int64)
    boxes = np.array([np.concatenate([p.min(axis=0), p.max(axis=0)]) for p in polygons])
    return np.unique(boxes, axis=0)


# the network

class Patch:
    """One metal polygon on a grid of its own edges and its cuts' and pins' edges: its tiles, their
    node numbers and the squares between neighbours."""

    def __init__(self, polygons, extra_boxes, first_node, max_step):
        corners = list(polygons) + [b.reshape(2, 2) for b in extra_boxes]
        self.xs = grid_lines([c[:, 0] for c in corners], max_step)
        self.ys = grid_lines([c[:, 1] for c in corners], max_step)
        self.cx, self.cy = centres(self.xs), centres(self.ys)
        self.mask = raster(polygons, self.xs, self.ys)
        self.count = int(self.mask.sum())
        self.nodes = np.full(self.mask.shape, -1, np.int64)
        self.nodes[self.mask] = first_node + np.arange(self.count)
        width, height = np.diff(self.xs).astype(float), np.diff(self.ys).astype(float)
        self.squares_x = ((width[:-1] + width[1:]) / 2.0)[None, :] / height[:, None]
        self.squares_y = ((height[:-1] + height[1:]) / 2.0)[:, None] / width[None, :]
        self.edge_x = self.mask[:, :-1] & self.mask[:, 1:]
        self.edge_y = self.mask[:-1, :] & self.mask[1:, :]

    def tiles(self, box):
        rows, columns = box_slice(self.cx, self.cy, box)
        found = self.nodes[rows, columns]
        return found[found >= 0]

    def tile_at(self, x, y):
        at = tile_at(self.xs, self.ys, x, y)
        return None if at is None or not self.mask[at] else int(self.nodes[at])


class Sheet:
    """One metal layer, each of its polygons (shapes that touch or overlap joined) a patch."""

    def __init__(self, name, polygons, cut_boxes, pin_polygons, first_node, max_step):
        self.name = name
        self.xs = grid_lines([p[:, 0] for p in polygons])
        self.ys = grid_lines([p[:, 1] for p in polygons])
        self.component, count = ndimage.label(raster(polygons, self.xs, self.ys))
        cx, cy = centres(self.xs), centres(self.ys)
        owned = [[] for _ in range(count + 1)]
        for points in polygons:
            cells = polygon_cells(points, cx, cy)
            if cells is not None:
                owned[int(self.component[cells[0]][cells[1]].max())].append(points)
        extras = [[] for _ in range(count + 1)]
        for box in list(cut_boxes) + [np.concatenate([p.min(axis=0), p.max(axis=0)]) for p in pin_polygons]:
            owner = self.component_at((box[0] + box[2]) / 2.0, (box[1] + box[3]) / 2.0)
            extras[owner].append(box)
        self.patches = [None]
        first = first_node
        for owner in range(1, count + 1):
            patch = Patch(owned[owner], np.array(extras[owner], np.int64).reshape(-1, 4), first, max_step)
            self.patches.append(patch)
            first += patch.count
        self.count = first - first_node

    def component_at(self, x, y):
        at = tile_at(self.xs, self.ys, x, y)
        return 0 if at is None else int(self.component[at])

    def patch_at(self, x, y):
        return self.patches[self.component_at(x, y)]

    def tiles(self, box):
        patch = self.patch_at((box[0] + box[2]) / 2.0, (box[1] + box[3]) / 2.0)
        return patch.tiles(box) if patch else np.zeros(0, np.int64)


class Network:
    """The resistor network of a drawing: metal tiles joined by their sheet resistance, layers
    joined by one resistor a cut, device contacts as terminals. Tiles under one cut, one pin or
    one piece of diffusion or poly are one node."""

    def __init__(self, path, max_tile_um=MAX_TILE_UM):
        started = time.process_time()
        shapes, texts, self.top, self.dbu_um = read_layout(path)
        self.path = path
        if not any((number, DRAWING) in shapes for _, number in METALS):
            raise LayoutError(f"{path}: no metal drawn")
        self._front_end(shapes)
        self._sheets(shapes, max_tile_um)
        self._cuts(shapes)
        self._labels(shapes, texts)
        self._merge()
        self._devices()
        say(f"{path}: {self.top}, {self.node_count} nodes, {len(self.resistor_a)} resistors, "
            f"{len(self.rppds)} rppd, {len(self.transistors)} transistors, "
            f"{time.process_time() - started:.1f} s")
        if self.dangling:
            say("cuts with nothing drawn on one side, left out: "
                + ", ".join(f"{count} {name}" for name, count in self.dangling.items()))

    def um(self, value):
        return value * self.dbu_um

    def _front_end(self, shapes):
        get = lambda layer: shapes.get((layer, DRAWING), [])  # noqa: E731
        polygons = get(ACTIV) + get(GATPOLY) + get(PSD) + get(NSD) + get(POLYRES) + get(SALBLOCK)
        cont = boxes_of(get(CUTS[0][1]))
        self.front_xs = grid_lines([p[:, 0] for p in polygons] + [cont[:, [0, 2]]])
        self.front_ys = grid_lines([p[:, 1] for p in polygons] + [cont[:, [1, 3]]])
        if len(self.front_xs) < 2 or len(self.front_ys) < 2:
            self.front_xs = self.front_ys = np.array([0, 1])
        self.front_cx, self.front_cy = centres(self.front_xs), centres(self.front_ys)
        mask = {layer: raster(get(layer), self.front_xs, self.front_ys)
                for layer in (ACTIV, GATPOLY, PSD, NSD, POLYRES, SALBLOCK)}
        self.body = mask[POLYRES] & mask[PSD] & mask[SALBLOCK] & ~mask[NSD]
        self.body_label, self.body_count = ndimage.label(self.body)
        poly = mask[GATPOLY] & ~self.body
        self.poly_label, poly_count = ndimage.label(poly)
        self.channel = mask[ACTIV] & mask[GATPOLY]
        self.activ_label, _ = ndimage.label(mask[ACTIV])
        self.device_activs = np.unique(self.activ_label[self.channel])
        diffusion = mask[ACTIV] & ~mask[GATPOLY] & np.isin(self.activ_label, self.device_activs)
        self.diffusion_label, diffusion_count = ndimage.label(diffusion)
        self.psd = mask[PSD]
        # nodes: diffusion pieces, then poly pieces, then metal tiles
        self.diffusion_first, self.poly_first = 0, diffusion_count
        self.front_count = diffusion_count + poly_count

    def diffusion_node(self, label):
        return self.diffusion_first + label - 1

    def poly_node(self, label):
        return self.poly_first + label - 1

    def _sheets(self, shapes, max_tile_um):
        max_step = int(round(max_tile_um / self.dbu_um))
        self.cut_boxes = {name: boxes_of(shapes.get((number, DRAWING), []))
                          for name, number, _, _ in CUTS}
        self.sheets, first = {}, self.front_count
        for name, number in METALS:
            polygons = shapes.get((number, DRAWING), [])
            if not polygons:
                continue
            touching = [self.cut_boxes[c] for c, _, below, above in CUTS if name in (below, above)]
            sheet = Sheet(name, polygons, np.concatenate(touching + [np.zeros((0, 4), np.int64)]),
                          shapes.get((number, PIN), []), first, max_step)
            self.sheets[name] = sheet
            first += sheet.count
        self.raw_count = first

    def _cuts(self, shapes):
        """Cut resistors (one a cut, between the tiles under it), contacts on diffusion, and the
        shorts that make one node of the tiles under a cut or a contact on poly."""
        self.groups = []
        self.cuts = []        # (layer, lower raw node, upper raw node, box)
        self.head_contacts = {}
        self.dangling = {}
        for name, _, below, above in CUTS:
            upper_sheet = self.sheets.get(above)
            lower_sheet = self.sheets.get(below) if below else None
            for box in self.cut_boxes[name]:
                upper = upper_sheet.tiles(box) if upper_sheet else np.zeros(0, np.int64)
                if below:
                    lower = lower_sheet.tiles(box) if lower_sheet else np.zeros(0, np.int64)
                    on_poly = False
                else:
                    lower, on_poly = self._front_end_under(box)
                if len(upper) == 0 or len(lower) == 0:
                    self.dangling[name] = self.dangling.get(name, 0) + 1
                    continue
                self.groups.append(upper)
                self.groups.append(lower)
                if on_poly:
                    self.groups.append(np.array([lower[0], upper[0]]))
                    self.head_contacts[int(lower[0])] = self.head_contacts.get(int(lower[0]), 0) + 1
                else:
                    self.cuts.append((name, int(lower[0]), int(upper[0]), box))

    def _front_end_under(self, box):
        rows, columns = box_slice(self.front_cx, self.front_cy, box)
        diffusion = self.diffusion_label[rows, columns]
        diffusion = diffusion[diffusion > 0]
        if len(diffusion):
            return np.array([self.diffusion_node(np.bincount(diffusion).argmax())]), False
        poly = self.poly_label[rows, columns]
        poly = poly[poly > 0]
        if len(poly):
            return np.array([self.poly_node(np.bincount(poly).argmax())]), True
        return np.zeros(0, np.int64), False

    def _labels(self, shapes, texts):
        """Each label's node; a label inside a pin shape makes the pin's tiles one node."""
        self.labels = []      # (name, raw node, layer)
        self.label_patches = {}
        self.unplaced = []
        numbers = {number: name for name, number in METALS}
        for layer, datatype, text, x, y in texts:
            if layer not in numbers or datatype not in LABEL_DATATYPES:
                continue
            sheet = self.sheets.get(numbers[layer])
            if sheet is None:
                self.unplaced.append((text, numbers[layer], x, y))
                continue
            patch = sheet.patch_at(x, y)
            if patch is None:
                self.unplaced.append((text, numbers[layer], x, y))
                continue
            pins = [p for p in shapes.get((layer, PIN), []) if point_in_polygon(p, x, y)]
            tiles = np.concatenate([patch.nodes[raster([p], patch.xs, patch.ys) & patch.mask]
                                    for p in pins] + [np.zeros(0, np.int64)])
            if len(tiles) == 0:
                tile = patch.tile_at(x, y)
                if tile is None:
                    self.unplaced.append((text, numbers[layer], x, y))
                    continue
                tiles = np.array([tile])
            self.groups.append(tiles)
            self.labels.append((text, int(tiles[0]), numbers[layer]))
            self.label_patches.setdefault(text, []).append(patch)

    def _merge(self):
        members = np.concatenate(self.groups + [np.zeros(0, np.int64)]).astype(np.int64)
        firsts = np.repeat([g[0] for g in self.groups], [len(g) for g in self.groups]).astype(np.int64)
        graph = sparse.coo_matrix((np.ones(len(members)), (firsts, members)),
                                  shape=(self.raw_count, self.raw_count))
        self.node_count, self.merged = csgraph.connected_components(graph, directed=False)
        a, b, squares, kind = [], [], [], []
        self.layer_names = [name for name, _ in METALS] + [name for name, _, _, _ in CUTS]
        self.layer_code = {name: code for code, name in enumerate(self.layer_names)}
        for name, sheet in self.sheets.items():
            for patch in sheet.patches[1:]:
                for edges, squares_of, step in ((patch.edge_x, patch.squares_x, (0, 1)),
                                                (patch.edge_y, patch.squares_y, (1, 0))):
                    rows, columns = np.nonzero(edges)
                    a.append(self.merged[patch.nodes[rows, columns]])
                    b.append(self.merged[patch.nodes[rows + step[0], columns + step[1]]])
                    squares.append(squares_of[rows, columns])
                    kind.append(np.full(len(rows), self.layer_code[name]))
        self.resistor_a = np.concatenate(a + [self.merged[[c[1] for c in self.cuts]].astype(np.int64)])
        self.resistor_b = np.concatenate(b + [self.merged[[c[2] for c in self.cuts]].astype(np.int64)])
        self.resistor_squares = np.concatenate(squares + [np.ones(len(self.cuts))])
        self.resistor_layer = np.concatenate(kind + [np.array([self.layer_code[c[0]] for c in self.cuts],
                                                              dtype=np.int64)]).astype(np.int64)
        self.first_cut = len(self.resistor_a) - len(self.cuts)
        graph = sparse.coo_matrix((np.ones(len(self.resistor_a)), (self.resistor_a, self.resistor_b)),
                                  shape=(self.node_count, self.node_count))
        _, self.net = csgraph.connected_components(graph, directed=False)
        self.pins = {}
        self.net_names = {}
        for text, raw, layer in self.labels:
            node = int(self.merged[raw])
            self.pins.setdefault(text, set()).add(node)
            self.net_names.setdefault(int(self.net[node]), set()).add(text)
        self._factors = {}
        # the target figures share the current out among parallel paths
        ohm_of_layer = np.array([SHEET_OHM[name][0] for name, _ in METALS]
                                + [CUT_OHM[name][0] for name, _, _, _ in CUTS])
        self.conductance = 1.0 / (self.resistor_squares * ohm_of_layer[self.resistor_layer])

    def node(self, raw):
        return int(self.merged[raw])

    def pin_nodes(self, name):
        if name not in self.pins:
            where = [f"{layer} at ({self.um(x):.2f}, {self.um(y):.2f})" for text, layer, x, y in self.unplaced
                     if text == name]
            raise LayoutError(f"{self.path}: no pin labelled {name} on metal"
                              + (f" (a label on no metal: {', '.join(where)})" if where else ""))
        return sorted(self.pins[name])

    def _devices(self):
        shape = self.body_label.shape
        self.rppds = []
        for label, found in enumerate(ndimage.find_objects(self.body_label), 1):
            rows, columns = padded(found, shape)
            xs, ys = self.front_xs[columns.start:columns.stop + 1], self.front_ys[rows.start:rows.stop + 1]
            body = self.body_label[rows, columns] == label
            poly = self.poly_label[rows, columns]
            heads = [int(h) for h in np.unique(poly[ndimage.binary_dilation(body) & ~body]) if h > 0]
            at = self.place(xs, ys, body)
            if len(heads) != 2:
                raise LayoutError(f"rppd at ({at[0]:.2f}, {at[1]:.2f}) um has {len(heads)} heads, not 2")
            widths = [shared_length(body, poly == h, xs, ys) for h in heads]
            self.rppds.append({"heads": [self.node(self.poly_node(h)) for h in heads],
                               "width_um": self.um(min(widths)), "at": at,
                               "contacts": [self.head_contacts.get(self.poly_node(h), 0) for h in heads]})
        self.transistors = []
        slices = ndimage.find_objects(self.activ_label)
        for activ in self.device_activs:
            if activ == 0:
                continue
            rows, columns = padded(slices[activ - 1], shape)
            xs, ys = self.front_xs[columns.start:columns.stop + 1], self.front_ys[rows.start:rows.stop + 1]
            region = self.activ_label[rows, columns] == activ
            channel = region & self.channel[rows, columns]
            diffusion = np.where(region, self.diffusion_label[rows, columns], 0)
            gates = {int(self.net[self.node(self.poly_node(int(p)))])
                     for p in np.unique(self.poly_label[rows, columns][channel]) if p > 0}
            pieces = []
            for piece in np.unique(diffusion[diffusion > 0]):
                length = shared_length(diffusion == piece, channel, xs, ys)
                if length > 0:
                    pieces.append((self.node(self.diffusion_node(int(piece))), self.um(length)))
            self.transistors.append({"type": "p" if self.psd[rows, columns][channel].any() else "n",
                                     "gates": gates, "at": self.place(xs, ys, region), "pieces": pieces})

    def place(self, xs, ys, mask):
        rows, columns = np.nonzero(mask)
        return self.um(centres(xs)[columns].mean()), self.um(centres(ys)[rows].mean())

    # solving

    def laplacian(self):
        key = "laplacian"
        if key not in self._factors:
            g = self.conductance
            a, b = self.resistor_a, self.resistor_b
            keep = a != b
            a, b, g = a[keep], b[keep], g[keep]
            n = self.node_count
            matrix = sparse.coo_matrix((np.concatenate([g, g, -g, -g]),
                                        (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                                       shape=(n, n)).tocsr()
            self._factors[key] = matrix
        return self._factors[key]

    def solve(self, grounds, injections):
        """Node voltages for currents injected (A, one column a case) with the ground nodes at
        0 V. Every injection must reach a ground through the network."""
        grounds = sorted(set(int(g) for g in grounds))
        nets = {int(self.net[g]) for g in grounds}
        if len(nets) != 1:
            raise LayoutError(f"grounds on {len(nets)} nets")
        net = nets.pop()
        injections = np.asarray(injections, float)
        if injections.ndim == 1:
            injections = injections[:, None]
        loaded = np.nonzero(np.any(injections != 0, axis=1))[0]
        off = loaded[self.net[loaded] != net]
        if len(off):
            raise LayoutError(f"current injected at {len(off)} nodes with no path to the ground "
                              f"(an open in the wiring, or a layer missing)")
        key = ("factor", tuple(grounds))
        if key not in self._factors:
            members = np.nonzero(self.net == net)[0]
            free = np.setdiff1d(members, grounds)
            matrix = self.laplacian()[free][:, free].tocsc()
            self._factors[key] = (free, sparse_linalg.splu(matrix) if len(free) else None)
        free, factor = self._factors[key]
        voltages = np.zeros((self.node_count, injections.shape[1]))
        if factor is not None:
            solved = factor.solve(np.ascontiguousarray(injections[free]))
            voltages[free] = solved.reshape(len(free), -1)
        return voltages


def point_in_polygon(points, x, y):
    inside = False
    for (xa, ya), (xb, yb) in zip(points, np.roll(points, -1, axis=0)):
        if (ya > y) != (yb > y) and x < xa + (y - ya) * (xb - xa) / (yb - ya):
            inside = not inside
    if not inside:
        (x0, y0), (x1, y1) = points.min(axis=0), points.max(axis=0)
        inside = is_box(points) and x0 <= x <= x1 and y0 <= y <= y1
    return inside


# legs

def leg_key(label):
    return label.split("_", 1)[1] if "_" in label else label


def find_legs(network, pads, supplies):
    """Each rppd with one head on a pad, or a chain of rppds in series from a pad (their joints
    carrying nothing else), with the transistors on the chain's drain net: its pad, name (from its
    gate labels other than the supplies), rppds, joints (pad-side head, drain-side head) and for up
    (pmos) and down (nmos) the drain and source pieces and the supply pin."""
    pad_of_net = {}
    for pad in pads:
        for node in network.pin_nodes(pad):
            pad_of_net[int(network.net[node])] = pad
    supply_of_net = {}
    for supply in supplies:
        for node in network.pin_nodes(supply):
            supply_of_net[int(network.net[node])] = supply
    if not network.rppds:
        raise LayoutError(f"{network.path}: no rppd found (PolyRes under pSD and SalBlock)")
    nets_of = [[int(network.net[h]) for h in rppd["heads"]] for rppd in network.rppds]
    on_net = {}
    for k, nets in enumerate(nets_of):
        for net in nets:
            on_net.setdefault(net, []).append(k)
    transistor_nets = {int(network.net[node]) for t in network.transistors for node, _ in t["pieces"]}
    where = lambda k: "({:.2f}, {:.2f}) um".format(*network.rppds[k]["at"])  # noqa: E731
    legs, drains, used = [], {}, set()
    for first, nets in enumerate(nets_of):
        ends = [i for i in (0, 1) if nets[i] in pad_of_net]
        if len(ends) == 2:
            raise LayoutError(f"rppd at {where(first)}: both heads on a pad pin ({', '.join(pads)})")
        if not ends:
            continue
        chain, joints = [first], []
        near = network.rppds[first]["heads"][1 - ends[0]]
        drain_net = nets[1 - ends[0]]
        while drain_net not in transistor_nets:
            others = [k for k in on_net.get(drain_net, []) if k not in chain]
            if len(others) != 1:
                raise LayoutError(f"rppd at {where(chain[-1])}: no transistor on its drain net")
            k = others[0]
            side = nets_of[k].index(drain_net)
            joints.append((near, network.rppds[k]["heads"][side]))
            chain.append(k)
            near = network.rppds[k]["heads"][1 - side]
            drain_net = nets_of[k][1 - side]
        used.update(chain)
        if drain_net in drains:
            raise LayoutError(f"rppd at {where(chain[-1])} shares its drain net with another rppd")
        drains[drain_net] = True
        leg = {"pad": pad_of_net[nets[ends[0]]], "pad_head": network.rppds[first]["heads"][ends[0]],
               "drain_head": near, "rppds": [network.rppds[k] for k in chain], "joints": joints,
               "paths": {}, "labels": set()}
        for direction, kind in (("up", "p"), ("down", "n")):
            devices = [t for t in network.transistors if t["type"] == kind
                       and any(network.net[node] == drain_net for node, _ in t["pieces"])]
            if not devices:
                continue
            drain = [(n, w) for t in devices for n, w in t["pieces"] if network.net[n] == drain_net]
            source = [(n, w) for t in devices for n, w in t["pieces"] if network.net[n] != drain_net]
            source_nets = {int(network.net[n]) for n, _ in source}
            if len(source_nets) != 1 or not source_nets <= set(supply_of_net):
                at = ", ".join("({:.2f}, {:.2f})".format(*t["at"]) for t in devices)
                raise LayoutError(f"the {direction} transistor at {at} um has its sources on no "
                                  f"single supply pin ({', '.join(supplies)}): an open or a short")
            leg["paths"][direction] = {"drain": drain, "source": source,
                                       "supply": supply_of_net[source_nets.pop()]}
            for t in devices:
                for gate in t["gates"]:
                    leg["labels"] |= network.net_names.get(gate, set())
        keys = sorted({leg_key(label) for label in leg["labels"] - set(supplies)})
        leg["name"] = "_".join(keys) if keys else f"leg{len(legs)}"
        legs.append(leg)
    for k in range(len(nets_of)):
        if k not in used:
            raise LayoutError(f"rppd at {where(k)}: neither head on a pad pin ({', '.join(pads)}) "
                              f"and in no chain from one")
    names = [leg["name"] for leg in legs]
    if len(set(names)) != len(names):
        raise LayoutError(f"legs share names: {sorted(n for n in set(names) if names.count(n) > 1)}")
    return sorted(legs, key=lambda leg: natural_key(leg["name"]))


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def largest(values):
    """(name, value) of the largest of {name: value}; the first name on a tie."""
    if not values:
        raise ValueError("nothing to pick the largest of")
    name = max(values, key=lambda k: (values[k], -list(values).index(k)))
    return name, values[name]


# current density

def sections(patch, currents_x, currents_y, dbu_um):
    """Current through each straight section of the layer (a run of tile edges across the flow,
    A) and its width (um), with its place (x, y dbu)."""
    found = []
    for edges, currents, lines, across, transpose in (
            (patch.edge_x, currents_x, patch.xs[1:-1], np.diff(patch.ys), True),
            (patch.edge_y, currents_y, patch.ys[1:-1], np.diff(patch.xs), False)):
        runs = edges.T if transpose else edges
        amps = np.abs(currents.T if transpose else currents)
        if not runs.any():
            continue
        starts = runs & ~np.pad(runs, ((0, 0), (1, 0)))[:, :-1]
        run_id = np.cumsum(starts.ravel()).reshape(runs.shape)
        ids = run_id[runs]
        total = np.bincount(ids, weights=amps[runs])
        width = np.bincount(ids, weights=np.broadcast_to(across[None, :], runs.shape)[runs])
        line_of_run = np.zeros(len(total), np.int64)
        start_of_run = np.zeros(len(total), np.int64)
        rows, positions = np.nonzero(starts)
        line_of_run[run_id[rows, positions]] = rows
        start_of_run[run_id[rows, positions]] = positions
        places = np.stack([lines[line_of_run], start_of_run], axis=1)[1:]
        found.append((total[1:], width[1:] * dbu_um, places, transpose))
    return found


def wire_densities(network, voltages):
    """Worst current per cut on each cut layer and per um of wire on each metal layer, each with
    its ratio to the kit's limit, at the target figures: {figure: value}, {layer: ratio} and
    where each worst is."""
    figures, ratios, places = {}, {}, []
    g = network.conductance
    currents = np.abs(g * (voltages[network.resistor_a] - voltages[network.resistor_b]))
    cut_layers = network.resistor_layer[network.first_cut:]
    cut_currents = currents[network.first_cut:]
    for name, _, _, _ in CUTS:
        chosen = np.nonzero(cut_layers == network.layer_code[name])[0]
        if not len(chosen):
            continue
        worst = chosen[np.argmax(cut_currents[chosen])]
        label = name.lower()
        figures[f"em_{label}_ma_per_cut"] = cut_currents[worst] * 1e3
        ratios[label] = figures[f"em_{label}_ratio"] = cut_currents[worst] * 1e3 / CUT_LIMIT_MA[name]
        box = network.cuts[worst][3]
        places.append(f"{name}: {cut_currents[worst] * 1e3:.3f} mA in the cut at "
                      f"({network.um((box[0] + box[2]) / 2):.2f}, "
                      f"{network.um((box[1] + box[3]) / 2):.2f}) um")
    for name, sheet in network.sheets.items():
        limit, narrow_um, narrow_ma = WIRE_LIMIT[name]
        worst_ratio, worst_place, wide, narrow = 0.0, None, None, None
        for patch in sheet.patches[1:]:
            n = patch.nodes
            currents_x = np.zeros(patch.edge_x.shape)
            currents_y = np.zeros(patch.edge_y.shape)
            rows, columns = np.nonzero(patch.edge_x)
            a, b = network.merged[n[rows, columns]], network.merged[n[rows, columns + 1]]
            currents_x[rows, columns] = ((voltages[a] - voltages[b])
                                         / (patch.squares_x[rows, columns] * SHEET_OHM[name][0]))
            rows, columns = np.nonzero(patch.edge_y)
            a, b = network.merged[n[rows, columns]], network.merged[n[rows + 1, columns]]
            currents_y[rows, columns] = ((voltages[a] - voltages[b])
                                         / (patch.squares_y[rows, columns] * SHEET_OHM[name][0]))
            for total, width, where, across_x in sections(patch, currents_x, currents_y, network.dbu_um):
                milliamps = total * 1e3
                is_narrow = width <= narrow_um + 0.5 * network.dbu_um
                ratio = np.where(is_narrow, milliamps / max(narrow_ma, 1e-30), milliamps / width / limit)
                if (~is_narrow).any():
                    wide = max(wide or 0.0, float((milliamps / width)[~is_narrow].max()))
                if is_narrow.any():
                    narrow = max(narrow or 0.0, float(milliamps[is_narrow].max()))
                k = int(np.argmax(ratio))
                if ratio[k] > worst_ratio:
                    line, start = where[k]
                    at = (line, patch.ys[start]) if across_x else (patch.xs[start], line)
                    worst_ratio = float(ratio[k])
                    worst_place = (f"{name}: {milliamps[k]:.3f} mA across {width[k]:.2f} um at "
                                   f"({network.um(at[0]):.2f}, {network.um(at[1]):.2f}) um")
        label = name.lower()
        if wide is not None:
            figures[f"em_{label}_ma_per_um"] = wide
        if narrow is not None:
            figures[f"em_{label}_narrow_ma"] = narrow
        ratios[label] = figures[f"em_{label}_ratio"] = worst_ratio
        if worst_place:
            places.append(worst_place)
    return figures, ratios, places


def current_densities(network, legs, voltages, leg_currents):
    """wire_densities, the rppds' current per um of width and their heads' current per contact
    (each head's contacts sharing its leg's current equally), and the worst ratio of all."""
    figures, ratios, places = wire_densities(network, voltages)
    head = max(((abs(leg_currents[leg["name"]]) / c, leg) for leg in legs for rppd in leg["rppds"]
                for c in rppd["contacts"] if c > 0), key=lambda item: item[0], default=(0.0, None))
    if head[1] is not None:
        figures["em_cont_head_ma_per_cut"] = head[0] * 1e3
        ratios["cont_head"] = figures["em_cont_head_ratio"] = head[0] * 1e3 / CUT_LIMIT_MA["Cont"]
        places.append(f"Cont on rppd heads: {head[0] * 1e3:.3f} mA a contact in leg {head[1]['name']}")
    rppd = max(((abs(leg_currents[leg["name"]]) / r["width_um"], leg) for leg in legs for r in leg["rppds"]),
               key=lambda item: item[0])
    figures["em_rppd_ma_per_um"] = rppd[0] * 1e3
    ratios["rppd"] = figures["em_rppd_ratio"] = rppd[0] * 1e3 / RPPD_LIMIT_MA_PER_UM
    places.append(f"rppd: {rppd[0] * 1e3:.3f} mA/um in leg {rppd[1]['name']}")
    worst_name, figures["em_worst_ratio"] = largest(ratios)
    places.append(f"worst of all: {worst_name}")
    return figures, places


def em_voltages(network, legs, device_currents):
    """Node voltages of every leg's nets at the given transistor currents (A, {(leg, up|down)},
    positive as each transistor conducts): supplies and pads at their pins, drain nets at the
    rppd's drain head."""
    n = network.node_count
    voltages = np.zeros(n)
    columns = {}

    def add(grounds, node, amps):
        key = tuple(sorted(grounds))
        columns.setdefault(key, np.zeros(n))[node] += amps

    for leg in legs:
        rppd_amps = 0.0
        for direction, path in leg["paths"].items():
            amps = device_currents.get((leg["name"], direction))
            if amps is None:
                raise LayoutError(f"no simulated current for leg {leg['name']} {direction}")
            sign = 1.0 if direction == "up" else -1.0
            rppd_amps += sign * amps
            supply_net = network.net[path["source"][0][0]]
            grounds = [g for g in network.pin_nodes(path["supply"]) if network.net[g] == supply_net]
            for node, weight in spread_over(path["source"]):
                add(grounds, node, -sign * amps * weight)
            for node, weight in spread_over(path["drain"]):
                add([leg["drain_head"]], node, sign * amps * weight)
        pad_net = network.net[leg["pad_head"]]
        grounds = [g for g in network.pin_nodes(leg["pad"]) if network.net[g] == pad_net]
        add(grounds, leg["pad_head"], rppd_amps)
        for near, far in leg["joints"]:
            add([near], far, rppd_amps)
    for grounds, column in columns.items():
        voltages += network.solve(list(grounds), column)[:, 0]
    return voltages


def spread_over(nodes_and_weights):
    total = sum(w for _, w in nodes_and_weights)
    return [(node, w / total) for node, w in nodes_and_weights]


def through_voltages(network, first, second, amps):
    """Node voltages of the two nets of the transistors between pins first and second with amps
    entering at first and leaving at second, spread over the transistors' pieces on each net by
    their channel width."""
    nets = [{int(network.net[node]) for node in network.pin_nodes(pin)} for pin in (first, second)]
    if any(len(n) != 1 for n in nets):
        raise LayoutError(f"pin {first} or {second} is in pieces")
    nets = [n.pop() for n in nets]
    devices = [t for t in network.transistors
               if all(any(network.net[node] == net for node, _ in t["pieces"]) for net in nets)]
    if not devices:
        raise LayoutError(f"no transistor between {first} and {second}")
    n = network.node_count
    voltages = np.zeros(n)
    for pin, net, sign in ((first, nets[0], -1.0), (second, nets[1], 1.0)):
        pieces = [(node, w) for t in devices for node, w in t["pieces"] if network.net[node] == net]
        column = np.zeros(n)
        for node, weight in spread_over(pieces):
            column[node] += sign * amps * weight
        grounds = [g for g in network.pin_nodes(pin) if network.net[g] == net]
        voltages += network.solve(grounds, column)[:, 0]
    return voltages


# rc netlist

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def netlist_lines(path, cell):
    """The lines of a netlist (continuations joined), numbered, within .subckt cell where given."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    with open(path) as f:
        lines = list(enumerate(re.sub(r"\n\+", " ", f.read()).splitlines(), 1))
    if cell is None:
        return lines
    starts = [k for k, (_, line) in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise NetlistError(f"{path}: {len(starts)} subcircuits named {cell}")
    ends = [k for k, (_, line) in enumerate(lines) if k > starts[0] and re.match(r"\s*\.ends", line, re.I)]
    if not ends:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return lines[starts[0]:ends[0] + 1]


def read_rc_netlist(path, cell):
    """Resistors, rppds and transistors of an extracted netlist within .subckt cell:
    ([(a, b, ohm)], [(a, b, width in um, postsim)], [(model, drain, gate, source, channel width in
    um)])."""
    resistors, rppds, transistors = [], [], []
    for number, line in netlist_lines(path, cell):
        words = line.split()
        if not words or words[0][0] in "*.$":
            continue
        head = words[0][0].lower()
        try:
            if head == "r":
                ohm = spice_number(words[3])
                if not ohm > 0:
                    raise ValueError(words[3])
                resistors.append((words[1], words[2], ohm))
            elif head in "xm":
                plain = [w for w in words[1:] if "=" not in w]
                values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                model = plain[-1].lower()
                if model == "rppd":
                    rppds.append((plain[0], plain[1], spice_number(values["w"]) * 1e6,
                                  spice_number(values.get("postsim", "0")) > 0))
                elif "mos" in model:
                    width_um = spice_number(values["w"]) * spice_number(values.get("m", "1")) * 1e6
                    if not width_um > 0:
                        raise ValueError(values["w"])
                    transistors.append((model, plain[0], plain[1], plain[2], width_um))
            elif head == "c":
                spice_number(words[3])
        except (IndexError, KeyError, ValueError):
            raise NetlistError(f"{path}, line {number}: not a device line that can be read: {line[:80]}")
    if not resistors or not rppds or not transistors:
        raise NetlistError(f"{path}: {len(resistors)} resistors, {len(rppds)} rppd, "
                           f"{len(transistors)} transistors: not an rc extraction of the legs")
    return resistors, rppds, transistors


def net_of(node):
    return node.split("__")[0]


class RcNetwork:
    """The wiring resistors of an rc-extracted cell. Magic names a port's node after the port and
    every other node of a net after the net with a suffix after '__'; no resistor joins two nets."""

    def __init__(self, path, cell):
        resistors, self.rppds, self.transistors = read_rc_netlist(path, cell)
        self.path = path
        names = sorted({n for a, b, _ in resistors for n in (a, b)} | {n for r in self.rppds for n in r[:2]}
                       | {n for t in self.transistors for n in t[1:4]})
        self.names = names
        self.index = {name: i for i, name in enumerate(names)}
        a = np.array([self.index[r[0]] for r in resistors])
        b = np.array([self.index[r[1]] for r in resistors])
        g = np.array([1.0 / r[2] for r in resistors])
        self.resistor_count = len(resistors)
        n = len(names)
        self.matrix = sparse.coo_matrix((np.concatenate([g, g, -g, -g]),
                                         (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                                        shape=(n, n)).tocsr()
        _, self.component = csgraph.connected_components(self.matrix, directed=False)
        self._factors = {}

    def node(self, name):
        if name not in self.index:
            raise NetlistError(f"{self.path}: no node {name}")
        return self.index[name]

    def transfer(self, ground, groups):
        """Transfer resistances among groups of (node, weight), ohm: entry [j, k] is group j's
        voltage, the weighted mean over its nodes, with 1 A entering through group k (spread by
        weight) and leaving at the node ground."""
        root = self.node(ground)
        if root not in self._factors:
            members = np.nonzero(self.component == self.component[root])[0]
            free = members[members != root]
            factor = sparse_linalg.splu(self.matrix[free][:, free].tocsc()) if len(free) else None
            self._factors[root] = ({int(m): k for k, m in enumerate(free)}, factor)
        place, factor = self._factors[root]
        weights = np.zeros((len(place), len(groups)))
        for k, group in enumerate(groups):
            total = sum(w for _, w in group)
            if not group or not total > 0:
                raise NetlistError(f"{self.path}: an empty group of nodes to {ground}")
            for name, w in group:
                node = self.node(name)
                if node == root:
                    continue
                if node not in place:
                    raise NetlistError(f"{self.path}: no path from {name} to {ground}")
                weights[place[node], k] += w / total
        voltages = factor.solve(weights) if factor is not None else weights
        return weights.T @ voltages


def rc_legs(network, pads, supplies):
    """Each rppd with one end on a pad and the transistors on its other end's net, {name: leg},
    each with its pad, pad head, drain head, and for up (pmos) and down (nmos) its drains and
    sources as (node, channel width) and its supply. A leg's name comes from its gates' nets
    other than the supplies."""
    legs = {}
    for first, second, width_um, postsim in network.rppds:
        if net_of(first) in pads and net_of(second) in pads:
            raise NetlistError(f"{network.path}: an rppd between {first} and {second} joins two pads")
        if net_of(first) in pads:
            pad_head, drain_head = first, second
        elif net_of(second) in pads:
            pad_head, drain_head = second, first
        else:
            raise NetlistError(f"{network.path}: an rppd between {first} and {second} reaches no pad")
        drain_net = net_of(drain_head)
        leg = {"pad": net_of(pad_head), "pad_head": pad_head, "drain_head": drain_head, "paths": {},
               "head_credit": 2 * RPPD_POSTSIM_OHM_UM / width_um if postsim else 0.0}
        labels = set()
        for direction, kind in (("up", "pmos"), ("down", "nmos")):
            fingers = [t for t in network.transistors
                       if kind in t[0] and drain_net in (net_of(t[1]), net_of(t[3]))]
            if not fingers:
                raise NetlistError(f"{network.path}: no {kind} on {drain_net}, the rppd's other end")
            drains = [(t[1], t[4]) if net_of(t[1]) == drain_net else (t[3], t[4]) for t in fingers]
            sources = [(t[3], t[4]) if net_of(t[1]) == drain_net else (t[1], t[4]) for t in fingers]
            supply = {net_of(s) for s, _ in sources}
            if len(supply) != 1 or not supply <= set(supplies):
                raise NetlistError(f"{network.path}: the {direction} fingers on {drain_net} have sources on "
                                   f"{sorted(supply)}, not on one of {', '.join(supplies)}")
            leg["paths"][direction] = {"drain": drains, "source": sources, "supply": supply.pop()}
            labels |= {net_of(t[2]) for t in fingers} - set(supplies)
        name = "_".join(sorted({leg_key(label) for label in labels})) or drain_net
        if name in legs:
            raise NetlistError(f"{network.path}: two legs named {name}")
        legs[name] = leg
    return {name: legs[name] for name in sorted(legs, key=natural_key)}


def leg_resistances(network, legs):
    """Per leg: the pad end (pad head to the pad's pin node) and for each direction the drain side
    (drains to the rppd's drain head) and the supply (sources to the supply's pin node), the
    transistors' ends weighted by channel width, and their sum. Per side, for the pad and each
    supply: the common path, the largest transfer resistance between two of its legs. Ohm."""
    results = {name: {} for name in legs}
    common = {}
    for pad in sorted({leg["pad"] for leg in legs.values()}):
        group = [name for name, leg in legs.items() if leg["pad"] == pad]
        transfer = network.transfer(pad, [[(legs[name]["pad_head"], 1.0)] for name in group])
        for k, name in enumerate(group):
            results[name]["pad"] = float(transfer[k, k])
        common[f"{pad} pad"] = shared(transfer)
        for direction in ("up", "down"):
            members = [name for name in group if direction in legs[name]["paths"]]
            if not members:
                continue
            supplies = {legs[name]["paths"][direction]["supply"] for name in members}
            if len(supplies) != 1:
                raise NetlistError(f"{network.path}: the {direction} legs of {pad} are fed from "
                                   f"{', '.join(sorted(supplies))}")
            supply = supplies.pop()
            transfer = network.transfer(supply, [legs[name]["paths"][direction]["source"] for name in members])
            for k, name in enumerate(members):
                results[name][f"{direction}_supply"] = float(transfer[k, k])
            common[f"{pad} {direction}_supply"] = shared(transfer)
    for name, leg in legs.items():
        r = results[name]
        for direction, path in leg["paths"].items():
            r[f"{direction}_drain"] = float(network.transfer(leg["drain_head"], [path["drain"]])[0, 0])
            r[direction] = r[f"{direction}_supply"] + r[f"{direction}_drain"] + r["pad"]
    return results, common


def shared(transfer):
    """The largest transfer resistance between two different legs: the path from the pin that
    the farthest leg shares with the leg next to it, ohm."""
    transfer = np.asarray(transfer, float)
    if len(transfer) < 2:
        raise NetlistError("one leg on a pin or supply: no path shared between legs to measure")
    return float(transfer[~np.eye(len(transfer), dtype=bool)].max())


def spread(values):
    values = list(values)
    if len(values) < 2:
        raise NetlistError("fewer than two legs: no spread between legs to measure")
    return max(values) - min(values)


def leg_summary(results):
    """Largest series resistance of any leg and direction, and the spread between legs in each
    direction (largest less smallest), the worse of the two. Ohm."""
    totals = {f"{name} {d}": r[d] for name, r in results.items() for d in ("up", "down") if d in r}
    spreads = {d: spread(r[d] for r in results.values() if d in r)
               for d in ("up", "down") if any(d in r for r in results.values())}
    return largest(totals), spreads, largest(spreads)[1]


# the electromigration case's operating point

def mos_terminals(line):
    """(model, drain, gate, source) of a transistor line, or None."""
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    if words and words[0][0] in "xXmM" and len(plain) >= 5 and "mos" in plain[-1].lower():
        return plain[-1].lower(), plain[0], plain[1], plain[2]
    return None


def leg_keys(lines, supplies):
    """{drain net: leg key} of every net that transistors with one end on a supply drive, keyed by
    the gates on it that are not supplies (a held-off device takes its leg's key from the device
    that drives it)."""
    gates = {}
    for _, line in lines:
        found = mos_terminals(line)
        if found is None:
            continue
        _, drain, gate, source = found
        ends = [net_of(node) for node in (drain, source)]
        inner = [net for net in ends if net not in supplies]
        if len(inner) == 1:
            gates.setdefault(inner[0], set())
            if net_of(gate) not in supplies:
                gates[inner[0]].add(leg_key(net_of(gate)))
    return {net: keys.pop() for net, keys in gates.items() if len(keys) == 1}


def sensed_netlist(netlist_path, out_path, supplies, cell=None):
    """A copy of the extracted netlist with a 0 V source in series with each transistor's source
    (within .subckt cell where given), positive as the transistor conducts; returns {source name:
    (leg, up|down)}."""
    inside = {number for number, _ in netlist_lines(netlist_path, cell)}
    keys = leg_keys(netlist_lines(netlist_path, cell), supplies)
    senses, lines = {}, []
    for number, line in netlist_lines(netlist_path, None):
        words = line.split()
        found = mos_terminals(line) if number in inside else None
        if found is not None:
            model, drain, gate, source = found
            ends = [i for i, node in ((1, drain), (3, source)) if net_of(node) in supplies]
            if len(ends) == 2:
                raise NetlistError(f"{netlist_path}: {words[0]} has both ends on a supply")
            if len(ends) == 1:
                name = f"vwiring{len(senses)}"
                supply = words[ends[0]]
                inner = f"wiring_sense{len(senses)}"
                words[ends[0]] = inner
                direction = "up" if "pmos" in model else "down"
                driven = net_of(source if ends[0] == 1 else drain)
                senses[name] = (keys.get(driven, leg_key(net_of(gate))), direction)
                lines.append(" ".join(words))
                # positive as the transistor conducts: into a pmos, out of an nmos
                ends = (supply, inner) if direction == "up" else (inner, supply)
                lines.append(f"{name} {ends[0]} {ends[1]} 0")
                continue
        lines.append(line)
    if not senses:
        raise NetlistError(f"{netlist_path}: no transistor with its source on {', '.join(supplies)}")
    with open(out_path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return senses


def em_deck(netlist_copy, senses, provided):
    """One DC operating point of tx_driver: a held one, every leg on, EM_POST post legs, into the
    load with the pads, at EM_VDD_V."""
    body = lane.driver_body(driver_decks.DRIVER_INCLUDES, provided)
    vdd = f"{EM_VDD_V:g}"
    lines = [f"wiring: leg currents at Ku {EM_LEGS}, Kd {EM_LEGS}, N {EM_POST}, a held one, {vdd} V",
             f".include {runner.env('SIGNOFF_HEADER')}", f".include {netlist_copy}", *body, "",
             "* supplies", f"vvddp vddp 0 {vdd}", f"vvddtx vddtx 0 {vdd}", "",
             "* a run of ones held",
             f"vdm sdm 0 {vdd}", "vdmb sdmb 0 0", f"vdp sdp 0 {vdd}", "vdpb sdpb 0 0",
             *driver_decks.data_through_mux_resistance(), "",
             *driver_decks.driver_instance("xdrv", ["dm", "dmb", "dp", "dpb"], ["padp", "padn"],
                                           EM_LEGS, EM_LEGS, EM_POST),
             "xpad_p padp 0 pad_esd", "xpad_n padn 0 pad_esd", f"rload padp padn {EM_LOAD_OHM}", "",
             ".control", "op"]
    for name in senses:
        lines += [f"let i_{name} = i(v.{SST_INSTANCE}.{name})", f"print i_{name}"]
    lines += ["let v_padp = v(padp)", "print v_padp", "let v_padn = v(padn)", "print v_padn",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_currents(run_dir, supplies, cell):
    """{(leg, up|down): A} from one operating point of the driver with the extracted sst_out."""
    os.makedirs(run_dir, exist_ok=True)
    copy = os.path.join(run_dir, "sensed.spice")
    senses = sensed_netlist(runner.env("SIGNOFF_NETLIST"), copy, supplies, cell)
    provided = lane.subckts_in(copy)
    log, cpu_s = runner.run_ngspice_cpu(run_dir, "wiring_op", em_deck(copy, senses, provided))
    names = [f"i_{name}" for name in senses] + ["v_padp", "v_padn"]
    values = runner.parse_meas(log, names, "wiring_op")
    currents = {}
    for name, key in senses.items():
        currents[key] = currents.get(key, 0.0) + values[f"i_{name}"]
    say(f"operating point: padp {values['v_padp']:.4f} V, padn {values['v_padn']:.4f} V, "
        f"ngspice {cpu_s:.1f} CPU s")
    return currents


def replica_deck(netlist_copy, senses, cell):
    """One DC operating point of cal_rep calibrating: REPLICA_LEGS legs and the half leg on in
    both arrays, the bench currents forced into ical_dn and out of ical_up, RCAL_AMPS into irc
    with the board's resistor on rcal."""
    vdd = f"{EM_VDD_V:g}"
    on = lambda i: vdd if i < REPLICA_LEGS else "0"  # noqa: E731
    lines = [f"wiring: replica currents at count {REPLICA_LEGS} with the half leg, {vdd} V",
             f".include {runner.env('SIGNOFF_HEADER')}", f".include {netlist_copy}", "",
             f"vvdd vdd 0 {vdd}",
             f"{REPLICA_INSTANCE} {' '.join(REPLICA_PORTS)} vdd 0 {cell}"]
    lines += [f"veu{i} eu{i} 0 {on(i)}" for i in range(16)]
    lines += [f"ved{i} ed{i} 0 {on(i)}" for i in range(16)]
    lines += [f"vhalf half 0 {vdd}", f"vcal_on cal_on 0 {vdd}", "",
              "* the bench's currents and the board's resistor",
              f"iical_dn 0 ical_dn {REPLICA_AMPS:g}", f"iical_up ical_up 0 {REPLICA_AMPS:g}",
              f"iirc 0 irc {RCAL_AMPS:g}", f"rrcal rcal 0 {RCAL_OHM}", "",
              ".control", "op"]
    for name in senses:
        lines += [f"let i_{name} = i(v.{REPLICA_INSTANCE}.{name})", f"print i_{name}"]
    for node in ("repdn", "repup", "ical_dn", "ical_up", "irc", "rcal"):
        lines += [f"let v_{node} = v({node})", f"print v_{node}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_replica_currents(run_dir, supplies, cell):
    """{(leg, up|down): A} from one operating point of the extracted replica."""
    os.makedirs(run_dir, exist_ok=True)
    copy = os.path.join(run_dir, "sensed.spice")
    senses = sensed_netlist(runner.env("SIGNOFF_NETLIST"), copy, supplies, cell)
    log, cpu_s = runner.run_ngspice_cpu(run_dir, "wiring_replica_op", replica_deck(copy, senses, cell))
    nodes = ["repdn", "repup", "ical_dn", "ical_up", "irc", "rcal"]
    names = [f"i_{name}" for name in senses] + [f"v_{node}" for node in nodes]
    values = runner.parse_meas(log, names, "wiring_replica_op")
    currents = {}
    for name, key in senses.items():
        currents[key] = currents.get(key, 0.0) + values[f"i_{name}"]
    say("operating point: " + ", ".join(f"{node} {values['v_' + node]:.4f} V" for node in nodes)
        + f", ngspice {cpu_s:.1f} CPU s")
    return currents


# report

def print_resistances(legs, results, common):
    for name, r in results.items():
        for part in ("up_supply", "up_drain", "down_supply", "down_drain", "pad", "up", "down"):
            if part in r:
                runner.figure(f"leg_{name}_{part}_target_ohm", r[part])
    (where, worst), spreads, worst_spread = leg_summary(results)
    runner.figure("leg_largest_target_ohm", worst)
    for direction, value in spreads.items():
        runner.figure(f"leg_{direction}_spread_target_ohm", value)
    runner.figure("leg_spread_target_ohm", worst_spread)
    for name, value in common.items():
        pad, part = name.split()
        runner.figure(f"common_{pad}_{part}_target_ohm", value)
    common_where, common_worst = largest(common)
    runner.figure("common_largest_target_ohm", common_worst)
    runner.figure("leg_largest_max_ohm", worst * MAX_OVER_TARGET)
    runner.figure("leg_spread_max_ohm", worst_spread * MAX_OVER_TARGET)
    runner.figure("common_largest_max_ohm", common_worst * MAX_OVER_TARGET)
    say(f"largest leg {where}, largest common path {common_where}")
    say("each side's common path is the largest transfer resistance between two of its legs: the bus or "
        "stripe from the pin to where the farthest leg leaves the path of the leg next to it")
    heads = max(leg["head_credit"] for leg in legs.values())
    say(f"each leg's figures run to its rppd's terminal nodes, so they hold the rppd heads' contacts as "
        f"extracted: with postsim on, as the netlist sets it, the kit's rppd model leaves them to the "
        f"extraction ({RPPD_POSTSIM_OHM_UM} ohm um over the width a head, {heads:.2f} ohm for a leg's two "
        f"heads), so they are wiring in series with the leg as simulated and the figures keep them")
    say(f"resistance from the rc netlist, the kit's target figures; each pin's node is the one that "
        f"the netlist names after the pin. _max_ figures are the target ones times "
        f"{MAX_OVER_TARGET:.4f} (20 / 9, Via1 to Via4's maximum over target, the largest of any layer), "
        f"a bound above the kit's maximum wiring")


def print_densities(network, legs, currents, replica):
    leg_currents = {leg["name"]: currents.get((leg["name"], "up"), 0.0)
                    - currents.get((leg["name"], "down"), 0.0) for leg in legs}
    for leg in legs:
        say(f"leg {leg['name']}: {leg_currents[leg['name']] * 1e3:+.3f} mA into the pad")
    runner.figure("em_leg_current_largest_ma", max(abs(v) for v in leg_currents.values()) * 1e3)
    voltages = em_voltages(network, legs, currents)
    if replica:
        for first, second, amps in REPLICA_THROUGH:
            voltages += through_voltages(network, first, second, amps)
    figures, places = current_densities(network, legs, voltages, leg_currents)
    for name, value in figures.items():
        runner.figure(name, value)
    for place in places:
        say(place)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring resistance and current density of a drawn block")
    parser.add_argument("--cell", required=True, help="the drawn block's subcircuit and top cell")
    parser.add_argument("--pads", nargs="+", required=True)
    parser.add_argument("--supplies", nargs="+", required=True)
    parser.add_argument("--rc", metavar="NETLIST", help="its rc-extracted netlist: the legs' wiring resistance")
    parser.add_argument("--em", metavar="GDS",
                        help="its layout: current density at the legs' DC currents (under signoff)")
    parser.add_argument("--replica", action="store_true",
                        help="with --em, the replica's case: bench currents at count 8 with the half leg")
    args = parser.parse_args(argv)
    if not (args.rc or args.em) or (args.replica and not args.em):
        parser.error("give --rc, --em or both (--replica goes with --em)")
    started = time.process_time()
    try:
        if args.rc:
            rc = RcNetwork(os.path.expandvars(args.rc), args.cell)
            rc_leg_set = rc_legs(rc, args.pads, args.supplies)
            say(f"{args.rc}: {rc.resistor_count} resistors, {len(rc_leg_set)} legs: {' '.join(rc_leg_set)}")
            print_resistances(rc_leg_set, *leg_resistances(rc, rc_leg_set))
        if args.em:
            network = Network(args.em)
            if network.top != args.cell:
                raise LayoutError(f"{args.em}: top cell {network.top}, not {args.cell}")
            legs = find_legs(network, args.pads, args.supplies)
            say(f"{len(legs)} legs drawn: {' '.join(leg['name'] for leg in legs)}")
            if args.rc and [leg["name"] for leg in legs] != list(rc_leg_set):
                raise LayoutError(f"the layout's legs ({', '.join(leg['name'] for leg in legs)}) are not "
                                  f"the rc netlist's ({', '.join(rc_leg_set)})")
            run_dir = os.path.join(runner.env("SIGNOFF_DIR"), "wiring")
            if args.replica:
                currents = simulated_replica_currents(run_dir, args.supplies, args.cell)
            else:
                currents = simulated_currents(run_dir, args.supplies, args.cell)
            print_densities(network, legs, currents, args.replica)
    except (LayoutError, NetlistError) as err:
        say(f"FAILED: {err}")
        return 1
    say(f"{time.process_time() - started:.1f} CPU s in this script")
    runner.print_cpu("wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
