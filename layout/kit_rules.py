#!/usr/bin/env python3

import argparse
import math
import sys
import tomllib
from collections import Counter, defaultdict, namedtuple
from pathlib import Path

import klayout.db as db
import klayout.tl as tl
import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
DIGISUB = (60, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# Every drawn block has devices and their first wiring level; a file without
# them is the wrong file or the wrong cell, and would pass every rule here.
REQUIRED_LAYERS = {"Activ": ACTIV, "Metal1": METAL1}

# KIT RULE VALUES, um
LU_B = 20.0
LU_B_STEP = 0.5
DIGISUB_GAP = 0.001

WideRule = namedtuple("WideRule", "name kit_key layer_name layer space width run")

WIDE_RULES = [
    WideRule("m1_e", "M1_e", "Metal1", METAL1, 0.22, 0.3, 1.0),
    WideRule("m1_f", "M1_f", "Metal1", METAL1, 0.6, 10.0, 10.0),
    WideRule("m2_e", "Mn_e", "Metal2", METAL2, 0.24, 0.39, 1.0),
    WideRule("m2_f", "Mn_f", "Metal2", METAL2, 0.6, 10.0, 10.0),
    WideRule("m3_e", "Mn_e", "Metal3", METAL3, 0.24, 0.39, 1.0),
    WideRule("m3_f", "Mn_f", "Metal3", METAL3, 0.6, 10.0, 10.0),
    WideRule("m4_e", "Mn_e", "Metal4", METAL4, 0.24, 0.39, 1.0),
    WideRule("m4_f", "Mn_f", "Metal4", METAL4, 0.6, 10.0, 10.0),
    WideRule("m5_e", "Mn_e", "Metal5", METAL5, 0.24, 0.39, 1.0),
    WideRule("m5_f", "Mn_f", "Metal5", METAL5, 0.6, 10.0, 10.0),
    WideRule("tm2_br", "TM2_bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0),
]


# KIT FIGURES FOR DC CURRENT
# From the kit's technology LEF: sheet resistance in ohm/sq and DC current in
# mA per um of width; a cut's resistance in ohm and DC current in mA. Pins are
# the metal's datatype 2 and labels its datatype 25.
Metal = namedtuple("Metal", "name layer pin text sheet limit")
Cut = namedtuple("Cut", "name layer resistance limit")

METALS = [
    Metal("Metal1", METAL1, (8, 2), (8, 25), 0.135, 1.0),
    Metal("Metal2", METAL2, (10, 2), (10, 25), 0.103, 2.0),
    Metal("Metal3", METAL3, (30, 2), (30, 25), 0.103, 2.0),
    Metal("Metal4", METAL4, (50, 2), (50, 25), 0.103, 2.0),
    Metal("Metal5", METAL5, (67, 2), (67, 25), 0.103, 2.0),
]
# CUTS[k] joins METALS[k] and METALS[k + 1]
CUTS = [
    Cut("Via1", VIA1, 20.0, 0.4),
    Cut("Via2", VIA2, 20.0, 0.4),
    Cut("Via3", VIA3, 20.0, 0.4),
    Cut("Via4", VIA4, 20.0, 0.4),
]

Stack = namedtuple("Stack", "metals cuts")
LEF = Stack(METALS, CUTS)

# Every strap is drawn for twice its current at ff_hot.
MARGIN = 2
# Longest side of a cell of the resistance grid, um
GRID_STEP = 0.5
CURRENTS = Path(__file__).with_name("currents.toml")
CURRENT_RULES = ["current_nets", "current_density", "strap_drop"]

# KIT FIGURES FOR SIGNAL RESISTANCE
# Magic's default (typical) extraction style in the kit's
# ihp-sg13g2-extract.tech, converted from milliohm to ohm/sq for the metals
# and ohm a cut for the vias. They carry no current limits.
TYPICAL = Stack(
    [Metal("Metal1", METAL1, (8, 2), (8, 25), 0.110, None),
     *(Metal(metal.name, metal.layer, metal.pin, metal.text, 0.088, None) for metal in METALS[1:]),
     Metal("TopMetal1", TOPMETAL1, (126, 2), (126, 25), 0.018, None),
     Metal("TopMetal2", TOPMETAL2, (134, 2), (134, 25), 0.011, None)],
    [*(Cut(cut.name, cut.layer, 9.0, None) for cut in CUTS),
     Cut("TopVia1", TOPVIA1, 2.2, None),
     Cut("TopVia2", TOPVIA2, 1.1, None)])


class KitRuleError(Exception):
    pass


# LOADING

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: file not found")

    # Silence the reader while it runs: its warnings go to stdout, which must hold
    # only the counts, and the exception names the fault anyway.
    layout = db.Layout()
    verbosity = tl.Logger.verbosity
    tl.Logger.set_verbosity(-1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise KitRuleError(f"{path}: cannot read the layout ({reason})") from None
    finally:
        tl.Logger.set_verbosity(verbosity)

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise KitRuleError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise KitRuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise KitRuleError(f"{path}: {len(tops)} top cells ({names}), pick one with --cell")
    return layout, tops[0]


class Block:
    """Flat merged shapes of one cell, and conversion of rule values to its grid."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def grid(self, value):
        # Refuse a grid that cannot hold the rule value: rounding would move the limit.
        steps = value / self.dbu
        if abs(steps - round(steps)) > 1e-6:
            raise KitRuleError(f"{value} um is not on the {self.dbu} um database grid")
        return round(steps)

    def um(self, box):
        box = box.to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def check_required_layers(block):
    for name, layer in REQUIRED_LAYERS.items():
        if block.region(layer).is_empty():
            raise KitRuleError(f"cell {block.cell.name} has no {name} ({layer[0]}/{layer[1]}) shapes; "
                               "every drawn block has Activ and Metal1")


# LATCH-UP

def latchup(block):
    activ = block.region(ACTIV)
    psd = block.region(PSD)
    nwell = block.region(NWELL)
    digisub = block.region(DIGISUB)

    # Derived layers as the kit defines them
    gap = block.grid(DIGISUB_GAP)
    pwell = db.Region(block.cell.bbox()) - block.region(PWELL_BLOCK) - nwell - (digisub - digisub.sized(-gap))
    n_active = (activ - (psd + block.region(NSD_BLOCK))) & pwell
    tie = activ & psd & pwell

    # Kit notion of distance: forty 0.5 um octagon sizing steps, 20 um square to an edge, up to 8 % more off a corner
    reach = tie
    for _ in range(math.ceil(LU_B / LU_B_STEP)):
        reach = reach.sized(block.grid(LU_B_STEP), 1)

    beyond = n_active - reach
    found = []
    for area in n_active.merged().overlapping(beyond).each():
        part = (db.Region(area) & beyond).bbox()
        found.append(f"lu_b: N+ area {block.um(area.bbox())} lies partly beyond {LU_B:g} um "
                     f"of a substrate tie, at {block.um(part)}")
    return found


# WIDE-METAL SPACING

def carrier(edge):
    """Line through an edge, as reduced direction and offset, the same for either orientation."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def index_lines(edges):
    lines = defaultdict(list)
    for edge in edges.each():
        dx, dy, offset = carrier(edge)
        lines[dx, dy, offset].append(sorted((edge.p1.x * dx + edge.p1.y * dy, edge.p2.x * dx + edge.p2.y * dy)))
    return lines


def pieces_on(lines, edge):
    """Parts of an edge that lie on the indexed edges, as pairs of points."""
    if edge.is_degenerate():
        return []
    dx, dy, offset = carrier(edge)
    start, end = sorted((edge.p1.x * dx + edge.p1.y * dy, edge.p2.x * dx + edge.p2.y * dy))
    norm = dx * dx + dy * dy
    origin = edge.p1.x * dx + edge.p1.y * dy
    pieces = []
    for low, high in lines.get((dx, dy, offset), ()):
        low, high = max(low, start), min(high, end)
        if high > low:
            pieces.append(tuple((edge.p1.x + (t - origin) * dx / norm, edge.p1.y + (t - origin) * dy / norm)
                                for t in (low, high)))
    return pieces


def shadow_overlap(direction, first, second):
    """Overlap of two segments projected on a direction."""
    ux, uy = direction
    a = sorted(x * ux + y * uy for x, y in first)
    b = sorted(x * ux + y * uy for x, y in second)
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def unit(segment):
    (x1, y1), (x2, y2) = segment
    length = math.hypot(x2 - x1, y2 - y1)
    return (x2 - x1) / length, (y2 - y1) / length


def parallel_run(piece, far):
    """Projection of either segment on the other, the larger one, as the kit's projection limit takes it."""
    if far.is_degenerate():
        return 0.0
    far = ((far.p1.x, far.p1.y), (far.p2.x, far.p2.y))
    return max(shadow_overlap(unit(piece), piece, far), shadow_overlap(unit(far), piece, far))


def wide_spacing(block, rule):
    metal = block.region(rule.layer)
    if metal.is_empty():
        return []

    # Inductor turns are left out of the wide TopMetal2, as in the kit's TM2.bR
    wide_source = metal - block.region(IND) if rule.layer == TOPMETAL2 else metal
    half = block.grid(rule.width / 2)
    wide = wide_source.sized(-half).sized(half)
    border = index_lines(wide.edges() & metal.edges())
    if not border:
        return []

    # Check the metal against itself, not against its own wide part as the kit deck
    # does: there a wide edge shields its own coincident metal edge, so two wide
    # lines too close to each other go unreported.
    pairs = metal.space_check(block.grid(rule.space), False, db.Region.Euclidian)

    run_limit = block.grid(rule.run)
    found = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            run = max((parallel_run(piece, far) for piece in pieces_on(border, near)), default=0.0)
            if run > run_limit:
                found.append(f"{rule.name}: space {pair.distance() * block.dbu:.3f} um beside a {rule.layer_name} "
                             f"line wider than {rule.width:g} um over {run * block.dbu:.3f} um, "
                             f"limit {rule.space:g} um, at {block.um(pair.bbox())}")
                break
    return found


# TABLE OF STRAP CURRENTS

Strap = namedtuple("Strap", "current sink drop")


def sink_group(sink):
    """Kind and gate net of a sink: ("pin", None), ("res", None) or ("gate", "ngate", "pgate", NET)."""
    if sink in ("pin", "res"):
        return sink, None
    for kind in ("gate", "ngate", "pgate"):
        if isinstance(sink, str) and sink.startswith(f"{kind}:") and len(sink) > len(kind) + 1:
            return kind, sink[len(kind) + 1:]
    raise KitRuleError(f"sink {sink!r} is none of pin, res, gate:NET, ngate:NET, pgate:NET")


def read_table(path, what):
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise KitRuleError(f"{path}: file not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitRuleError(f"{path}: cannot read the table of {what} ({error})") from None


def load_currents(path):
    """Strap table of each top cell, as {cell: {net: Strap}}."""
    path = Path(path)
    raw = read_table(path, "currents")

    table = {}
    for cell, nets in raw.items():
        if not isinstance(nets, dict):
            raise KitRuleError(f"{path}: {cell} is not a table of nets")
        table[cell] = {}
        for net, entry in nets.items():
            where = f"{path}: {cell}.{net}"
            if not isinstance(entry, dict):
                raise KitRuleError(f"{where} is not a table")
            unknown = sorted(set(entry) - {"current_ma", "sink", "drop_mv"})
            if unknown:
                raise KitRuleError(f"{where} has unknown keys {', '.join(unknown)}")
            current, sink, drop = entry.get("current_ma"), entry.get("sink"), entry.get("drop_mv")
            for key, value in (("current_ma", current), ("drop_mv", drop)):
                if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                          or not value > 0):
                    raise KitRuleError(f"{where}: {key} must be a positive number")
            if current is None or sink is None:
                raise KitRuleError(f"{where} needs current_ma and sink")
            try:
                sink_group(sink)
            except KitRuleError as error:
                raise KitRuleError(f"{where}: {error}") from None
            table[cell][net] = Strap(float(current), sink, None if drop is None else float(drop))
    return table


# NETS AND TERMINALS

Contact = namedtuple("Contact", "box net groups head")
Head = namedtuple("Head", "net bodies")


def inner_point(polygon):
    """A point inside a polygon, in database units."""
    piece = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)[0]
    return piece.bbox().center()


def top_shapes(block, layer, texts=False):
    """Shapes drawn in the cell itself, none from its subcells."""
    index = block.layout.find_layer(*layer)
    found = db.Texts() if texts else db.Region()
    if index is not None:
        for shape in block.cell.shapes(index).each():
            if texts and shape.is_text():
                found.insert(shape.text)
            elif not texts and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                found.insert(shape.polygon)
    return found


def touching(pieces, other):
    """Indices of the polygons in pieces that touch or overlap one polygon."""
    region = db.Region(other)
    bound = other.bbox()
    return [k for k, piece in enumerate(pieces)
            if piece.bbox().touches(bound) and not db.Region(piece).interacting(region).is_empty()]


class Wiring:
    """Nets of the flat cell by the kit's connectivity, and what each contact lands on.

    S/D diffusion is Activ less GatPoly, split by pSD; poly is GatPoly less the
    resistor bodies (PolyRes); Cont joins both to Metal1, and the vias join the
    metals. Labels are the texts of the top cell, pins its own pin shapes.
    The stack gives the metal and via levels that join the nets.
    """

    def __init__(self, block, stack=LEF):
        self.block = block
        self.stack = stack
        activ = block.region(ACTIV)
        gatpoly = block.region(GATPOLY)
        psd = block.region(PSD)
        self.bodies = list(block.region(POLYRES).merged().each())
        self.poly = (gatpoly - block.region(POLYRES)).merged()
        diffusion = activ - gatpoly
        self.diff_n = (diffusion - psd).merged()
        self.diff_p = (diffusion & psd).merged()
        self.cont = block.region(CONT).merged()
        self.metals = [block.region(metal.layer).merged() for metal in stack.metals]
        self.cuts = [block.region(cut.layer).merged() for cut in stack.cuts]
        self.texts = [top_shapes(block, metal.text, texts=True) for metal in stack.metals]
        self.pins = [top_shapes(block, metal.pin).merged() for metal in stack.metals]

        l2n = db.LayoutToNetlist(block.cell.name, block.dbu)
        conductors = [self.diff_n, self.diff_p, self.poly, self.cont, *self.metals, *self.cuts]
        for k, region in enumerate(conductors):
            l2n.register(region, f"conductor{k}")
            l2n.connect(region)
        for k, texts in enumerate(self.texts):
            l2n.register(texts, f"text{k}")
            l2n.connect(self.metals[k], texts)
        for below in (self.diff_n, self.diff_p, self.poly, self.metals[0]):
            l2n.connect(self.cont, below)
        for k, cut in enumerate(self.cuts):
            l2n.connect(self.metals[k], cut)
            l2n.connect(cut, self.metals[k + 1])
        l2n.extract_netlist()
        self.l2n = l2n
        self.nets = {net.cluster_id: net for net in l2n.netlist().circuit_by_name(block.cell.name).each_net()}

        self.classify_contacts(activ)
        self.find_pins()

    def net_at(self, region, polygon):
        net = self.l2n.probe_net(region, inner_point(polygon))
        if net is None:
            raise KitRuleError(f"no net under the shape at {self.block.um(polygon.bbox())}")
        return net.cluster_id

    def name(self, key):
        return self.nets[key].name or ""

    def title(self, key):
        return self.nets[key].name or self.nets[key].expanded_name()

    def classify_contacts(self, activ):
        # Sides of each channel; a channel with both sides on one net (a shorted
        # dummy) carries no current, nor does its gate.
        sides = [(self.diff_n, piece, "n") for piece in self.diff_n.each()] + \
                [(self.diff_p, piece, "p") for piece in self.diff_p.each()]
        side_polygons = [piece for _, piece, _ in sides]
        side_nets = [self.net_at(region, piece) for region, piece, _ in sides]
        kinds = [kind for _, _, kind in sides]
        gates = defaultdict(set)
        self.channels = db.Region()
        for channel in (self.poly & activ).merged().each():
            beside = touching(side_polygons, channel)
            if len({side_nets[k] for k in beside}) < 2:
                continue
            self.channels.insert(channel)
            gate = self.title(self.net_at(self.poly, channel))
            for k in beside:
                gates[k] |= {f"gate:{gate}", f"{kinds[k]}gate:{gate}"}

        # Heads: poly touching a resistor body
        self.heads = []
        head_polygons = []
        for piece in self.poly.each():
            bodies = touching(self.bodies, piece)
            if bodies:
                self.heads.append(Head(self.net_at(self.poly, piece), bodies))
                head_polygons.append(piece)

        found = {}
        for k, groups in gates.items():
            for cut in self.cont.overlapping(db.Region(side_polygons[k])).each():
                found.setdefault(cut.bbox(), [frozenset(), None])[0] |= groups
        for k, piece in enumerate(head_polygons):
            for cut in self.cont.overlapping(db.Region(piece)).each():
                found.setdefault(cut.bbox(), [frozenset(), None])[1] = k
        self.contacts = []
        for cut in self.cont.each():
            groups, head = found.get(cut.bbox(), (frozenset(), None))
            if head is not None:
                groups = groups | {"res"}
            if groups:
                self.contacts.append(Contact(cut.bbox(), self.net_at(self.cont, cut), groups, head))

    def find_pins(self):
        self.pin_boxes = defaultdict(list)
        self.stray_pins = []
        for level, (metal, pins) in enumerate(zip(self.stack.metals, self.pins)):
            for piece in (pins - self.metals[level]).each():
                self.stray_pins.append(f"current_nets: pin shape on {metal.name} at {self.block.um(piece.bbox())} "
                                       f"has no {metal.name} under it")
            for piece in (pins & self.metals[level]).each():
                key = self.net_at(self.metals[level], piece)
                for part in piece.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    self.pin_boxes[key].append((level, part.bbox()))

    def shapes(self, key):
        net = self.nets[key]
        metals = [self.l2n.shapes_of_net(net, metal, True).merged() for metal in self.metals]
        cuts = [self.l2n.shapes_of_net(net, cut, True).merged() for cut in self.cuts]
        return metals, cuts


# RESISTANCE NETWORK

def grid_lines(values, step):
    """Sorted grid lines through the given coordinates, no two further apart than step."""
    values = sorted(set(values))
    lines = [values[0]]
    for value in values[1:]:
        pieces = math.ceil((value - lines[-1]) / step)
        start = lines[-1]
        lines += [start + round(k * (value - start) / pieces) for k in range(1, pieces)] + [value]
    return np.array(lines, dtype=np.int64)


class Level:
    """Conductor cells of one metal level of a net, on the grid of every edge that lands on it.

    With an edge of every shape, cut, contact and pin as a grid line, each
    rectangle is made of whole cells.
    """

    def __init__(self, block, metal, region, marks, offset):
        if not region.non_rectilinear().is_empty():
            box = region.non_rectilinear().bbox()
            raise KitRuleError(f"{metal.name} at {block.um(box)} is not Manhattan; the current rule reads "
                               "Manhattan metal only")
        self.metal = metal
        self.dbu = block.dbu
        boxes = [piece.bbox() for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
        step = block.grid(GRID_STEP)
        every = boxes + marks
        self.xs = grid_lines([box.left for box in every] + [box.right for box in every], step)
        self.ys = grid_lines([box.bottom for box in every] + [box.top for box in every], step)
        self.dx = np.diff(self.xs) * self.dbu
        self.dy = np.diff(self.ys) * self.dbu
        self.mask = np.zeros((len(self.dx), len(self.dy)), dtype=bool)
        for box in boxes:
            self.mask[self.span(box)] = True
        self.index = np.full(self.mask.shape, -1, dtype=np.int64)
        self.index[self.mask] = offset + np.arange(self.mask.sum())
        self.count = int(self.mask.sum())

        # Links across vertical grid lines (current along x), then across horizontal ones
        half = self.metal.sheet / 2
        self.across_x = self.mask[:-1, :] & self.mask[1:, :]
        g_x = self.dy[None, :] / (half * (self.dx[:-1, None] + self.dx[1:, None]))
        self.across_y = self.mask[:, :-1] & self.mask[:, 1:]
        g_y = self.dx[:, None] / (half * (self.dy[None, :-1] + self.dy[None, 1:]))
        self.links_x = (self.index[:-1, :][self.across_x], self.index[1:, :][self.across_x], g_x[self.across_x])
        self.links_y = (self.index[:, :-1][self.across_y], self.index[:, 1:][self.across_y], g_y[self.across_y])

    def span(self, box):
        i0, i1 = np.searchsorted(self.xs, [box.left, box.right])
        j0, j1 = np.searchsorted(self.ys, [box.bottom, box.top])
        return slice(i0, i1), slice(j0, j1)

    def cells(self, box):
        """Conductor cells inside a box on the grid, and their areas in um2."""
        cols, rows = self.span(box)
        inside = self.mask[cols, rows]
        areas = np.outer(self.dx[cols], self.dy[rows])
        return self.index[cols, rows][inside], areas[inside]

    def worst_run(self, potential):
        """Highest current per width over a maximal run of cells across the flow, and where."""
        best = (0.0, None)
        for across, links, widths, lines, ends, flip in (
                (self.across_x, self.links_x, self.dy, self.xs[1:-1], self.ys, False),
                (self.across_y.T, self.links_y, self.dx, self.ys[1:-1], self.xs, True)):
            if not across.any():
                continue
            first, second, g = links
            flow = np.zeros(across.shape)
            if flip:
                flow.T[self.across_y] = g * (potential[first] - potential[second])
            else:
                flow[across] = g * (potential[first] - potential[second])
            padded = np.zeros((across.shape[0], across.shape[1] + 1), dtype=bool)
            padded[:, :-1] = across
            flat = padded.ravel()
            starts = flat & ~np.concatenate(([False], flat[:-1]))
            label = np.cumsum(starts) * flat
            total = np.bincount(label, weights=np.pad(flow, ((0, 0), (0, 1))).ravel())[1:]
            length = np.bincount(label, weights=np.pad(np.broadcast_to(widths, across.shape),
                                                       ((0, 0), (0, 1))).ravel())[1:]
            density = np.abs(total) / length
            run = int(np.argmax(density))
            if density[run] > best[0]:
                where = np.flatnonzero(label == run + 1)
                line, start, stop = where[0] // padded.shape[1], where[0] % padded.shape[1], where[-1] % padded.shape[1]
                at, low, high = int(lines[line]), int(ends[start]), int(ends[stop + 1])
                box = db.Box(low, at, high, at) if flip else db.Box(at, low, at, high)
                best = (float(density[run]), box)
        return best


Worst = namedtuple("Worst", "name value limit place")
Solution = namedtuple("Solution", "unreached potentials metals cuts")


def solve_network(block, metals, cuts, terminals, pins, stack=LEF):
    """DC potentials of a net's metal, in mV, with currents in mA injected at contacts on Metal1.

    terminals holds (contact box, current) pairs whose currents add up to zero
    unless pins, (level, box) pairs, hold their metal at 0 V; a terminal on
    another level of the stack is a (box, current, level) triple. Without pins
    the first terminal with a negative current is the reference. Returns the
    terminals with no metal path to the sink, or the potential of each
    terminal and the worst current per width of each metal level and per cut
    of each via level.
    """
    terminals = [(box, current, where[0] if where else 0) for box, current, *where in terminals]
    levels = {}
    offset = 0
    for k, (metal, region) in enumerate(zip(stack.metals, metals)):
        if region.is_empty():
            continue
        marks = [cut.bbox() for j in (k - 1, k) if 0 <= j < len(cuts) for cut in cuts[j].each()]
        marks += [box for level, box in pins if level == k]
        marks += [box for box, _, level in terminals if level == k]
        levels[k] = Level(block, metal, region, marks, offset)
        offset += levels[k].count

    first, second, conductance = [], [], []
    for level in levels.values():
        for links in (level.links_x, level.links_y):
            first.append(links[0])
            second.append(links[1])
            conductance.append(links[2])

    # Each cut is a node, half its resistance to either side, spread over the cells it covers
    via_links = []
    for k, (cut, region) in enumerate(zip(stack.cuts, cuts)):
        if k not in levels or k + 1 not in levels:
            continue
        for piece in region.each():
            box = piece.bbox()
            below, above = levels[k].cells(box), levels[k + 1].cells(box)
            if not len(below[0]) or not len(above[0]):
                continue
            node = offset
            offset += 1
            area = box.width() * box.height() * block.dbu ** 2
            for side, (ids, areas) in enumerate((below, above)):
                g = 2 / cut.resistance * areas / area
                first.append(np.full(len(ids), node))
                second.append(ids)
                conductance.append(g)
                if side == 0:
                    via_links.append((k, box, node, ids, g))
    count = offset

    feeds = []
    unreached = []
    for box, current, level in terminals:
        ids, areas = levels[level].cells(box) if level in levels else (np.zeros(0, dtype=np.int64), np.zeros(0))
        if not len(ids):
            unreached.append(box)
        feeds.append((ids, areas / areas.sum() if len(ids) else areas, current))
    held = np.unique(np.concatenate([levels[level].cells(box)[0] for level, box in pins if level in levels]
                                    + [np.zeros(0, dtype=np.int64)]))

    first = np.concatenate(first + [np.zeros(0, dtype=np.int64)]).astype(np.int64)
    second = np.concatenate(second + [np.zeros(0, dtype=np.int64)]).astype(np.int64)
    conductance = np.concatenate(conductance + [np.zeros(0)])
    adjacency = sparse.coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count))
    _, component = connected_components(adjacency, directed=False)

    reached = [ids for ids, _, _ in feeds if len(ids)]
    if len(pins):
        grounded = set(component[held].tolist())
        unreached += [box for (box, _, _), (ids, _, _) in zip(terminals, feeds)
                      if len(ids) and component[ids[0]] not in grounded]
        fixed = held
    else:
        tally = Counter(int(component[ids[0]]) for ids in reached)
        main = tally.most_common(1)[0][0] if tally else -1
        grounded = {main}
        unreached += [box for (box, _, _), (ids, _, _) in zip(terminals, feeds)
                      if len(ids) and component[ids[0]] != main]
        sink = next((ids for ids, _, current in feeds if current < 0 and len(ids)), None)
        fixed = np.array([] if sink is None else [sink[0]], dtype=np.int64)
    if unreached or not len(fixed):
        return Solution(unreached or [box for box, _, _ in terminals], None, None, None)

    injected = np.zeros(count)
    for ids, weights, current in feeds:
        np.add.at(injected, ids, current * weights)
    laplacian = sparse.coo_matrix(
        (np.concatenate([conductance, conductance, -conductance, -conductance]),
         (np.concatenate([first, second, first, second]), np.concatenate([first, second, second, first]))),
        shape=(count, count)).tocsr()
    free = np.isin(component, list(grounded))
    free[fixed] = False
    unknown = np.flatnonzero(free)
    potential = np.zeros(count)
    if len(unknown):
        potential[unknown] = spsolve(laplacian[unknown][:, unknown].tocsc(), injected[unknown])

    at_terminals = [float(weights @ potential[ids]) for ids, weights, _ in feeds]
    worst_metal = []
    for level in levels.values():
        value, place = level.worst_run(potential)
        worst_metal.append(Worst(level.metal.name, value, level.metal.limit, place))
    worst_cut = {}
    for k, box, node, ids, g in via_links:
        value = abs(float(g @ (potential[node] - potential[ids])))
        if k not in worst_cut or value > worst_cut[k].value:
            worst_cut[k] = Worst(stack.cuts[k].name, value, stack.cuts[k].limit, box)
    return Solution([], at_terminals, worst_metal, [worst_cut[k] for k in sorted(worst_cut)])


# STRAP CURRENTS

Job = namedtuple("Job", "title net current sources sinks pins sink_text drop_limit")
Figures = namedtuple("Figures", "title current metals cuts drop drop_limit")


def contacts_of(count):
    return f"{count} current-carrying contact" + ("" if count == 1 else "s")


def place_of(block, boxes):
    bound = db.Box()
    for box in boxes:
        bound += box
    return block.um(bound)


class Chains:
    """Resistors of several bodies in series, joined by unlabelled bridge nets.

    A bridge net has no label and no pin, and no current-carrying contact other
    than resistor heads. A chain of bodies whose heads reach one net only (a
    shorted dummy, or a resistor left open) carries no current.
    """

    def __init__(self, wiring):
        by_net = defaultdict(list)
        for contact in wiring.contacts:
            by_net[contact.net].append(contact)
        self.bridges = {key for key in {head.net for head in wiring.heads}
                        if not wiring.name(key) and key not in wiring.pin_boxes
                        and all(contact.head is not None for contact in by_net[key])}

        # Bodies joined through bridge nets form one chain
        parent = list(range(len(wiring.bodies)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        touching_bodies = defaultdict(list)
        for head in wiring.heads:
            if head.net in self.bridges:
                touching_bodies[head.net] += head.bodies
            for body in head.bodies[1:]:
                parent[root(body)] = root(head.bodies[0])
        for bodies in touching_bodies.values():
            for body in bodies[1:]:
                parent[root(body)] = root(bodies[0])
        self.chain = [root(k) for k in range(len(wiring.bodies))]
        self.ends = defaultdict(set)
        for head in wiring.heads:
            if head.net not in self.bridges:
                for body in head.bodies:
                    self.ends[self.chain[body]].add(head.net)
        self.touching_bodies = touching_bodies

    def carries(self, wiring, contact):
        """Whether a contact on a resistor head carries current."""
        head = wiring.heads[contact.head]
        return len(self.ends[self.chain[head.bodies[0]]]) > 1


class Terminals:
    """Current-carrying contacts of each net, and the groups that a table entry names."""

    def __init__(self, wiring, chains):
        self.wiring = wiring
        self.carrying = defaultdict(list)
        for contact in wiring.contacts:
            groups = contact.groups
            if contact.head is not None and not chains.carries(wiring, contact):
                groups = groups - {"res"}
            if groups:
                self.carrying[contact.net].append(contact._replace(groups=groups))

    def split(self, key, sink):
        """Sink contacts, source contacts and sink pins of a net."""
        kind, gate = sink_group(sink)
        if kind == "pin":
            return [], self.carrying[key], self.wiring.pin_boxes.get(key, [])
        group = "res" if kind == "res" else f"{kind}:{gate}"
        return ([c for c in self.carrying[key] if group in c.groups],
                [c for c in self.carrying[key] if group not in c.groups], [])


def strap_jobs(wiring, straps, found):
    block = wiring.block
    cell = block.cell.name
    chains = Chains(wiring)
    terminals = Terminals(wiring, chains)
    carrying = terminals.carrying

    named = defaultdict(list)
    for key in wiring.nets:
        if wiring.name(key) and (carrying[key] or key in wiring.pin_boxes):
            named[wiring.name(key)].append(key)

    jobs = []
    bridges = []
    for key in sorted(carrying, key=lambda k: (wiring.title(k), k)):
        contacts = carrying[key]
        if not contacts:
            continue
        name = wiring.name(key)
        where = place_of(block, [c.box for c in contacts])
        if not name and key in chains.bridges:
            bridges.append(bridge_job(wiring, chains, terminals, key, straps, found))
        elif not name:
            found.append(f"current_nets: unlabelled net with {contacts_of(len(contacts))} at {where}; "
                         f"label it and give its current in the table of {cell}")
        elif "," in name:
            found.append(f"current_nets: one net carries the labels {name.replace(',', ', ')}, "
                         f"with current-carrying contacts at {where}")
        elif name not in straps:
            found.append(f"current_nets: {name} has {contacts_of(len(contacts))} at {where} "
                         f"and is not in the table of {cell}")

    for name, strap in straps.items():
        keys = named.get(name, [])
        if not keys:
            found.append(f"current_nets: {name} of the table of {cell} is no labelled net of the layout "
                         "with current-carrying contacts or pins")
            continue
        if len(keys) > 1:
            found.append(f"current_nets: {name} labels {len(keys)} nets that no metal joins")
            continue
        sinks, sources, pins = terminals.split(keys[0], strap.sink)
        if not sinks and not pins:
            found.append(f"current_nets: {name} has no terminals in its sink group {strap.sink}")
        elif not sources:
            found.append(f"current_nets: {name} has no current-carrying contacts besides its sink group "
                         f"{strap.sink}")
        else:
            sink_text = "its pin" if pins else f"its {strap.sink} contacts"
            jobs.append(Job(name, keys[0], strap.current, [c.box for c in sources], [c.box for c in sinks], pins,
                            sink_text, strap.drop))
    return jobs + sorted((job for job in bridges if job is not None), key=lambda job: job.title)


def bridge_job(wiring, chains, terminals, key, straps, found):
    """A bridge inside a resistor takes that resistor's current from its end nets.

    A bridge may also join three or more bodies, each with its own end net (a
    tee of resistors); it then carries at most the largest current that one
    of its ends gives it.
    """
    block = wiring.block
    contacts = terminals.carrying[key]
    where = place_of(block, [c.box for c in contacts])
    bodies = chains.touching_bodies[key]
    ends = chains.ends[chains.chain[bodies[0]]]
    names = sorted(wiring.title(end) for end in ends)
    if len(bodies) < 2 or len(set(bodies)) != len(bodies) or len(ends) != len(bodies):
        found.append(f"current_nets: resistor bridge at {where} between {', '.join(names)} is no simple link of "
                     "a resistor with two ends, nor a tee of bodies with one end each; label it and give its "
                     "current in the table")
        return None

    # The end net's current spread over its contacts, those on this resistor's heads
    chain_bodies = {body for body, chain in enumerate(chains.chain) if chain == chains.chain[bodies[0]]}
    shares = []
    for end in ends:
        strap = straps.get(wiring.name(end))
        if strap is None:
            continue
        share = 0.0
        for group in terminals.split(end, strap.sink)[:2]:
            mine = [c for c in group if c.head is not None and set(wiring.heads[c.head].bodies) & chain_bodies]
            if group:
                share += strap.current * len(mine) / len(group)
        shares.append(share)
    if not shares or max(shares) <= 0:
        found.append(f"current_nets: resistor bridge at {where} between {' and '.join(names)}: "
                     "no end net in the table gives its current")
        return None

    # The current leaves through the head of the bridge's lowest-left body;
    # the figures hardly depend on the direction.
    lowest = min(bodies, key=lambda body: (wiring.bodies[body].bbox().left, wiring.bodies[body].bbox().bottom))
    sinks = [c.box for c in contacts if lowest in wiring.heads[c.head].bodies]
    sources = [c.box for c in contacts if lowest not in wiring.heads[c.head].bodies]
    title = f"resistor bridge between {' and '.join(names)} at {where}"
    return Job(title, key, max(shares), sources, sinks, [], "the head of its other body", None)


def strap_currents(block, straps):
    """Worst current density, current per cut and drop of every strap net, and the rule's violations."""
    found = {name: [] for name in CURRENT_RULES}
    wiring = Wiring(block)
    found["current_nets"] += wiring.stray_pins
    jobs = strap_jobs(wiring, straps, found["current_nets"])

    figures = []
    for job in jobs:
        metals, cuts = wiring.shapes(job.net)
        terminals = [(box, job.current / len(job.sources)) for box in job.sources]
        terminals += [(box, -job.current / len(job.sinks)) for box in job.sinks]
        solution = solve_network(block, metals, cuts, terminals, job.pins)
        if solution.unreached:
            found["strap_drop"].append(f"strap_drop: {job.title}: {contacts_of(len(solution.unreached))} "
                                       f"without a metal path to {job.sink_text}, "
                                       f"at {place_of(block, solution.unreached)}")
            figures.append(Figures(job.title, job.current, [], [], None, job.drop_limit))
            continue

        potentials = solution.potentials[:len(job.sources)]
        reference = float(np.mean(solution.potentials[len(job.sources):])) if job.sinks else 0.0
        far = int(np.argmax(potentials))
        drop = potentials[far] - reference
        figures.append(Figures(job.title, job.current, solution.metals, solution.cuts, drop, job.drop_limit))

        for worst in solution.metals:
            if MARGIN * worst.value > worst.limit:
                found["current_density"].append(
                    f"current_density: {job.title} on {worst.name}: {worst.value:.3f} mA/um at ff_hot, "
                    f"x {MARGIN} = {MARGIN * worst.value:.3f} over the kit's {worst.limit:g} mA/um "
                    f"(ratio {MARGIN * worst.value / worst.limit:.2f}), across {block.um(worst.place)}")
        for worst in solution.cuts:
            if MARGIN * worst.value > worst.limit:
                found["current_density"].append(
                    f"current_density: {job.title} through {worst.name}: {worst.value:.3f} mA a cut at ff_hot, "
                    f"x {MARGIN} = {MARGIN * worst.value:.3f} over the kit's {worst.limit:g} mA "
                    f"(ratio {MARGIN * worst.value / worst.limit:.2f}), at {block.um(worst.place)}")
        if job.drop_limit is not None and drop > job.drop_limit:
            found["strap_drop"].append(
                f"strap_drop: {job.title}: {drop:.3f} mV from the contact at {block.um(job.sources[far])} "
                f"to {job.sink_text}, limit {job.drop_limit:g} mV")
    return figures, found


def ratio(worst):
    return MARGIN * worst.value / worst.limit


def describe(figures):
    """One line of the worst figures of a strap net."""
    parts = [f"current: {figures.title} {figures.current:.3f} mA"]
    if figures.drop is None:
        return parts[0] + ", not measured: no metal path to the sink"
    if figures.metals:
        metal = max(figures.metals, key=ratio)
        parts.append(f"{metal.name} {metal.value:.3f} mA/um x {MARGIN} = {MARGIN * metal.value:.3f} "
                     f"of {metal.limit:g} mA/um (ratio {ratio(metal):.2f})")
    if figures.cuts:
        cut = max(figures.cuts, key=ratio)
        parts.append(f"{cut.name} {cut.value:.3f} mA x {MARGIN} = {MARGIN * cut.value:.3f} "
                     f"of {cut.limit:g} mA per cut (ratio {ratio(cut):.2f})")
    else:
        parts.append("no vias")
    limit = "" if figures.drop_limit is None else f" (at most {figures.drop_limit:g})"
    parts.append(f"drop {figures.drop:.3f} mV{limit}")
    return ", ".join(parts)


def measure(layout, cell, table, signals):
    """Violations of each rule, the figures of each strap net and those of each signal net; table holds the
    strap currents of each cell, signals its signal nets."""
    block = Block(layout, cell)
    check_required_layers(block)
    if cell.name not in table:
        raise KitRuleError(f"cell {cell.name} has no table of strap currents")
    if cell.name not in signals:
        raise KitRuleError(f"cell {cell.name} has no table of signal nets")
    straps = table[cell.name]
    for net, strap in straps.items():
        try:
            sink_group(strap.sink)
        except KitRuleError as error:
            raise KitRuleError(f"{cell.name}.{net}: {error}") from None
    violations = {"lu_b": latchup(block)}
    for rule in WIDE_RULES:
        violations[rule.name] = wide_spacing(block, rule)
    figures, found = strap_currents(block, straps)
    violations.update(found)
    signal_figures, violations["signal_resistance"] = signal_report(block, signals[cell.name])
    return violations, figures, signal_figures


# TABLE OF SIGNAL NETS

SIGNALS = Path(__file__).with_name("signals.toml")
KINDS = ("gate", "sd", "res", "mim_bottom", "mim_top")
Signal = namedtuple("Signal", "net kinds limit")


def load_signals(path):
    """Signal nets of each top cell, as {cell: [Signal]}; one Signal for each limit of a net."""
    path = Path(path)
    raw = read_table(path, "signal nets")

    table = {}
    for cell, nets in raw.items():
        if not isinstance(nets, dict):
            raise KitRuleError(f"{path}: {cell} is not a table of nets")
        table[cell] = []
        for net, limits in nets.items():
            where = f"{path}: {cell}.{net}"
            if not isinstance(limits, dict) or not limits:
                raise KitRuleError(f"{where} is not a table of terminal kinds and their limits in ohm")
            for key, limit in limits.items():
                kinds = tuple(key.split("+"))
                unknown = [kind for kind in kinds if kind not in KINDS]
                if unknown or len(set(kinds)) != len(kinds):
                    raise KitRuleError(f"{where}: {key!r} is not one or more of {', '.join(KINDS)} joined by +")
                if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
                    raise KitRuleError(f"{where}.{key}: the limit must be a positive number of ohm")
                table[cell].append(Signal(net, kinds, float(limit)))
    return table


# SIGNAL RESISTANCE

SignalFigure = namedtuple("SignalFigure", "cell net kinds ohm limit reason")


def signal_terminals(wiring):
    """Metal1 over the contacts of each net, as {(net, kind): [box]}, for the kinds on contacts.

    Gate terminals are the contacts on poly that crosses a channel between
    sides of two nets; S/D terminals those on such sides, and resistor
    terminals those on the heads of a resistor whose ends are two nets, as the
    current rule takes them.
    """
    found = defaultdict(list)
    for key, contacts in Terminals(wiring, Chains(wiring)).carrying.items():
        for contact in contacts:
            if "res" in contact.groups:
                found[key, "res"].append(contact.box)
            if any(group.startswith("gate:") for group in contact.groups):
                found[key, "sd"].append(contact.box)
    for cut in wiring.cont.overlapping(wiring.poly.interacting(wiring.channels)).each():
        found[wiring.net_at(wiring.cont, cut), "gate"].append(cut.bbox())
    return found


def boxes_of(region):
    return [piece.bbox() for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]


def net_of(wiring, name):
    """The one net that carries a label, and only that one."""
    keys = [key for key in wiring.nets if name in wiring.name(key).split(",")]
    if not keys:
        raise KitRuleError("no labelled net of the layout")
    if len(keys) > 1:
        raise KitRuleError(f"the label is on {len(keys)} nets that no metal joins")
    labels = wiring.name(keys[0]).split(",")
    if len(labels) > 1:
        raise KitRuleError(f"the net also carries the labels {', '.join(sorted(set(labels) - {name}))}")
    return keys[0]


def signal_resistance(wiring, contacts, signal):
    """Resistance in ohm from a net's pins to its terminals of the kinds that signal names.

    1 mA enters the net spread over the terminal shapes in proportion to their
    area, which is the same for every contact, and leaves at the pins, held at
    0 V. The figure is the mean terminal potential, each terminal weighted by
    its share of the current, in mV per mA. Raises KitRuleError when the net
    cannot be measured.
    """
    block = wiring.block
    key = net_of(wiring, signal.net)
    pins = wiring.pin_boxes.get(key, [])
    if not pins:
        raise KitRuleError("no pin shape on the net")

    metals, cuts = wiring.shapes(key)
    level = {metal.layer: k for k, metal in enumerate(TYPICAL.metals)}
    terminals = []
    for kind in signal.kinds:
        if kind == "mim_bottom":
            found = [(box, level[METAL5]) for box in boxes_of(metals[level[METAL5]] & block.region(MIM))]
        elif kind == "mim_top":
            found = [(box, level[TOPMETAL1]) for box in boxes_of(metals[level[TOPMETAL1]] & block.region(VMIM))]
        else:
            found = [(box, 0) for box in contacts.get((key, kind), [])]
        if not found:
            raise KitRuleError(f"no {kind} terminal on the net")
        terminals += found

    areas = np.array([box.area() for box, _ in terminals], dtype=float)
    shares = areas / areas.sum()
    feeds = [(box, share, k) for (box, k), share in zip(terminals, shares)]
    solution = solve_network(block, metals, cuts, feeds, pins, TYPICAL)
    if solution.unreached:
        count = len(solution.unreached)
        raise KitRuleError(f"{count} terminal{'s' if count > 1 else ''} without a metal path to the pins, "
                           f"at {place_of(block, solution.unreached)}")
    return float(shares @ np.array(solution.potentials))


def signal_report(block, signals):
    """Figure of every signal net of a cell, and the nets that miss their limit or cannot be measured."""
    if not signals:
        return [], []
    wiring = Wiring(block, TYPICAL)
    contacts = signal_terminals(wiring)
    figures = []
    found = []
    for signal in signals:
        title = f"{signal.net} to {'+'.join(signal.kinds)}"
        try:
            ohm = signal_resistance(wiring, contacts, signal)
        except KitRuleError as error:
            figures.append(SignalFigure(block.cell.name, signal.net, signal.kinds, None, signal.limit, str(error)))
            found.append(f"signal_resistance: {title} cannot be measured: {error}")
            continue
        figures.append(SignalFigure(block.cell.name, signal.net, signal.kinds, ohm, signal.limit, None))
        if ohm > signal.limit:
            found.append(f"signal_resistance: {title}: {ohm:.3f} ohm, limit {signal.limit:g} ohm")
    return figures, found


def describe_signal(figure):
    kinds = "+".join(figure.kinds)
    if figure.ohm is None:
        return (f"signal: {figure.cell} {figure.net} to {kinds} not measured ({figure.reason}), "
                f"limit {figure.limit:g} ohm, missed")
    verdict = "met" if figure.ohm <= figure.limit else "missed"
    return f"signal: {figure.cell} {figure.net} to {kinds} {figure.ohm:.3f} ohm, limit {figure.limit:g} ohm, {verdict}"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up tie distance, wide-metal spacing, strap current "
                                                 "density and drop of the IHP SG13G2 kit, and the resistance "
                                                 "of each signal net, on one drawn block.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check; default is the single top cell")
    parser.add_argument("--currents", default=CURRENTS,
                        help="table of strap currents of each cell; default is currents.toml beside this script")
    parser.add_argument("--signals", default=SIGNALS,
                        help="table of signal nets of each cell; default is signals.toml beside this script")
    arguments = parser.parse_args(argv)

    try:
        table = load_currents(arguments.currents)
        signals = load_signals(arguments.signals)
        layout, cell = load(arguments.gds, arguments.cell)
        violations, figures, signal_figures = measure(layout, cell, table, signals)
    except KitRuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    for strap in figures:
        print(describe(strap), file=sys.stderr)
    for signal in signal_figures:
        print(describe_signal(signal), file=sys.stderr)
    for found in violations.values():
        for message in found:
            print(message, file=sys.stderr)
    for name, found in violations.items():
        print(f"{name} = {len(found)}")
    print(f"violations = {sum(len(found) for found in violations.values())}")
    return 1 if any(violations.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
