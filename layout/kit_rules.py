#!/usr/bin/env python3

import argparse
import math
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db
import klayout.tl as tl

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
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


def measure(layout, cell):
    block = Block(layout, cell)
    check_required_layers(block)
    violations = {"lu_b": latchup(block)}
    for rule in WIDE_RULES:
        violations[rule.name] = wide_spacing(block, rule)
    return violations


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up tie distance and wide-metal spacing of the IHP SG13G2 kit "
                                                 "on one drawn block.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check; default is the single top cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        violations = measure(layout, cell)
    except KitRuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    for found in violations.values():
        for message in found:
            print(message, file=sys.stderr)
    for name, found in violations.items():
        print(f"{name} = {len(found)}")
    print(f"violations = {sum(len(found) for found in violations.values())}")
    return 1 if any(violations.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
