#!/usr/bin/env python3
import fcntl
import math
import os
import re
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes and removes files of fixed names in the
# temporary folder while it loads, so two runs of this script at once (the
# sign-off's fault builds run side by side) break each other's import. Each
# run holds this lock until it exits, which also keeps the kit's PCells one
# run at a time.
_PCELL_LOCK = open(os.path.join(tempfile.gettempdir(), "quevix-sg13g2-pycells.lock"), "w")
fcntl.flock(_PCELL_LOCK, fcntl.LOCK_EX)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from merge_fingers import number  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}

# RULE VALUES (um)
GRID = 0.005
TIE = 0.70        # tie strip width, always holds one column of contacts
TIE_GAP = 0.60    # tie to device diffusion
SLOT_GAP = 0.40   # diffusion to diffusion within a row
GATE_PITCH = 1.40
GATE_TRACK = 0.40    # Metal2; the gate nets carry no DC, but their series resistance with
GATE_VERTICAL = 0.60 # the gate capacitance costs gain at 2.45 GHz, so no cut stands alone
PORT_TRACK = 0.40    # Metal2 from the last load to a drain port, for the same reason
PAD = (1.12, 1.26)   # a pad that holds three by three cuts
JOG_START = 1.5      # from the last load's landing to the first drain jog
JOG_PAD = (0.70, 0.80)  # two by two, where a drain track jogs east of the loads
JOG_PITCH = JOG_PAD[0] + 0.4
STUB = 0.70          # Metal1 from a gate bar to its track
VIA = 0.19
VIA_PITCH = (0.41, 0.48)  # 0.22 apart, and 0.29 in one direction of a large array
ENCLOSURE = 0.05
STRAP = 0.21      # Metal1 under a Via1, or a line with vias, at its narrow side
WIDE_SPACE = 0.30
RES_GAP = 1.00    # resistor body to body, and resistor to tie
SEGMENT_GAP = 2.0
RAIL = 1.00       # supply rails on Metal2 and Metal3 along the north and south edges
COLUMN_VERTICAL = 1.60  # Metal4 over a pair column; wider than its current needs, because the
                        # pair's signal current crosses it and any resistance there degenerates the pair

CHANNEL_SPACE = 1.20

# CURRENT RULE
# Technology LEF figures, applied to each strap's current at ff_hot times MARGIN.
MARGIN = 2.0
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0}  # mA per um of width
CUT_MA = 0.4


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    """Above value to the next 10 nm, so that a centred shape keeps its edges on the grid."""
    return round(math.floor(value / (2 * GRID) + 1e-6) * 2 * GRID + 2 * GRID, 3)


def strap_width(layer, ma, minimum=STRAP):
    """Width of a strap on layer for ma at ff_hot."""
    return max(minimum, snap_up(MARGIN * ma / DENSITY[layer]))


def cuts_for(ma):
    return max(1, math.ceil(MARGIN * ma / CUT_MA - 1e-9))


def field_span(count, axis, enclosure=ENCLOSURE):
    """Metal side that holds count cuts in a line along an axis."""
    return snap_up(VIA + (count - 1) * VIA_PITCH[axis] + 2 * enclosure)


def field_count(length, axis, enclosure=ENCLOSURE):
    return max(0, math.floor((length - VIA - 2 * enclosure) / VIA_PITCH[axis] + 1e-6) + 1)


# NETLIST

def read_netlist(cell):
    path = os.path.join(ROOT, "build", "netlist", f"{cell}.spice")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            fields = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices[words[0][1:]] = {
                "nets": fields[:-1],
                "model": fields[-1],
                **{key: number(value) * 1e6 for key, value in params.items() if key in ("w", "l")},
                **{key: int(number(value)) for key, value in params.items() if key in ("ng", "m", "b")},
            }
    if not devices:
        raise SystemExit(f"draw.py: no devices of {cell} in {path}")
    return devices


# DRAWING PRIMITIVES

class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.texts = {key: self.layout.layer(*value) for key, value in TEXT.items()}
        self.ties = db.Region()

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.texts[layer]).insert(db.DText(text, snap(x), snap(y)))

    def pin(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))

    def via_field(self, layer, x1, y1, x2, y2, need=1, enclosure=(ENCLOSURE, ENCLOSURE)):
        """Fill the overlap of two metals with cuts; fewer than need is a drawing error."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = field_count(x2 - x1, 0, enclosure[0])
        rows = field_count(y2 - y1, 1, enclosure[1])
        if columns * rows < need:
            raise SystemExit(f"draw.py: {layer} field of {x2 - x1:.3f} x {y2 - y1:.3f} um at ({x1:.2f}, {y1:.2f}) "
                             f"holds {columns * rows} cuts, {need} needed")
        x0 = snap((x1 + x2) / 2 - (columns - 1) * VIA_PITCH[0] / 2)
        y0 = snap((y1 + y2) / 2 - (rows - 1) * VIA_PITCH[1] / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * VIA_PITCH[0], y0 + j * VIA_PITCH[1]
                self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        return columns * rows

    def via2(self, x, y):
        self.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pcell(self, name, params, x, y, turn=0):
        """A kit PCell at (x, y), turned by quarter turns counter-clockwise."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"draw.py: the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), placement(x, y, turn)))
        return cell

    def tie(self, x1, y1, x2, y2):
        self.ties.insert(db.Box(*(round(snap(v) * 1000) for v in (x1, y1, x2, y2))))

    def tap_contacts(self, taps):
        """Contacts wherever they fit inside the merged region taps. They sit on one global grid, so that
        strips which overlap at corners never get two overlapping contacts."""
        pitch, size, margin = 0.38, 0.16, 0.07
        spots = set()
        for piece in taps.each():
            box = piece.bbox()
            for i in range(int(box.left / 1000 / pitch) - 1, int(box.right / 1000 / pitch) + 2):
                for j in range(int(box.bottom / 1000 / pitch) - 1, int(box.top / 1000 / pitch) + 2):
                    spots.add((i, j))
        for i, j in sorted(spots):
            x, y = snap(i * pitch), snap(j * pitch)
            grown = db.Region(db.Box(*(round(v * 1000) for v in (x - margin, y - margin, x + size + margin, y + size + margin))))
            if (grown - taps).is_empty():
                self.box("Cont", x, y, x + size, y + size)

    def finish_ties(self):
        ties = self.ties.merged()
        self.tap_contacts(ties)
        for layer, grow in (("Activ", 0), ("Metal1", 0), ("pSD", 30)):
            self.top.shapes(self.layers[layer]).insert(ties.sized(grow))

    def write(self, path):
        self.finish_ties()
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def placement(x, y, turn=0):
    """The transformation of a PCell placed at (x, y) and turned by quarter turns; shapes read from the
    PCell map through it to the top cell."""
    return db.DTrans(turn, False, snap(x), snap(y))


def finish(sheet, cell):
    """Write the cell's layout under build/gds and print its size."""
    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    sheet.write(path)
    box = sheet.top.dbbox()
    print(f"{cell} -> {os.path.relpath(path, ROOT)}  {box.width():.2f} x {box.height():.2f} um")


def outer_ring(sheet, west, south, east, north, strips):
    """A tie ring from (west, south) to (east, north + TIE) with vertical strips at strips, and the
    vss port on its south side."""
    sheet.tie(west, south, east, south + TIE)
    sheet.tie(west, north, east, north + TIE)
    for x in strips:
        sheet.tie(x, south, x + TIE, north + TIE)
    sheet.pin("Metal1", west, south, east, south + TIE)
    sheet.label("Metal1", "vss", (west + east) / 2, south + TIE / 2)


# RESISTOR GEOMETRY

def load_device(devices, name):
    """A load by name, or the series chain NAMEA, NAMEB, ... that the schematic splits it into."""
    if name in devices:
        return devices[name]
    chain = [devices[key] for key in sorted(devices) if re.fullmatch(re.escape(name) + r"[A-Z]", key)]
    if not chain:
        raise SystemExit(f"draw.py: no load {name}")
    ends = [net for net in chain[0]["nets"][:2] + chain[-1]["nets"][:2]
            if sum(net in device["nets"][:2] for device in chain) == 1]
    return {**chain[0], "nets": ends + chain[0]["nets"][2:], "l": sum(device["l"] for device in chain),
            "segments": len(chain)}


def resistor_outline(device):
    """PCell parameters, body box and the two end heads of a load, placed at the origin.

    A load that the schematic splits into segments is drawn as one PCell of
    that many equal segments in series. The count must be odd, so that its
    ends stay at the bottom and the top.
    """
    segments = device.get("segments", 1)
    if segments % 2 == 0:
        raise SystemExit("draw.py: a folded load needs an odd number of segments")
    params = {"w": f"{device['w']:.4f}u", "l": f"{device['l'] / segments:.4f}u", "b": str(device.get("b", 0))}
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=f"{SEGMENT_GAP}u")
    scratch = db.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    cell = scratch.create_cell(device["model"], "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"draw.py: the kit has no PCell {device['model']}")
    body = cell.dbbox_per_layer(scratch.layer(*LAYERS["GatPoly"]))

    # the bridges between segments are wider than a single head
    heads = [shape.dbbox() for shape in cell.shapes(scratch.layer(*LAYERS["Metal1"])).each()]
    narrow = min(box.width() for box in heads)
    heads = [box for box in heads if box.width() < narrow + 0.01]
    low = min(heads, key=lambda box: (box.center().y, box.center().x))
    high = max(heads, key=lambda box: (box.center().y, box.center().x))
    return params, body, low, high


# TRANSISTOR SLOT

class Slot:
    """One MOS PCell: nf fingers of wf, gate bar on one side, drain bar on the other."""

    def __init__(self, sheet, x, y, wf, l, nf, gate_up, model="nmos"):
        self.sheet, self.x, self.y, self.l, self.nf, self.gate_up = sheet, x, y, l, nf, gate_up
        cell = sheet.pcell(model, {"w": f"{nf * wf:.4f}u", "l": f"{l:.4f}u", "ng": str(nf)}, x, y)
        activ = cell.dbbox_per_layer(sheet.layers["Activ"])
        self.wf = activ.height()
        self.width = activ.width()
        self.pitch = l + 0.38
        self.top_y = y + self.wf
        self.strips = [x + 0.15 + i * self.pitch for i in range(nf + 1)]
        self.drains = self.strips[1::2]
        self.sources = self.strips[0::2]
        self.centre = x + self.width / 2
        self.bar_outer = None

    def gate_edge(self):
        return self.top_y + 0.78 if self.gate_up else self.y - 0.78

    def gate_mid(self):
        return self.top_y + 0.34 if self.gate_up else self.y - 0.34

    def drain_mid(self):
        return self.y - 0.355 if self.gate_up else self.top_y + 0.355

    def gate_bar(self):
        sheet, sign = self.sheet, 1 if self.gate_up else -1
        edge = self.top_y if self.gate_up else self.y
        first = self.x + 0.34
        last = self.x + self.width - 0.34
        # two rows of contacts between the fingers: a finger's gate reaches the
        # bar through the contacts beside it, and at 2.45 GHz that resistance
        # in series with the gate costs gain
        sheet.box("GatPoly", first, edge + sign * 0.14, last, edge + sign * 0.84)
        for xc in self.strips[1:-1]:
            for low in (0.26, 0.60):
                sheet.box("Cont", xc - 0.08, edge + sign * low, xc + 0.08, edge + sign * (low + 0.16))
        sheet.box("Metal1", first, edge + sign * 0.24, last, edge + sign * 0.78)
        return first, last

    def drain_bar(self, strips, reach=(), height=STRAP, strip=0.16):
        """Drain strips joined by a bar beyond the diffusion; strip is the width that each drain
        strip needs for its share of the current, drawn over the finger as well."""
        sheet, sign = self.sheet, -1 if self.gate_up else 1
        edge = self.y if self.gate_up else self.top_y
        outer = edge + sign * (0.25 + height)
        for xc in strips:
            if strip > 0.16:
                sheet.box("Metal1", xc - strip / 2, self.y, xc + strip / 2, self.top_y)
            sheet.box("Metal1", xc - strip / 2, edge, xc + strip / 2, outer)
        xs = list(strips) + list(reach)
        sheet.box("Metal1", min(xs) - 0.105, edge + sign * 0.25, max(xs) + 0.105, outer)
        self.bar_outer = outer

    def source_columns(self):
        """A column of Via1 cuts the height of the finger on every source strip."""
        for xc in self.sources:
            self.sheet.box("Metal1", xc - 0.105, self.y, xc + 0.105, self.top_y)
            self.sheet.via_field("Via1", xc - 0.105, self.y, xc + 0.105, self.top_y, enclosure=(0.01, ENCLOSURE))


def stub(sheet, x, y_from, y_to, cuts=6):
    """Metal1 from a gate bar at y_from to a Metal2 gate track at y_to, with cuts side by side."""
    width = field_span(cuts, 0)
    low, high = sorted((y_from, y_to))
    sheet.box("Metal1", x - STUB / 2, low, x + STUB / 2, high)
    box = (x - width / 2, y_to - GATE_TRACK / 2, x + width / 2, y_to + GATE_TRACK / 2)
    for layer in ("Metal1", "Metal2"):
        sheet.box(layer, *box)
    sheet.via_field("Via1", *box, cuts)


def plate23(sheet, x1, y1, x2, y2, need=1):
    """Metal2 and Metal3 over one box, joined by a field of Via2 cuts."""
    for layer in ("Metal2", "Metal3"):
        sheet.box(layer, x1, y1, x2, y2)
    sheet.via_field("Via2", x1, y1, x2, y2, need)


def rails_across(sheet, west, east, rails, labelled=False):
    """Supply rails {net: (y1, y2)} on Metal2 and Metal3 from west to east; labelled adds each rail's pin
    and label on Metal3."""
    for net, (y1, y2) in rails.items():
        plate23(sheet, west, y1, east, y2)
        if labelled:
            sheet.pin("Metal3", west, y1, east, y2)
            sheet.label("Metal3", net, (west + east) / 2, (y1 + y2) / 2)


def pad2(sheet, x, y, pad=PAD):
    """Metal2 and Metal3 pad full of Via2 cuts, where a track meets a vertical."""
    plate23(sheet, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2,
            field_count(pad[0], 0) * field_count(pad[1], 1))


def track(sheet, layer, x1, x2, y, width):
    sheet.box(layer, x1 - 0.15, y - width / 2, x2 + 0.15, y + width / 2)


def landing(sheet, x, width, y_from, track_y, track_height, ma):
    """Metal1 from a bar or head at y_from onto a Metal2 track, as wide as its current needs and
    widened to width where it meets the track, with the cuts for ma there."""
    stem = min(width, strap_width("Metal1", ma))
    y1, y2 = track_y - track_height / 2, track_y + track_height / 2
    sheet.box("Metal1", x - stem / 2, min(y_from, y1), x + stem / 2, max(y_from, y2))
    for layer in ("Metal1", "Metal2"):
        sheet.box(layer, x - width / 2, y1, x + width / 2, y2)
    sheet.via_field("Via1", x - width / 2, y1, x + width / 2, y2, cuts_for(ma))


def landing_width(ma, track_height, minimum=STRAP):
    """Metal1 width of a landing that carries ma onto a track of track_height."""
    rows = field_count(track_height, 1)
    columns = math.ceil(cuts_for(ma) / rows)
    return max(minimum, strap_width("Metal1", ma), field_span(columns, 0))


# ROWS

def draw_row(sheet, devices, order, count, x, y, gate_up, tie_left, tie_right):
    """A row of slots with a shorted dummy at each end; count holds each device's slots in all rows."""
    first = devices[order[0]]
    l = first["l"]
    wf = first["w"] / first["ng"]
    slots = []
    cursor = x

    # dummies: own diffusion, all four terminals on vss through the tie
    def dummy(at, toward):
        slot = Slot(sheet, at, y, wf, l, 2, gate_up)
        first_poly, last_poly = slot.gate_bar()
        slot.drain_bar(slot.strips)
        east = toward > at
        sheet.box("Metal1", toward, slot.gate_mid() - 0.1, last_poly if east else first_poly, slot.gate_mid() + 0.1)
        sheet.box("Metal1", toward, slot.drain_mid() - 0.105, slot.strips[-1 if east else 0], slot.drain_mid() + 0.105)
        return slot

    left_dummy = dummy(cursor, tie_left)
    cursor += left_dummy.width + SLOT_GAP
    for name in order:
        device = devices[name]
        nf = device["ng"] // count[name]
        slot = Slot(sheet, cursor, y, device["w"] / device["ng"], device["l"], nf, gate_up)
        slot.name = name
        slots.append(slot)
        cursor += slot.width + SLOT_GAP
    right_dummy = dummy(cursor, tie_right)
    return slots, cursor + right_dummy.width


def row_width(devices, order, count):
    first = devices[order[0]]
    total = 2 * (2 * (first["l"] + 0.38) + 0.30) + (len(order) + 1) * SLOT_GAP
    for name in order:
        nf = devices[name]["ng"] // count[name]
        total += nf * (devices[name]["l"] + 0.38) + 0.30
    return total


def channel_pieces(points):
    """Pieces (x1, x2, mA) of a track between the points (x, mA fed in) where current enters or leaves it."""
    points = sorted(points)
    pieces = []
    flow = 0.0
    for (x1, fed), (x2, _) in zip(points, points[1:]):
        flow += fed
        pieces.append((x1, x2, abs(flow)))
    return pieces


def drain_port_levels(channel, channel_order, drain_ports):
    """Port levels on the east edge: the first pair from the top track down, the last from the bottom up."""
    levels = sorted(channel.values(), reverse=True)
    step = (levels[0] - levels[1]) / 2 if len(levels) > 1 else 0.0
    if drain_ports == channel_order:
        return dict(channel)
    if len(drain_ports) != 4:
        raise SystemExit("draw.py: drain ports other than the track order need two pairs")
    top, bottom = levels[0], levels[-1]
    return {drain_ports[0]: top, drain_ports[1]: snap(top - step),
            drain_ports[2]: snap(bottom + step), drain_ports[3]: bottom}


def jog_order(channel, ports):
    """Nets in an order in which each jog lands on a level that no track still holds."""
    left = list(channel)
    order = []
    while left:
        for net in left:
            taken = [channel[other] for other in left if other != net]
            if all(abs(ports[net] - level) > 0.5 for level in taken):
                order.append(net)
                left.remove(net)
                break
        else:
            raise SystemExit("draw.py: the drain jogs cannot be ordered")
    return order


# STAGE

def draw_stage(cell, rows, tails, loads, channel_order, drain_ports, gate_order, port_order, stage_ma,
               track_orders=None, group_gap=0.0):
    """Pair array in two rows over a drain channel that runs to the east edge, loads east of the
    array above the channel, two tail rows below, gate ports on the west edge, supply rails north
    and south.

    stage_ma is the stage's supply current at ff_hot, from which every strap is sized. The drain
    tracks run in channel_order, north to south, and reach the east edge in drain_ports order.
    """
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    row_1, row_2 = rows
    tail_1, tail_2 = tails

    def pins(name):
        drain, gate, source, _ = devices[name]["nets"]
        return drain, gate, source

    gate_nets = {pins(n)[1] for n in row_1 + row_2}
    if gate_nets != set(gate_order) or set(port_order) != gate_nets:
        raise SystemExit(f"draw.py: gate and port orders must hold the gate nets {sorted(gate_nets)}")
    # gate tracks of each row, nearest the row first
    if track_orders is None:
        track_orders = (gate_order, gate_order[::-1])
    gates_1 = [net for net in track_orders[0] if net in {pins(n)[1] for n in row_1}]
    gates_2 = [net for net in track_orders[1] if net in {pins(n)[1] for n in row_2}]
    if set(gates_1) != {pins(n)[1] for n in row_1} or set(gates_2) != {pins(n)[1] for n in row_2}:
        raise SystemExit("draw.py: each row's track order must hold every gate net of the row")
    tail_nets = list(dict.fromkeys(pins(n)[2] for n in row_1))

    # CURRENTS AT FF_HOT
    pair_slot_ma = stage_ma / len(row_1 + row_2)
    tail_slot_ma = stage_ma / len(tail_1 + tail_2)
    load_ma = stage_ma / len(loads)

    # HORIZONTAL PLAN
    count = {name: (row_1 + row_2).count(name) for name in row_1 + row_2}
    count.update({name: (tail_1 + tail_2).count(name) for name in tail_1 + tail_2})
    for name, slots in count.items():
        ng = devices[name]["ng"]
        if ng % slots:
            raise SystemExit(f"draw.py: {name} has ng={ng}, which does not split into {slots} slots")
        if ng // slots % 2:
            print(f"draw.py: warning: {name} gets {ng // slots} fingers a slot, "
                  "so one outer strip of each slot is a drain", file=sys.stderr)
    array_w = row_width(devices, row_1, count)
    tail_w = max(row_width(devices, tail_1, count), row_width(devices, tail_2, count))
    res_params, res_body, res_low, res_high = resistor_outline(load_device(devices, loads[0]))
    res_pitch = res_body.width() + RES_GAP
    load_w = 2 * RES_GAP + (len(loads) + 2) * res_pitch - RES_GAP

    # gate verticals west of the array, the first nearest; ports on the west edge
    pair_left = 0.0
    # group_gap widens the space between the first and the second half of the verticals
    gate_x = {net: -(0.8 + k * GATE_PITCH + (group_gap if k >= len(gate_order) // 2 else 0.0))
              for k, net in enumerate(gate_order)}
    west = min(gate_x.values()) - 0.6
    array_x = pair_left + TIE + TIE_GAP
    strip_x = array_x + array_w + TIE_GAP
    res_x = strip_x + TIE + RES_GAP
    pair_right = res_x + load_w - RES_GAP + TIE
    # room east of the last load for the drain jogs, at most one a port but the first
    jogs = 0 if drain_ports == channel_order else len(drain_ports) - 1
    last_load_x = res_x + len(loads) * res_pitch - res_body.left + res_low.center().x
    pair_right = max(pair_right, snap(last_load_x + JOG_START + jogs * JOG_PITCH + TIE))
    tail_left = west
    tail_x = tail_left + TIE + TIE_GAP
    tail_right = tail_x + tail_w + TIE_GAP + TIE
    if tail_right > pair_right:
        raise SystemExit(f"draw.py: the tail rows ({tail_right - tail_left:.1f} um) are wider than the pair array "
                         f"and loads, so the drain ports would not lie on the east edge")
    east = pair_right

    # VERTICAL PLAN, BOTTOM UP
    tail_wf = devices[tail_1[0]]["w"] / devices[tail_1[0]]["ng"]
    wf = devices[row_1[0]]["w"] / devices[row_1[0]]["ng"]
    tail_bar_h = strap_width("Metal1", tail_slot_ma)                      # one tail slot's drain
    tail_track_h = max(strap_width("Metal3", stage_ma / len(tail_nets)), field_span(2, 1))  # a whole tail
    drain_bar_h = strap_width("Metal1", pair_slot_ma)                     # one pair slot's drain
    channel_h = strap_width("Metal2", load_ma, 0.30)                     # a load's whole current

    bottom = 0.0
    tail_2_y = bottom + TIE + 0.6 + 0.5
    first_track = tail_2_y + tail_wf + 0.25 + tail_bar_h + WIDE_SPACE + tail_track_h / 2
    tail_tracks = [snap(first_track + k * (tail_track_h + WIDE_SPACE)) for k in range(len(tail_nets))]
    tail_1_y = snap(tail_tracks[-1] + tail_track_h / 2 + WIDE_SPACE + tail_bar_h + 0.25)
    middle = snap(tail_1_y + tail_wf + 0.5 + 0.6)
    gate_tracks_2 = [snap(middle + TIE + 0.6 + (len(gates_2) - 1 - k) * GATE_PITCH) for k in range(len(gates_2))]
    row_2_y = gate_tracks_2[0] + 1.3
    channel_bottom = snap(row_2_y + wf + 0.25 + drain_bar_h + 0.40)
    channel = {}
    level = channel_bottom + channel_h / 2
    for k, net in enumerate(reversed(channel_order)):
        channel[net] = snap(level)
        level += channel_h + CHANNEL_SPACE
    channel_top = snap(max(channel.values()) + channel_h / 2)
    row_1_y = snap(channel_top + 0.40 + drain_bar_h + 0.25)
    gate_tracks_1 = [snap(row_1_y + wf + 1.3 + k * GATE_PITCH) for k in range(len(gates_1))]
    res_y = snap(channel_top + 0.6 - res_low.bottom)
    head_pad = field_span(2, 1)
    top = snap(max(gate_tracks_1[-1] + 0.6, res_y + res_high.bottom + head_pad + 0.6))

    # SUBSTRATE TIES
    # ring around the tails, ring around the pairs and loads, a strip between pairs and loads
    sheet.tie(tail_left, bottom, tail_right, bottom + TIE)
    sheet.tie(min(tail_left, pair_left), middle, max(tail_right, pair_right), middle + TIE)
    sheet.tie(pair_left, top, pair_right, top + TIE)
    for x in (tail_left, tail_right - TIE):
        sheet.tie(x, bottom, x + TIE, middle + TIE)
    for x in (pair_left, strip_x, pair_right - TIE):
        sheet.tie(x, middle, x + TIE, top + TIE)

    # SUPPLY RAILS
    # Metal2 and Metal3 over the outer ties. The vdd rail keeps clear of the
    # outer gate track, which would otherwise load one gate alone.
    rails = {"vss": (bottom, bottom + RAIL), "vdd": (top + TIE - 0.2, top + TIE - 0.2 + RAIL)}
    rails_across(sheet, west, east, rails)
    sheet.via_field("Via1", tail_left, bottom, tail_right, bottom + TIE)

    # PAIR ARRAY
    # matching: mirrored rows, every device split over both rows, centroids on the array centre
    slots_1, _ = draw_row(sheet, devices, row_1, count, array_x, row_1_y, True, pair_left + TIE / 2, strip_x + TIE / 2)
    slots_2, _ = draw_row(sheet, devices, row_2, count, array_x, row_2_y, False, pair_left + TIE / 2, strip_x + TIE / 2)

    # drains: one slot's current, row 1 leaves from its left drain strip and
    # row 2 from its right one, so that the landings of a column never meet
    landing_w = landing_width(pair_slot_ma, 0.30)
    stem = strap_width("Metal1", pair_slot_ma)
    feeds = {net: [] for net in channel_order}
    drain_spots = []
    for slots, upper in ((slots_1, True), (slots_2, False)):
        for slot in slots:
            drain = pins(slot.name)[0]
            spot = slot.drains[0] if upper else slot.drains[-1]
            if len(slot.drains) == 1:
                spot += -0.25 if upper else 0.25
            strip = strap_width("Metal1", pair_slot_ma / len(slot.drains), 0.16)
            slot.drain_bar(slot.drains, [spot - stem / 2 + 0.105, spot + stem / 2 - 0.105], drain_bar_h, strip)
            feeds[drain].append((spot, -pair_slot_ma))
            drain_spots.append((drain, spot, slot.bar_outer))

    # gates: one Metal2 track per net and row, Metal3 verticals join the rows and
    # reach the port stubs; no current flows here
    for slots, nets, tracks in ((slots_1, gates_1, gate_tracks_1), (slots_2, gates_2, gate_tracks_2)):
        for slot in slots:
            slot.gate_bar()
            gate = pins(slot.name)[1]
            stub(sheet, slot.centre, slot.gate_edge(), tracks[nets.index(gate)])
        for net, level in zip(nets, tracks):
            xs = [s.centre for s in slots if pins(s.name)[1] == net]
            track(sheet, "Metal2", gate_x[net], max(xs), level, GATE_TRACK)
            pad2(sheet, gate_x[net], level)

    # ports: each pair's halves side by side, the pairs apart, centred on the channel
    middle_y = (row_2_y + row_1_y + wf) / 2
    offsets = [k + k // 2 for k in range(len(port_order))]
    for net, offset in zip(port_order, offsets):
        level = snap(middle_y + (offsets[-1] / 2 - offset) * GATE_PITCH)
        track(sheet, "Metal2", west + 0.15, gate_x[net], level, GATE_TRACK)
        pad2(sheet, gate_x[net], level)
        ys = [level] + [tracks[nets.index(net)] for nets, tracks in ((gates_1, gate_tracks_1), (gates_2, gate_tracks_2))
                        if net in nets]
        sheet.box("Metal3", gate_x[net] - GATE_VERTICAL / 2, min(ys), gate_x[net] + GATE_VERTICAL / 2, max(ys))
        sheet.label("Metal2", net, west + 0.1, level)

    # sources: the two slots of a column share a tail, so that the signal
    # current of a pair closes inside the column, never along a row. Every
    # source strip carries a stack of Metal1 to Metal3 strips with a column of
    # cuts at each level, up to a Metal4 plate over the slot; the strips keep
    # Metal2 and Metal3 off the drain strips, which a whole plate would load
    # with about 1.4 fF each. A Metal4 vertical over the column joins both
    # plates and runs down to the tail's track. It carries two slots' current.
    columns = []
    for upper, lower in zip(slots_1, slots_2):
        net = pins(upper.name)[2]
        if pins(lower.name)[2] != net:
            raise SystemExit(f"draw.py: {upper.name} and {lower.name} share a column but not a tail")
        plates = []
        for slot in (upper, lower):
            slot.source_columns()
            for xc in slot.sources:
                strip = (xc - 0.15, slot.y, xc + 0.15, slot.top_y)
                for layer in ("Metal2", "Metal3"):
                    sheet.box(layer, *strip)
                for via in ("Via2", "Via3"):
                    sheet.via_field(via, *strip)
            plate = (slot.sources[0] - 0.15, slot.y, slot.sources[-1] + 0.15, slot.top_y)
            sheet.box("Metal4", *plate)
            plates.append(plate)
        columns.append((net, upper.centre, plates))
    column_ma = 2 * pair_slot_ma
    vertical_w = max(strap_width("Metal4", column_ma), COLUMN_VERTICAL)

    # LOADS
    # matching: loads side by side in one row, a shorted dummy at each end
    spots = [res_x + k * res_pitch for k in range(len(loads) + 2)]
    low = (res_y + res_low.bottom, res_y + res_low.top)
    high = (res_y + res_high.bottom, res_y + res_high.top)
    shift = -res_body.left
    head_w = res_low.width()
    heads = []
    for k, x in enumerate(spots):
        drawn = sheet.pcell(load_device(devices, loads[0])["model"], res_params, x + shift, res_y)
        low_x = x + shift + res_low.center().x
        high_x = x + shift + res_high.center().x
        if k in (0, len(spots) - 1):
            toward = strip_x + TIE / 2 if k == 0 else pair_right - TIE / 2
            for (y1, y2), head_x in ((low, low_x), (high, high_x)):
                sheet.box("Metal1", toward, y1, head_x, y2)
            continue
        terminals = load_device(devices, loads[k - 1])["nets"][:2]
        drain = next(net for net in terminals if net in channel_order)
        feeds[drain].append((low_x, load_ma))
        heads.append((drain, low_x, high_x))

        # a folded load's bridges carry its whole current: thicken them away from the body
        bridge_h = strap_width("Metal1", load_ma)
        for shape in drawn.shapes(sheet.layers["Metal1"]).each():
            box = shape.dbbox()
            if box.width() > head_w + 0.01:
                x1, x2 = x + shift + box.left, x + shift + box.right
                if box.center().y > res_body.center().y:
                    sheet.box("Metal1", x1, res_y + box.bottom, x2, res_y + box.bottom + bridge_h)
                else:
                    sheet.box("Metal1", x1, res_y + box.top - bridge_h, x2, res_y + box.top)

    # DRAIN CHANNEL
    # each piece as wide as the current it carries; a piece that carries no
    # DC current, between two landings of one side, keeps the port track's width
    for net in channel_order:
        level = channel[net]
        pieces = channel_pieces(feeds[net])
        for x1, x2, ma in pieces:
            width = strap_width("Metal2", ma, 0.30) if ma > 1e-9 else PORT_TRACK
            sheet.box("Metal2", x1, level - width / 2, x2, level + width / 2)

        # the wider of two pieces runs on across the cuts of the landing between them
        for x, _ in feeds[net]:
            width = max(strap_width("Metal2", ma, 0.30) for x1, x2, ma in pieces if x in (x1, x2))
            half = landing_w / 2 if (x, -pair_slot_ma) in feeds[net] else 1.0
            sheet.box("Metal2", x - half, level - width / 2, x + half, level + width / 2)

    # Inside the array each pair encloses the other, so no track runs beside
    # the other half of its own pair; past the loads the tracks jog on Metal3
    # into the port order, each pair's halves side by side.
    ports = drain_port_levels(channel, channel_order, drain_ports)
    jog_x = max(x for net in channel_order for x, _ in feeds[net]) + JOG_START
    for net in jog_order(channel, ports):
        level, port = channel[net], ports[net]
        last = max(x for x, _ in feeds[net])
        if abs(port - level) < 1e-6:
            sheet.box("Metal2", last, level - PORT_TRACK / 2, east, level + PORT_TRACK / 2)
        else:
            sheet.box("Metal2", last, level - PORT_TRACK / 2, jog_x, level + PORT_TRACK / 2)
            sheet.box("Metal3", jog_x - JOG_PAD[0] / 2, min(level, port), jog_x + JOG_PAD[0] / 2, max(level, port))
            pad2(sheet, jog_x, level, JOG_PAD)
            pad2(sheet, jog_x, port, JOG_PAD)
            sheet.box("Metal2", jog_x, port - PORT_TRACK / 2, east, port + PORT_TRACK / 2)
            jog_x += JOG_PITCH
        sheet.label("Metal2", net, east - 0.1, port)
    if jog_x > east - TIE + 1e-6:
        raise SystemExit(f"draw.py: no room east of the loads for the drain jogs ({jog_x:.2f} against {east - TIE:.2f})")
    for drain, spot, outer in drain_spots:
        landing(sheet, spot, landing_w, outer, channel[drain], 0.30, pair_slot_ma)
    for drain, low_x, _ in heads:
        width = landing_width(load_ma, channel_h, head_w)
        landing(sheet, low_x, width, low[1], channel[drain], channel_h, load_ma)

    # vdd: a Metal1 pad over each high head, cuts to a Metal2 plate that runs up
    # into the rail; the heads carry the whole stage current
    pad_w = max(head_w, strap_width("Metal1", load_ma), field_span(math.ceil(cuts_for(load_ma) / 2), 0))
    for _, _, high_x in heads:
        sheet.box("Metal1", high_x - pad_w / 2, high[0], high_x + pad_w / 2, high[0] + head_pad)
        sheet.via_field("Via1", high_x - pad_w / 2, high[0], high_x + pad_w / 2, high[0] + head_pad,
                        cuts_for(load_ma))
    plate_x = [high_x for _, _, high_x in heads]
    sheet.box("Metal2", min(plate_x) - pad_w / 2, high[0], max(plate_x) + pad_w / 2, rails["vdd"][0] + 0.01)

    # TAILS
    # matching: two rows mirrored about their drain tracks, every tail in both
    # rows, centroids on the rows' centre; the upper row's gates face up, the
    # lower row's down
    slots_t1, _ = draw_row(sheet, devices, tail_1, count, tail_x, tail_1_y, True, tail_left + TIE / 2,
                           tail_right - TIE / 2)
    slots_t2, _ = draw_row(sheet, devices, tail_2, count, tail_x, tail_2_y, False, tail_left + TIE / 2,
                           tail_right - TIE / 2)
    gate_lines = []
    for slots in (slots_t1, slots_t2):
        bars = [slot.gate_bar() for slot in slots]
        gate_y = slots[0].gate_mid()
        sheet.box("Metal1", bars[0][0], gate_y - 0.1, bars[-1][1], gate_y + 0.1)
        gate_lines.append(gate_y)
    sheet.label("Metal1", "nbias", slots_t2[0].x + 0.44, gate_lines[1])

    # nbias joins both gate lines on Metal4, between two source combs of the first slot
    x = slots_t1[0].drains[0]
    for y in gate_lines:
        for metal in ("Metal1", "Metal2", "Metal3"):
            sheet.box(metal, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        for via in ("Via1", "Via2", "Via3"):
            sheet.via_field(via, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    sheet.box("Metal4", x - 0.25, gate_lines[1] - 0.15, x + 0.25, gate_lines[0] + 0.15)

    # tail drains: one slot's current down or up a landing to its Metal3 track;
    # the track runs under every column of its tail
    tail_landing_w = landing_width(tail_slot_ma, tail_track_h)
    tail_reach = {net: [] for net in tail_nets}
    for slot, upper in [(s, True) for s in slots_t1] + [(s, False) for s in slots_t2]:
        drain = devices[slot.name]["nets"][0]
        middle_drain = len(slot.drains) // 2
        spot = slot.drains[middle_drain - 1] if upper else slot.drains[middle_drain + len(slot.drains) % 2]
        strip = strap_width("Metal1", tail_slot_ma / len(slot.drains), 0.16)
        slot.drain_bar(slot.drains, [spot - tail_landing_w / 2 + 0.105, spot + tail_landing_w / 2 - 0.105],
                       tail_bar_h, strip)
        level = tail_tracks[tail_nets.index(drain)]
        y1, y2 = level - tail_track_h / 2, level + tail_track_h / 2
        sheet.box("Metal1", spot - tail_landing_w / 2, min(slot.bar_outer, y1), spot + tail_landing_w / 2,
                  max(slot.bar_outer, y2))
        sheet.box("Metal2", spot - tail_landing_w / 2, y1, spot + tail_landing_w / 2, y2)
        for via in ("Via1", "Via2"):
            sheet.via_field(via, spot - tail_landing_w / 2, y1, spot + tail_landing_w / 2, y2, cuts_for(tail_slot_ma))
        tail_reach[drain].append(spot)

    # column verticals: Metal4 from the tail's track up to the upper plate
    for net, x, plates in columns:
        level = tail_tracks[tail_nets.index(net)]
        y1, y2 = level - tail_track_h / 2, level + tail_track_h / 2
        sheet.box("Metal4", x - vertical_w / 2, y1, x + vertical_w / 2, plates[0][3])
        sheet.via_field("Via3", x - vertical_w / 2, y1, x + vertical_w / 2, y2, cuts_for(column_ma))
        tail_reach[net].append(x)
    for net, level in zip(tail_nets, tail_tracks):
        xs = tail_reach[net]
        reach = max(tail_landing_w, vertical_w) / 2
        sheet.box("Metal3", min(xs) - reach, level - tail_track_h / 2, max(xs) + reach, level + tail_track_h / 2)
        sheet.label("Metal3", net, min(xs), level)

    # tail sources: a column of cuts on every source strip and a Metal2 comb
    # straight down into the vss rail, so that no strap carries more than two
    # fingers; the upper row's combs run on through the lower row's
    for slot in slots_t1 + slots_t2:
        slot.source_columns()
        for xc in slot.sources:
            sheet.box("Metal2", xc - 0.15, rails["vss"][0], xc + 0.15, slot.top_y)

    # A Metal2 and Metal3 plate over the lower row joins the combs, so that
    # the rail and the plate share the sideways run to the pin.
    plate = (slots_t2[0].x, tail_2_y + 0.1, slots_t2[-1].x + slots_t2[-1].width, tail_2_y + tail_wf)
    plate23(sheet, *plate)

    # PINS
    # Each supply enters from above over the plate that gathers its current,
    # as a strap of the level above will tap it with a field of cuts; the
    # rails only join neighbouring blocks. The label at the plate's centre is
    # the port that extraction sees.
    vdd_plate = (min(plate_x) - pad_w / 2, high[0] + head_pad + 0.3, max(plate_x) + pad_w / 2, rails["vdd"][0])
    sheet.box("Metal3", *vdd_plate)
    sheet.via_field("Via2", *vdd_plate[:3], vdd_plate[3] - 0.4)  # clear of the rail's own field
    for net, (x1, y1, x2, y2) in (("vss", plate), ("vdd", vdd_plate)):
        sheet.pin("Metal3", x1, y1, x2, y2)
        sheet.label("Metal3", net, (x1 + x2) / 2, (y1 + y2) / 2)

    finish(sheet, cell)


# PASSIVE BLOCKS
# The input ports and the interstage hold only MIM capacitors and rppd
# resistors. Each faces a drawn stage: its ports there take the levels of the
# stage's ports, read from the stage's layout, so that every pair between the
# blocks runs as two straight straps of equal length.

MIM_RING = 0.60    # Metal5 bottom plate beyond the MIM, as the PCell draws it (MIM.c)
TM1_INSET = 0.53   # TopMetal1 top plate inside the MIM, as the PCell draws it
TM1_WIDTH = 1.64   # TopMetal1 width and space (TM1.a, TM1.b)
TV1 = 0.42         # TopVia1 side and space (TV1.a, TV1.b); Metal5 encloses it by 0.10 (TV1.c),
TV1_M5 = 0.10      # TopMetal1 by 0.42 (TV1.d)
TV1_TM1 = 0.42
STACK_PITCH = 0.41 # two Via1 to Via4 cuts side by side, 0.22 apart
PLATE_GAP = 0.60   # Metal5 of another net beside a plate: the wide-metal space (Mn.f)
TIE_CLEAR = 1.00   # plate to a tie strip
RISER_PITCH = 2.00 # Metal3 risers in the channel between capacitor columns
INNER_PITCH = 3.00 # signal tracks inside a passive block: the halves of a pair 2.6 um apart, where the
                   # ports' 1.06 or 1.4 um pitch would couple them by about 2 fF along the array, and a
                   # coupling between the halves loads each like twice its value to ground

METAL_STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def cut_field(cut, cuts):
    """Half sides (along, across) of cuts cuts of one kind in a line."""
    side, pitch = (TV1, 2 * TV1) if cut == "TopVia1" else (VIA, STACK_PITCH)
    return (side + (cuts - 1) * pitch) / 2, side / 2


def stack_pad(metal, along="x", cuts=2, below=True, above=True):
    """Half sides (x, y) of a stack's pad on metal, for its cuts below and above that the stack holds."""
    along_half, across_half = 0.0, GATE_TRACK / 2
    k = METAL_STACK.index(metal)
    lowers = ([METAL_STACK[k - 1]] if below and k > 0 else []) + ([metal] if above and metal in CUT_ABOVE else [])
    for lower in lowers:
        cut = CUT_ABOVE[lower]
        field_along, field_across = cut_field(cut, cuts)
        if cut == "TopVia1":
            enclosure = TV1_TM1 if metal == "TopMetal1" else TV1_M5
            along_half = max(along_half, field_along + enclosure)
            across_half = max(across_half, field_across + enclosure)
        else:
            along_half = max(along_half, field_along + ENCLOSURE)
    if metal == "TopMetal1":
        along_half, across_half = max(along_half, TM1_WIDTH / 2), max(across_half, TM1_WIDTH / 2)
    return (along_half, across_half) if along == "x" else (across_half, along_half)


def stack(sheet, x, y, low, high, along="x", cuts=2):
    """cuts cuts side by side on every level from metal low to metal high at (x, y), with a pad on each
    metal. Every signal via of the passive blocks is such a stack, so that no cut stands alone."""
    levels = METAL_STACK[METAL_STACK.index(low):METAL_STACK.index(high) + 1]
    for k, metal in enumerate(levels):
        hx, hy = stack_pad(metal, along, cuts, below=k > 0, above=k < len(levels) - 1)
        sheet.box(metal, x - hx, y - hy, x + hx, y + hy)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        field_along, field_across = cut_field(cut, cuts)
        side = 2 * field_across
        pitch = (2 * field_along - side) / (cuts - 1) if cuts > 1 else 0.0
        for k in range(cuts):
            offset = (k - (cuts - 1) / 2) * pitch
            cx, cy = (x + offset, y) if along == "x" else (x, y + offset)
            sheet.box(cut, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


def neighbour_ports(cell, names):
    """Levels of the named Metal2 ports of a drawn stage, from its layout."""
    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.exists(path):
        raise SystemExit(f"draw.py: {cell} must be drawn before the blocks that face it ({path})")
    layout = db.Layout()
    layout.read(path)
    texts = layout.top_cell().shapes(layout.layer(*TEXT["Metal2"]))
    found = {shape.text_string: shape.dtext.y for shape in texts.each() if shape.is_text()}
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"draw.py: {cell} has no Metal2 port {', '.join(missing)}")
    levels = [found[name] for name in names]
    middle = (max(levels) + min(levels)) / 2
    return {name: snap(level - middle) for name, level in zip(names, levels)}


def mim(sheet, device, x, y):
    """A cmim PCell with its MIM's lower left corner at (x, y); returns the Metal5 plate and the
    TopMetal1 plate as (x1, y1, x2, y2)."""
    w, l = device["w"], device["l"]
    sheet.pcell("cmim", {"w": f"{w:.4f}u", "l": f"{l:.4f}u"}, x, y)
    plate = (x - MIM_RING, y - MIM_RING, x + w + MIM_RING, y + l + MIM_RING)
    top = (x + TM1_INSET, y + TM1_INSET, x + w - TM1_INSET, y + l - TM1_INSET)
    return plate, top


def mim_size(devices, names, square=False):
    """Common (w, l) of matched capacitors."""
    sizes = {(devices[name]["w"], devices[name]["l"]) for name in names}
    if len(sizes) != 1 or (square and len(set(next(iter(sizes)))) != 1):
        raise SystemExit(f"draw.py: {', '.join(names)} must be alike{' and square' if square else ''}, "
                         "for a matched pair or array")
    return next(iter(sizes))


def inner_levels(levels):
    """Levels inside a block for nets whose port levels are given: the same order, INNER_PITCH apart,
    centred on the ports' centre."""
    order = sorted(levels, key=lambda net: -levels[net])
    return {net: snap((len(order) - 1) / 2 * INNER_PITCH - k * INNER_PITCH) for k, net in enumerate(order)}


def shorted_dummy(sheet, params, model, x, y, turn, toward):
    """A resistor dummy with both heads on a tie strip through Metal1; toward is (axis, level) of the
    strip's middle."""
    cell = sheet.pcell(model, params, x, y, turn)
    trans = placement(x, y, turn)
    for shape in cell.shapes(sheet.layers["Metal1"]).each():
        head = trans * shape.dbbox()
        axis, level = toward
        if axis == "y":
            sheet.box("Metal1", head.left, min(head.bottom, level), head.right, max(head.top, level))
        else:
            sheet.box("Metal1", min(head.left, level), head.bottom, max(head.right, level), head.top)


# INTERSTAGE

# matching: the four capacitors as a 2 x 2 common-centroid array, each pair
# on a diagonal (sum_p and sum_n, dif_p and dif_n), so that a gradient across
# the array moves both halves of a pair alike. Named by the net on their
# Metal5 bottom plate, north row first, west column first.
INTERSTAGE_ARRAY = (("sum_p", "dif_n"), ("dif_p", "sum_n"))

# matching: the twelve bridge and tap resistors in one row, a group of three
# for each mid node; the n groups mirror the p groups about the row's centre,
# and a bridge-sized dummy ends the row on each side.
INTERSTAGE_ROW = (("RSPP", "RTPP", "RDPP"), ("RSPN", "RTPN", "RDPN"),
                  ("RDNP", "RTNP", "RSNP"), ("RDNN", "RTNN", "RSNN"))


def interstage():
    cell = "interstage"
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    caps = {device["nets"][1]: name for name, device in devices.items() if device["model"] == "cap_cmim"}
    inputs = ["s1_p", "s1_n", "d1_p", "d1_n"]
    outputs = ["sum_p", "sum_n", "dif_p", "dif_n"]
    if set(caps) != set(outputs) or {devices[name]["nets"][0] for name in caps.values()} != set(inputs):
        raise SystemExit("draw.py: the interstage capacitors must join s1 and d1 to sum and dif")
    # the inputs face the summing stage's drain ports, the outputs the squaring stage's gate ports
    west_levels = neighbour_ports("summing_stage", inputs)
    east_levels = neighbour_ports("squaring_stage", outputs)

    # The tracks leave the ports' pitch for INNER_PITCH just inside each edge.
    # The inputs keep the ports' order. The outputs are mirrored about the
    # channel's centre line, the west column's plates on the outer levels and
    # the east column's on the inner ones, so that sum_p matches dif_p and
    # sum_n matches dif_n: the LO reaches each RF gate through two drains of
    # opposite LO phase (x_p through s1_n and d1_n) and cancels there only
    # while the sum and dif sides load those drains alike. The output levels
    # lie between the input levels, so that no output runs over another
    # plate's input.
    in_level = inner_levels(west_levels)
    out_level = {}
    for r, row in enumerate(INTERSTAGE_ARRAY):
        for c, net in enumerate(row):
            depth = (2 if c == 0 else 1) * INNER_PITCH
            out_level[net] = snap(depth if r == 0 else -depth)

    # The capacitors are square: a tall narrow plate shortens the tracks from
    # the edges to the array's centre, but at 12.5 by 50 um the top plate's
    # longer edge added more to s1 and d1 than the shorter tracks saved.
    width, height = mim_size(devices, caps.values(), square=True)
    plate_w, plate_h = width + 2 * MIM_RING, height + 2 * MIM_RING
    band = max(abs(level) for level in list(in_level.values()) + list(out_level.values())) + GATE_TRACK / 2
    half_h = snap_up(band + PLATE_GAP)                                     # channel between the rows
    island = stack_pad("Metal5", "y")                                      # under a top-plate tab
    half_v = snap_up(1.5 * RISER_PITCH + island[0] + PLATE_GAP)            # between the columns

    # CAPACITORS
    cells = {}
    for r, row in enumerate(INTERSTAGE_ARRAY):
        for c, net in enumerate(row):
            x1 = -half_v - plate_w if c == 0 else half_v
            y1 = half_h if r == 0 else -half_h - plate_h
            name = caps[net]
            _, top = mim(sheet, devices[name], x1 + MIM_RING, y1 + MIM_RING)
            cells[net] = {"row": r, "column": c, "top": top, "input": devices[name]["nets"][0]}
    west_edge = -half_v - plate_w - TIE_CLEAR - TIE
    north = half_h + plate_h + TIE_CLEAR
    entry_x = west_edge + TIE + 0.6   # where the inputs jog from their ports' pitch to INNER_PITCH
    south = -north - TIE

    # INPUTS TO THE TOP PLATES
    # Each input runs on Metal2 at its level to a Metal3 riser in the channel
    # between the columns, and up that riser to a TopMetal1 tab from its
    # plate. The risers of a pair stand mirrored about the array's centre,
    # and the tab heights make all four inputs equally long, so that s1 and
    # d1 load the stage-1 drains alike as well as each pair's halves.
    diagonal = [(INTERSTAGE_ARRAY[0][0], INTERSTAGE_ARRAY[1][1]), (INTERSTAGE_ARRAY[1][0], INTERSTAGE_ARRAY[0][1])]
    tab_low = half_h + MIM_RING + TM1_INSET + stack_pad("TopMetal1", "y")[1]
    tab_h = 2 * stack_pad("TopMetal1", "y")[1]
    arms = ((INTERSTAGE_ARRAY[0][0], INTERSTAGE_ARRAY[0][1]), (INTERSTAGE_ARRAY[1][0], INTERSTAGE_ARRAY[1][1]))

    def plan(inner_pair):
        """Riser positions and tab heights with inner_pair on the inner risers; None where the two tabs
        of an arm would not clear each other."""
        xs = {}
        for k, pair in enumerate((diagonal[inner_pair], diagonal[1 - inner_pair])):
            for net in pair:
                xs[net] = (k + 0.5) * RISER_PITCH * (-1 if cells[net]["column"] == 0 else 1)

        def length(net, height):
            level, port = in_level[cells[net]["input"]], west_levels[cells[net]["input"]]
            rise = height - level if cells[net]["row"] == 0 else height + level
            return xs[net] - west_edge + abs(level - port) + rise
        target = max(length(net, tab_low) for net in cells)
        heights = {net: tab_low + target - length(net, tab_low) for net in cells}
        if any(abs(heights[a] - heights[b]) < tab_h + TM1_WIDTH for a, b in arms):
            return None
        return target, xs, heights
    plans = [found for found in (plan(0), plan(1)) if found]
    if not plans:
        raise SystemExit("draw.py: no riser order lets all four interstage inputs run equally long")
    _, riser_x, tab_y = min(plans, key=lambda found: found[0])
    for net, info in cells.items():
        x, level, port = riser_x[net], in_level[info["input"]], west_levels[info["input"]]
        y = snap(tab_y[net]) * (1 if info["row"] == 0 else -1)
        track(sheet, "Metal2", west_edge + 0.15, entry_x, port, GATE_TRACK)
        sheet.box("Metal2", entry_x - GATE_TRACK / 2, min(port, level), entry_x + GATE_TRACK / 2, max(port, level))
        track(sheet, "Metal2", entry_x, x, level, GATE_TRACK)
        stack(sheet, x, level, "Metal2", "Metal3")
        sheet.box("Metal3", x - GATE_TRACK / 2, min(level, y), x + GATE_TRACK / 2, max(level, y))
        stack(sheet, x, y, "Metal3", "TopMetal1", along="y")
        # the tab overlaps its plate by 0.5 um and reaches over the stack
        reach = stack_pad("TopMetal1", "y")[0]
        if info["column"] == 0:
            x1, x2 = info["top"][2] - 0.5, x + reach
        else:
            x1, x2 = x - reach, info["top"][0] + 0.5
        sheet.box("TopMetal1", x1, y - tab_h / 2, x2, y + tab_h / 2)
        sheet.pin("Metal2", west_edge, port - GATE_TRACK / 2, west_edge + 0.5, port + GATE_TRACK / 2)
        sheet.label("Metal2", info["input"], west_edge + 0.1, port)

    # BOTTOM PLATES TO THE OUTPUT TRACKS
    # A Metal5 tab from each plate into the channel between the rows, onto a
    # Metal4 track at its output level that runs east.
    out_x = {net: (half_v + 1.0) * (-1 if info["column"] == 0 else 1) for net, info in cells.items()}
    east_reach = {}
    for net, info in cells.items():
        x, level = out_x[net], out_level[net]
        edge = half_h if info["row"] == 0 else -half_h
        sheet.box("Metal5", x - 0.4, min(edge, level), x + 0.4, max(edge, level))
        stack(sheet, x, level, "Metal4", "Metal5")
        east_reach[net] = x

    # RESISTOR ROW
    strip_x = half_v + plate_w + TIE_CLEAR
    res_x = strip_x + TIE + RES_GAP
    bridge = devices[INTERSTAGE_ROW[0][0]]
    # each size's PCell outline once: the twelve resistors come in two sizes
    by_size, outline = {}, {}
    for name in (name for group in INTERSTAGE_ROW for name in group):
        size = tuple(devices[name].get(key) for key in ("model", "w", "l", "b"))
        if size not in by_size:
            by_size[size] = resistor_outline(devices[name])
        outline[name] = by_size[size]
    bridge_params, body, low, _ = outline[INTERSTAGE_ROW[0][0]]
    pitch = body.width() + RES_GAP
    # the bridges' lower heads sit on the channel's centre line, between the
    # output levels, so that the mirrored outputs reach them alike; all upper
    # heads lie on one line
    top_line = snap(bridge["l"] - (low.bottom + low.top) / 2)
    order = [name for group in INTERSTAGE_ROW for name in group]
    spots = [res_x + k * pitch for k in range(len(order) + 2)]
    shift = -body.left
    row_end = spots[-1] + body.width()
    # east of the row each output jogs on Metal3 from its track to its port's
    # level; a track leaves its level before another's port takes the same one
    jog_order, left = [], list(outputs)
    while left:
        ready = [net for net in left if not any(abs(out_level[other] - east_levels[net]) < 1.0
                                                for other in left if other != net)]
        if not ready:
            raise SystemExit("draw.py: the interstage's output jogs cannot be ordered")
        jog_order.append(ready[0])
        left.remove(ready[0])
    jog_x = {net: row_end + RES_GAP + 0.6 + k * 1.0 for k, net in enumerate(jog_order)}
    port_x = max(jog_x.values()) + 1.4
    east_strip = port_x + 1.4
    east_edge = east_strip + TIE
    for k in (0, len(spots) - 1):
        toward = strip_x + TIE / 2 if k == 0 else east_strip + TIE / 2
        shorted_dummy(sheet, bridge_params, bridge["model"], spots[k] + shift, top_line - bridge["l"], 0,
                      ("x", toward))
    heads = {}
    for k, name in enumerate(order):
        device = devices[name]
        params, _, low_k, high_k = outline[name]
        x, y = spots[k + 1] + shift, top_line - device["l"]
        sheet.pcell(device["model"], params, x, y)
        heads[name] = ((x + low_k.left, y + low_k.bottom, x + low_k.right, y + low_k.top),
                       (x + high_k.left, y + high_k.bottom, x + high_k.right, y + high_k.top))
    for group in INTERSTAGE_ROW:
        mids = [set(devices[name]["nets"][:2]) for name in group]
        if len(set.intersection(*mids)) != 1:
            raise SystemExit(f"draw.py: {', '.join(group)} do not share one mid node")
        first, last = heads[group[0]][1], heads[group[-1]][1]
        sheet.box("Metal1", first[0], first[1], last[2], last[3])
    # each bridge's lower head onto its output track: a Metal2 riser and a stack to Metal4
    for group in INTERSTAGE_ROW:
        for name in group:
            device = devices[name]
            out = [net for net in device["nets"][:2] if net in outputs]
            if not out:
                continue
            x1, y1, x2, y2 = heads[name][0]
            xc, level = (x1 + x2) / 2, out_level[out[0]]
            sheet.box("Via1", xc - VIA / 2, (y1 + y2) / 2 - VIA / 2, xc + VIA / 2, (y1 + y2) / 2 + VIA / 2)
            sheet.box("Metal2", xc - 0.2, min(level, y1), xc + 0.2, max(level, y2))
            stack(sheet, xc, level, "Metal2", "Metal4", along="y")
    # the taps' lower heads on one Metal1 bar, and vb2 down to the south edge on Metal2
    taps = [heads[group[1]][0] for group in INTERSTAGE_ROW]
    sheet.box("Metal1", taps[0][0], taps[0][1], taps[-1][2], taps[-1][3])
    vb2_x = (taps[1][2] + taps[2][0]) / 2
    bar_y = (taps[0][1] + taps[0][3]) / 2
    sheet.box("Metal1", vb2_x - 0.25, taps[0][1], vb2_x + 0.25, taps[0][3])
    sheet.box("Via1", vb2_x - VIA / 2, bar_y - VIA / 2, vb2_x + VIA / 2, bar_y + VIA / 2)
    sheet.box("Metal2", vb2_x - GATE_TRACK / 2, south, vb2_x + GATE_TRACK / 2, taps[0][3])
    sheet.pin("Metal2", vb2_x - GATE_TRACK / 2, south, vb2_x + GATE_TRACK / 2, south + 0.5)
    sheet.label("Metal2", "vb2", vb2_x, south + 0.1)

    # OUTPUT PORTS
    # each track runs over the row, jogs to its port's level and drops to Metal2 at the east edge
    for net in outputs:
        level, port, x = out_level[net], east_levels[net], jog_x[net]
        sheet.box("Metal4", east_reach[net] - 0.35, level - GATE_TRACK / 2, x + 0.35, level + GATE_TRACK / 2)
        for y in (level, port):
            stack(sheet, x, y, "Metal3", "Metal4")
        sheet.box("Metal3", x - GATE_TRACK / 2, min(level, port), x + GATE_TRACK / 2, max(level, port))
        sheet.box("Metal4", x - 0.35, port - GATE_TRACK / 2, port_x + 0.35, port + GATE_TRACK / 2)
        level = port
        stack(sheet, port_x, level, "Metal2", "Metal4")
        track(sheet, "Metal2", port_x, east_edge - 0.15, level, GATE_TRACK)
        sheet.pin("Metal2", east_edge - 0.5, level - GATE_TRACK / 2, east_edge, level + GATE_TRACK / 2)
        sheet.label("Metal2", net, east_edge - 0.1, level)

    # SUBSTRATE TIES
    # a ring around the array and the row, and a strip between them
    outer_ring(sheet, west_edge, south, east_edge, north, (west_edge, strip_x, east_strip))

    finish(sheet, cell)


# INPUT PORT

def input_port():
    cell = "input_port"
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    outputs = ["out_p", "out_n"]
    caps = [name for name, device in devices.items() if device["model"] == "cap_cmim"]
    if sorted(devices[name]["nets"][0] for name in caps) != sorted(outputs):
        raise SystemExit("draw.py: the input port's capacitors must drive out_p and out_n")
    caps.sort(key=lambda name: outputs.index(devices[name]["nets"][0]))
    resistors = {name: device for name, device in devices.items() if device["model"] == "rppd"}
    termination = [name for name, device in resistors.items() if "vb1" not in device["nets"]]
    bias = sorted((name for name, device in resistors.items() if "vb1" in device["nets"]),
                  key=lambda name: outputs.index(next(net for net in devices[name]["nets"][:2] if net != "vb1")))
    if len(termination) != 1 or len(bias) != 2:
        raise SystemExit("draw.py: the input port needs one termination and two bias resistors")
    # the outputs face the summing stage's gate ports of one pair
    facing = neighbour_ports("summing_stage", ["x_p", "x_n"])
    half_pitch = snap((facing["x_p"] - facing["x_n"]) / 2)
    levels = {"out_p": half_pitch, "out_n": -half_pitch}

    # matching: the two capacitors mirrored about the cell's centre line, CP
    # north and CN south, their Metal5 bottom plates on the pins at the west
    # edge; the termination and the bias row lie on the centre line between them
    side, _ = mim_size(devices, caps, square=True)
    plate = side + 2 * MIM_RING
    bias_device = devices[bias[0]]
    params, body, low, high = resistor_outline(bias_device)
    res_pitch = body.width() + RES_GAP
    # the bias row lies across the centre line: a dummy, RBP, RBN and a dummy, north to south
    row_y = [1.5 * res_pitch, 0.5 * res_pitch, -0.5 * res_pitch, -1.5 * res_pitch]
    ring_half = row_y[0] + body.width() / 2 + RES_GAP + TIE
    half_g = snap_up(ring_half + TIE_CLEAR)
    west_edge = -TIE_CLEAR - TIE
    north = half_g + plate + TIE_CLEAR

    plates = {}
    for name, sign in zip(caps, (1, -1)):
        y1 = half_g if sign > 0 else -half_g - plate
        plate_box, top = mim(sheet, devices[name], MIM_RING, y1 + MIM_RING)
        plates[devices[name]["nets"][0]] = (plate_box, top, sign, devices[name]["nets"][1])

    # PINS
    # each pin is its bottom plate, widened west over the tie ring to the edge
    for out, (plate_box, _, sign, pin) in plates.items():
        middle = (plate_box[1] + plate_box[3]) / 2
        sheet.box("Metal5", west_edge, middle - 2.0, plate_box[0] + 0.5, middle + 2.0)
        sheet.pin("Metal5", west_edge, middle - 2.0, west_edge + 0.5, middle + 2.0)
        sheet.label("Metal5", pin, west_edge + 0.1, middle)

    # TERMINATION
    # centred on the centre line near the pins, its heads up and down to tabs of the plates
    rt = devices[termination[0]]
    rt_params, rt_body, rt_low, rt_high = resistor_outline(rt)
    rt_x = 1.0
    rt_y = -(rt_body.bottom + rt_body.top) / 2
    sheet.pcell(rt["model"], rt_params, rt_x, rt_y)
    for head, sign in ((rt_high, 1), (rt_low, -1)):
        xc = rt_x + head.center().x
        yc = rt_y + head.center().y
        net = next(p[3] for p in plates.values() if p[2] == sign)
        if net not in rt["nets"][:2]:
            # a termination that does not reach this pin is drawn unjoined on that side
            continue
        stack(sheet, xc, yc, "Metal1", "Metal5")
        edge = half_g * sign
        sheet.box("Metal5", xc - 0.8, min(yc, edge), xc + 0.8, max(yc, edge))

    # BIAS ROW AND OUTPUTS
    # The outputs leave from TopMetal1 tabs near the east end of the plates
    # and run on Metal2 at the facing ports' levels from the bias resistors'
    # west heads to the east edge. The east heads join on a Metal1 bar, and
    # vb1 leaves it on the centre line, between the two outputs.
    tab_x = snap(plate - MIM_RING - TM1_INSET - stack_pad("TopMetal1")[0] - 0.5)
    ring_east = tab_x - stack_pad("Metal5")[0] - TIE_CLEAR - TIE   # west side of the row ring's east strip
    row_east = ring_east - RES_GAP
    row_x = snap(row_east - body.height())
    ring_west = row_x - RES_GAP - TIE
    if ring_west < rt_x + rt_body.width() + 1.0:
        raise SystemExit("draw.py: no room for the bias row beside the termination")
    # turned a quarter clockwise: the body runs east from row_x, its low head at the west end
    heads = {}
    for k, y in enumerate(row_y):
        x0, y0 = row_x - body.bottom, y + body.width() / 2 - body.left
        if k in (0, 3):
            toward = ("y", (ring_half - TIE / 2) * (1 if y > 0 else -1))
            shorted_dummy(sheet, params, bias_device["model"], x0, y0, 3, toward)
            continue
        name = bias[k - 1]
        sheet.pcell(bias_device["model"], params, x0, y0, 3)
        trans = placement(x0, y0, 3)
        heads[name] = (trans * low, trans * high)
    for ring_x in (ring_west, ring_east):
        sheet.tie(ring_x, -ring_half, ring_x + TIE, ring_half)
    for y in (-ring_half, ring_half - TIE):
        sheet.tie(ring_west, y, ring_east + TIE, y + TIE)
    # the row's ring joins the outer ring on Metal2 along the centre line, over the termination
    sheet.box("Metal2", west_edge, -GATE_TRACK / 2, ring_west + TIE, GATE_TRACK / 2)
    for x in (west_edge, ring_west):
        sheet.via_field("Via1", x, -GATE_TRACK / 2, x + TIE, GATE_TRACK / 2)

    vb1_x = snap(plate + TIE_CLEAR + GATE_TRACK / 2)
    east_edge = vb1_x + GATE_TRACK / 2 + TIE_CLEAR + TIE + 0.6
    for name in bias:
        out = next(net for net in devices[name]["nets"][:2] if net != "vb1")
        west_head, _ = heads[name]
        level = levels[out]
        xc, yc = west_head.center().x, west_head.center().y
        sheet.box("Via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        track(sheet, "Metal2", west_head.left + 0.15, east_edge - 0.15, level, GATE_TRACK)
        sheet.pin("Metal2", east_edge - 0.5, level - GATE_TRACK / 2, east_edge, level + GATE_TRACK / 2)
        sheet.label("Metal2", out, east_edge - 0.1, level)
        # the top plate down to the track through a TopMetal1 tab and a Metal3 riser
        _, top, sign, _ = plates[out]
        island_y = snap(sign * (half_g - PLATE_GAP - stack_pad("Metal5")[1]))
        stack(sheet, tab_x, island_y, "Metal3", "TopMetal1")
        tab = stack_pad("TopMetal1")
        edge = top[1] if sign > 0 else top[3]
        sheet.box("TopMetal1", tab_x - tab[0], min(island_y - sign * tab[1], edge + sign * 0.5),
                  tab_x + tab[0], max(island_y - sign * tab[1], edge + sign * 0.5))
        sheet.box("Metal3", tab_x - GATE_TRACK / 2, min(level, island_y), tab_x + GATE_TRACK / 2, max(level, island_y))
        stack(sheet, tab_x, level, "Metal2", "Metal3")
    east_heads = [heads[name][1] for name in bias]
    bar_x = east_heads[0].center().x
    sheet.box("Metal1", bar_x - 0.23, min(h.bottom for h in east_heads), bar_x + 0.23, max(h.top for h in east_heads))
    sheet.box("Via1", bar_x - VIA / 2, -VIA / 2, bar_x + VIA / 2, VIA / 2)
    sheet.box("Metal2", bar_x - 0.2, -GATE_TRACK / 2, vb1_x, GATE_TRACK / 2)
    stack(sheet, vb1_x, 0.0, "Metal2", "Metal3")

    # vb1 runs on Metal3 from the south edge to the north edge east of the
    # plates, crossing both outputs at right angles, so that a bias line can
    # pass through a column of ports
    south = -north - TIE
    sheet.box("Metal3", vb1_x - GATE_TRACK / 2, south, vb1_x + GATE_TRACK / 2, north + TIE)
    for y1, y2 in ((south, south + 0.5), (north + TIE - 0.5, north + TIE)):
        sheet.pin("Metal3", vb1_x - GATE_TRACK / 2, y1, vb1_x + GATE_TRACK / 2, y2)
        sheet.label("Metal3", "vb1", vb1_x, (y1 + y2) / 2)

    # SUBSTRATE TIES
    # a ring around the plates, and one around the bias row
    outer_ring(sheet, west_edge, south, east_edge, north, (west_edge, east_edge - TIE))

    finish(sheet, cell)


# IF BUFFER
# Each follower sits in its own isolbox, the kit's PCell, whose NWell ring
# and buried layer isolate the p-well under it; the PCell also draws the
# recognition marker and text that the kit's LVS deck needs. The p-well is
# tied to the follower's source by a ptap strip inside the box.

ISO_RING = 1.05    # NWell ring of the isolbox PCell, outside its inner area (wellwidth)
ISO_MARGIN = 0.60  # inner NWell edge to any diffusion inside the box


def if_buffer():
    cell = "if_buffer"
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    mos = {name: device for name, device in devices.items() if device["model"] == "sg13_lv_nmos"}
    followers = {d["nets"][2]: name for name, d in mos.items() if d["nets"][0] == "vdd"}
    sinks = {d["nets"][0]: name for name, d in mos.items() if d["nets"][0] != "vdd"}
    boxes = {d["nets"][0]: name for name, d in devices.items() if d["model"] == "isolbox"}
    outputs = ["if_p", "if_n"]
    if not set(outputs) == set(followers) == set(sinks) == set(boxes):
        raise SystemExit("draw.py: the IF buffer needs a follower, a sink and an isolbox on each of if_p and if_n")
    for out, name in followers.items():
        _, _, source, bulk = devices[name]["nets"]
        if bulk != source:
            raise SystemExit(f"draw.py: {name} must have its p-well on its source")
        if devices[boxes[out]]["nets"][1:] != ["vdd", "vss"]:
            raise SystemExit(f"draw.py: {boxes[out]} must have its NWell on vdd and its substrate on vss")
    for group in (followers, sinks, boxes):
        if len({(devices[name]["w"], devices[name]["l"], devices[name].get("ng")) for name in group.values()}) != 1:
            raise SystemExit(f"draw.py: {' and '.join(sorted(group.values()))} must be alike, for a matched pair")
    inputs = {out: devices[followers[out]]["nets"][1] for out in outputs}
    facing = neighbour_ports("squaring_stage", ["out_p", "out_n"])
    port_level = {"if_p": facing["out_p"], "if_n": facing["out_n"]}
    follower = devices[followers["if_p"]]

    # PLAN
    # matching: the followers mirrored about the centre line, each in its
    # own box, the gate bars facing the centre line and the drains outward
    wf = follower["w"] / follower["ng"]
    bar_h = strap_width("Metal1", FOLLOWER_MA)
    vdd_w = strap_width("Metal3", 2 * FOLLOWER_MA, 1.0)
    half_gap = ISO_RING + 0.5
    needed_h = ISO_MARGIN + TIE + TIE_GAP + 0.84 + wf + 0.25 + bar_h + ISO_MARGIN
    needed_w = ISO_MARGIN + follower["ng"] * (follower["l"] + 0.38) + 0.30 + ISO_MARGIN
    box = devices[boxes["if_p"]]
    inner_w, inner_h = box["l"] - 2 * ISO_RING, box["w"] - 2 * ISO_RING
    if inner_w < needed_w - 1e-6 or inner_h < needed_h - 1e-6:
        raise SystemExit(f"draw.py: a follower needs an isolbox of at least l={needed_w + 2 * ISO_RING:.2f}u "
                         f"w={needed_h + 2 * ISO_RING:.2f}u")
    slot_x = snap((inner_w - (needed_w - 2 * ISO_MARGIN)) / 2)
    vdd_x = snap(-ISO_RING - 1.0 - vdd_w / 2)
    jog_x = snap(vdd_x - vdd_w / 2 - 1.2)
    west = jog_x - 1.2 - TIE
    exit_x = inner_w + ISO_RING + 1.2
    column_x = {"if_p": exit_x + 1.8, "if_n": exit_x + 3.6}
    east = column_x["if_n"] + 1.2 + TIE

    # FOLLOWERS
    plates = {}
    drain_levels = {}
    for out, sign in (("if_p", 1), ("if_n", -1)):
        y1 = half_gap if sign > 0 else -half_gap - inner_h
        y2 = y1 + inner_h
        sheet.pcell("isolbox", {"l": f"{inner_w + 2 * ISO_RING:.4f}u", "w": f"{inner_h + 2 * ISO_RING:.4f}u",
                                "cont_ring": "O"}, 0.0, y1)

        # p-well tie beside the gate bar, on the follower's source
        near = y1 if sign > 0 else y2
        tie = sorted((near + sign * ISO_MARGIN, near + sign * (ISO_MARGIN + TIE)))
        sheet.tie(ISO_MARGIN, tie[0], inner_w - ISO_MARGIN, tie[1])
        if sign > 0:
            slot_y = tie[1] + TIE_GAP + 0.84
        else:
            slot_y = tie[0] - TIE_GAP - 0.84 - wf
        slot = Slot(sheet, slot_x, slot_y, wf, follower["l"], follower["ng"], gate_up=sign < 0)

        # gate: the input's Metal2 track runs along the gate bar
        slot.gate_bar()
        edge = slot.y if sign > 0 else slot.top_y
        gate_y = edge - sign * 0.51
        track(sheet, "Metal2", jog_x, slot.x + slot.width - 0.5, gate_y, GATE_TRACK)
        sheet.via_field("Via1", slot.x + 0.5, gate_y - GATE_TRACK / 2, slot.x + slot.width - 0.5, gate_y + GATE_TRACK / 2)
        level = port_level[out]
        sheet.box("Metal2", jog_x - GATE_TRACK / 2, min(level, gate_y), jog_x + GATE_TRACK / 2, max(level, gate_y))
        track(sheet, "Metal2", west + 0.15, jog_x, level, GATE_TRACK)
        sheet.pin("Metal2", west, level - GATE_TRACK / 2, west + 0.5, level + GATE_TRACK / 2)
        sheet.label("Metal2", inputs[out], west + 0.1, level)

        # drains: the outer bar runs west over the ring to the vdd vertical
        slot.drain_bar(slot.drains, [vdd_x - vdd_w / 2 + 0.105], bar_h)
        bar = sorted((slot.bar_outer - sign * bar_h, slot.bar_outer))
        drain_levels[out] = (bar[0] + bar[1]) / 2
        sheet.box("Metal2", vdd_x - vdd_w / 2, bar[0], vdd_x + vdd_w / 2, bar[1])
        sheet.via_field("Via1", vdd_x - vdd_w / 2, bar[0], vdd_x + vdd_w / 2, bar[1], cuts_for(FOLLOWER_MA))
        sheet.via_field("Via2", vdd_x - vdd_w / 2, bar[0], vdd_x + vdd_w / 2, bar[1], cuts_for(FOLLOWER_MA))

        # sources: Metal2 strips, and a Metal3 plate over the slot and the tie
        slot.source_columns()
        for xc in slot.sources:
            sheet.box("Metal2", xc - 0.15, slot.y, xc + 0.15, slot.top_y)
            sheet.via_field("Via2", xc - 0.15, slot.y, xc + 0.15, slot.top_y)
        sheet.box("Metal2", ISO_MARGIN, tie[0], inner_w - ISO_MARGIN, tie[1])
        for via in ("Via1", "Via2"):
            sheet.via_field(via, ISO_MARGIN, tie[0], inner_w - ISO_MARGIN, tie[1])
        plate = (slot.x, min(tie[0], slot.y), exit_x, max(tie[1], slot.top_y))
        sheet.box("Metal3", *plate)
        plates[out] = plate

    # vdd vertical from the lower drain bar to the rail
    top = snap(half_gap + inner_h + ISO_RING + 1.0)
    sheet.box("Metal3", vdd_x - vdd_w / 2, drain_levels["if_n"] - bar_h / 2, vdd_x + vdd_w / 2, top + TIE)

    # SINKS
    # matching: M33 and M34 as A B B A in one row, a shorted dummy at each
    # end, in a tie ring of their own
    order = [sinks["if_p"], sinks["if_n"], sinks["if_n"], sinks["if_p"]]
    count = {sinks["if_p"]: 2, sinks["if_n"]: 2}
    sink = devices[sinks["if_p"]]
    sink_wf = sink["w"] / sink["ng"]
    sink_bar = strap_width("Metal1", FOLLOWER_MA / 2)
    track_h = strap_width("Metal2", FOLLOWER_MA, GATE_TRACK)
    row_w = row_width(devices, order, count)
    low_box = -half_gap - inner_h - ISO_RING
    track_levels = {"if_n": snap(low_box - 1.0 - track_h / 2)}
    track_levels["if_p"] = snap(track_levels["if_n"] - track_h - WIDE_SPACE - 0.2)
    sink_top = track_levels["if_p"] - track_h / 2 - 0.4 - sink_bar - 0.25
    sink_y = snap(sink_top - sink_wf)
    bottom = snap(sink_y - 0.5 - 0.6 - TIE)
    sink_right = column_x["if_p"] - 1.0
    sink_x = sink_right - TIE - TIE_GAP - row_w
    sink_left = sink_x - TIE_GAP - TIE
    slots, _ = draw_row(sheet, devices, order, count, sink_x, sink_y, False, sink_left + TIE / 2,
                        sink_right - TIE / 2)
    for x in (sink_left, sink_right - TIE):
        sheet.tie(x, bottom, x + TIE, sink_top + sink_bar + 0.25)
    bars = [slot.gate_bar() for slot in slots]
    gate_y = slots[0].gate_mid()
    sheet.box("Metal1", bars[0][0], gate_y - 0.1, bars[-1][1], gate_y + 0.1)
    sheet.pin("Metal1", bars[0][0], gate_y - 0.1, bars[0][0] + 0.5, gate_y + 0.1)
    sheet.label("Metal1", "nbias", bars[0][0] + 0.1, gate_y)

    landing_w = landing_width(FOLLOWER_MA / 2, track_h)
    reach = {out: [] for out in outputs}
    for slot in slots:
        out = devices[slot.name]["nets"][0]
        spot = slot.drains[len(slot.drains) // 2 - 1 if out == "if_p" else len(slot.drains) // 2]
        strip = strap_width("Metal1", FOLLOWER_MA / 2 / len(slot.drains), 0.16)
        slot.drain_bar(slot.drains, [spot - landing_w / 2 + 0.105, spot + landing_w / 2 - 0.105], sink_bar, strip)
        landing(sheet, spot, landing_w, slot.bar_outer, track_levels[out], track_h, FOLLOWER_MA / 2)
        reach[out].append(spot)
        slot.source_columns()
        for xc in slot.sources:
            sheet.box("Metal2", xc - 0.15, bottom, xc + 0.15, slot.top_y)

    # OUTPUTS
    # each plate leaves east on Metal3 to its port, and a Metal4 column takes
    # it down to its sinks' track
    strap_w = 1.0
    for out in outputs:
        plate = plates[out]
        middle = (plate[1] + plate[3]) / 2
        sheet.box("Metal3", exit_x - 0.5, middle - strap_w / 2, east, middle + strap_w / 2)
        sheet.pin("Metal3", east - 0.5, middle - strap_w / 2, east, middle + strap_w / 2)
        sheet.label("Metal3", out, east - 0.1, middle)
        x, level = column_x[out], track_levels[out]
        sheet.box("Metal2", min(reach[out]) - landing_w / 2, level - track_h / 2, x + 0.5, level + track_h / 2)
        stack(sheet, x, level, "Metal2", "Metal4", along="y")
        stack(sheet, x, middle, "Metal3", "Metal4", along="y")
        sheet.box("Metal4", x - 0.4, level, x + 0.4, middle)

    # SUBSTRATE TIES AND RAILS
    # a ring around the cell, with the vss rail over its south side and the
    # vdd rail over its north side
    sheet.tie(west, bottom, east, bottom + TIE)
    sheet.tie(west, top, east, top + TIE)
    for x in (west, east - TIE):
        sheet.tie(x, bottom, x + TIE, top + TIE)
    rails = {"vss": (bottom, bottom + RAIL), "vdd": (top + TIE - 0.2, top + TIE - 0.2 + RAIL)}
    rails_across(sheet, west, east, rails, labelled=True)
    sheet.via_field("Via1", west, bottom, east, bottom + TIE)

    finish(sheet, cell)


# BIAS CELL
# Currents at ff_hot from an operating point of the cell on its own supplies
# (layout/currents.toml): the largest branch, MP1 into MREF, and the
# whole cell. Every strap is drawn for one of them.
BIAS_BRANCH_MA = 0.068
BIAS_SUPPLY_MA = 0.270

TRACK = 0.30          # Metal2, one track for each net of a channel
TRACK_PITCH = 0.70
TRACK_CLEAR = 0.60    # diffusion or resistor poly to the first track, the last track to a tie
GATE_CLEAR = 1.40     # diffusion to the first track beyond a gate bar
BUS = 0.30            # Metal4 line of the bus column
BUS_PITCH = 0.80
BUS_PAD = 0.40        # Metal3 between a track and its bus, square for the Mn.d area
NWELL_OVER = 0.30     # NWell beyond an ntap strip (NW.e)
WELL_GAP = 1.00       # NWell to the ptap ring below it
GROUP_GAP = 1.00      # mirror row to the pMOS devices beside it
PSD_OVER = (0.18, 0.30)  # pSD beyond a pMOS diffusion, as the PCell draws it

# matching: the mirror in unit fingers, MP1 to MP3 mirrored about the row's
# centre and the single fingers of the replica sources MP4 and MP5 in the middle
BIAS_MIRROR = ["MP1", "MP2", "MP3", "MP4", "MP5", "MP3", "MP2", "MP1"]
BIAS_MIRROR_SIDE = ["MS2", "MI1", "MU1"]
# matching: MK in four slots of four fingers around the two of MREF, so that
# both centroids lie on the row's centre
BIAS_CORE = ["MK", "MK", "MREF", "MK", "MK"]
# each pd switch beside the device whose node it clears
BIAS_SECOND_ROW = ["MN", "MD2", "M1R", "MD3", "M2R", "MD4", "MS3", "MD5", "MS1", "MD1", "MI2"]
# matching: Rb between the two replicas in one row of upright bodies, so that
# a gradient along the row moves both replicas about Rb alike
BIAS_RESISTORS = ["R1R", "RB", "RS", "R2R"]
BIAS_OUTPUTS = ["vb1", "vb2", "nbias"]
BIAS_INPUT = "pd"


class MosSlot(Slot):
    """A Slot of either PCell, whose gate contacts also fit a single narrow finger."""

    def __init__(self, sheet, model, x, y, wf, l, nf, gate_up):
        super().__init__(sheet, x, y, wf, l, nf, gate_up, model)
        self.name = None
        self.nets = None

    def gate_bar(self):
        if self.nf > 1:
            return super().gate_bar()
        sheet, sign = self.sheet, 1 if self.gate_up else -1
        edge = self.top_y if self.gate_up else self.y
        half = max(self.l, 0.30) / 2
        sheet.box("GatPoly", self.centre - half, edge + sign * 0.14, self.centre + half, edge + sign * 0.84)
        for low in (0.26, 0.60):
            sheet.box("Cont", self.centre - 0.08, edge + sign * low, self.centre + 0.08, edge + sign * (low + 0.16))
        sheet.box("Metal1", self.centre - 0.13, edge + sign * 0.24, self.centre + 0.13, edge + sign * 0.78)
        return self.centre - 0.13, self.centre + 0.13

    def sd_edge(self):
        return self.y if self.gate_up else self.top_y

    def terminals(self):
        """(x, net) of every source and drain strip."""
        drain, _, source, _ = self.nets
        return [(x, source if k % 2 == 0 else drain) for k, x in enumerate(self.strips)]


def mos_row(sheet, devices, names, model, x, line, sd_up, dummies):
    """Slots of names from x eastward with their source and drain edge on line; with dummies, a
    shorted dummy of two fingers like the first device at each end."""
    count = {name: names.count(name) for name in names}
    for name, slots in count.items():
        if devices[name]["ng"] % slots:
            raise SystemExit(f"draw.py: {name} has ng={devices[name]['ng']}, which does not split into {slots} slots")
    first = devices[names[0]]
    entries = ([None] if dummies else []) + list(names) + ([None] if dummies else [])
    slots = []
    for name in entries:
        device = first if name is None else devices[name]
        nf = 2 if name is None else device["ng"] // count[name]
        wf = device["w"] / device["ng"]
        slot = MosSlot(sheet, model, x, line - snap(wf) if sd_up else line, wf, device["l"], nf, not sd_up)
        if abs(slot.sd_edge() - line) > 1e-6:
            raise SystemExit(f"draw.py: {name} does not line up with its row")
        slot.name = name
        slot.nets = [first["nets"][3]] * 4 if name is None else device["nets"]
        slots.append(slot)
        x += slot.width + SLOT_GAP
    return slots, x - SLOT_GAP


def mos_nets(devices, names):
    """Nets on the source and drain side and on the gate side of a row."""
    sd = [net for name in names for net in (devices[name]["nets"][0], devices[name]["nets"][2])]
    return sd, [devices[name]["nets"][1] for name in names]


def channel(nets, tie_net, facing_tie):
    """Nets that need a track, the busiest first; the tie's own net runs on into the tie beyond."""
    kept = [net for net in nets if not (facing_tie and net == tie_net)]
    return sorted(set(kept), key=lambda net: (-kept.count(net), net))


def levels(nets, start, sign):
    return {net: snap(start + sign * k * TRACK_PITCH) for k, net in enumerate(nets)}


def beyond(levels_of, floor):
    return max(list(levels_of.values()) + [floor])


def riser(sheet, x, y_from, y_to, width):
    """Metal1 from a terminal at y_from to a track at y_to, with a Via1 there."""
    over = VIA / 2 + ENCLOSURE
    low, high = (y_to - over, y_from) if y_to < y_from else (y_from, y_to + over)
    sheet.box("Metal1", x - width / 2, low, x + width / 2, high)
    sheet.box("Via1", x - VIA / 2, y_to - VIA / 2, x + VIA / 2, y_to + VIA / 2)


def bus_via(sheet, x, y):
    """A track at y onto the bus at x: Via2, a Metal3 pad and Via3."""
    for cut in ("Via2", "Via3"):
        sheet.box(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    sheet.box("Metal3", x - BUS_PAD / 2, y - BUS_PAD / 2, x + BUS_PAD / 2, y + BUS_PAD / 2)


def ntap_strips(sheet, boxes):
    """ntap strips with contacts on the ptap ties' grid; the NWell is drawn apart."""
    strips = db.Region()
    for box in boxes:
        strips.insert(db.Box(*(round(snap(v) * 1000) for v in box)))
    strips.merge()
    sheet.tap_contacts(strips)
    for layer in ("Activ", "Metal1"):
        sheet.top.shapes(sheet.layers[layer]).insert(strips)


def bias():
    cell = "bias"
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    pmos_names = BIAS_MIRROR + BIAS_MIRROR_SIDE
    nmos_names = BIAS_CORE + BIAS_SECOND_ROW
    caps = [name for name, device in devices.items() if device["model"] == "cap_cmim"]
    segments = [key for name in BIAS_RESISTORS for key in devices
                 if key == name or re.fullmatch(re.escape(name) + r"[A-Z]", key)]
    missing = set(devices) - set(pmos_names + nmos_names + segments + caps)
    if missing:
        raise SystemExit(f"draw.py: the bias cell has no place for {', '.join(sorted(missing))}")
    vdd = devices[BIAS_MIRROR[0]]["nets"][3]
    vss = devices[BIAS_CORE[0]]["nets"][3]
    for name in pmos_names + nmos_names:
        pmos = name in pmos_names
        if devices[name]["model"] != ("sg13_lv_pmos" if pmos else "sg13_lv_nmos") or \
                devices[name]["nets"][3] != (vdd if pmos else vss):
            raise SystemExit(f"draw.py: {name} must be an sg13_lv {'pMOS on vdd' if pmos else 'nMOS on vss'}")
    if sorted(devices[name]["nets"][0] for name in caps) != sorted(BIAS_OUTPUTS[:2]) or \
            any(devices[name]["nets"][1] != vss for name in caps):
        raise SystemExit("draw.py: the bias capacitors must hold vb1 and vb2 against vss")
    caps.sort(key=lambda name: BIAS_OUTPUTS.index(devices[name]["nets"][0]))
    riser_w = strap_width("Metal1", BIAS_BRANCH_MA)
    track_w = strap_width("Metal2", BIAS_BRANCH_MA, TRACK)
    bus_w = strap_width("Metal4", BIAS_BRANCH_MA, BUS)
    if cuts_for(BIAS_BRANCH_MA) > 1 or strap_width("Metal1", BIAS_SUPPLY_MA) > TIE:
        raise SystemExit("draw.py: the bias cell's currents need more than its single cuts and tie strips")

    # RESISTOR PLAN
    # A net that only joins resistors takes the lower channel, any other the
    # upper one, and vss the side that is left. A resistor that the schematic
    # splits into segments is one PCell of serial segments; the dummies are
    # one segment as tall as the row.
    elsewhere = {net for name, device in devices.items() if name not in segments for net in device["nets"]}
    resistors = {}
    for name in BIAS_RESISTORS:
        device = load_device(devices, name)
        rank = {net: 1 if net == vss else 2 if net in elsewhere else 0 for net in device["nets"][:2]}
        upper, lower = sorted(device["nets"][:2], key=lambda net: -rank[net])
        resistors[name] = {"device": device, "outline": resistor_outline(device), "upper": upper, "lower": lower}
    res_height = max(r["outline"][1].height() for r in resistors.values())
    first = resistors[BIAS_RESISTORS[0]]
    heads_h = first["outline"][1].height() - first["device"]["l"] / first["device"]["segments"]
    dummy = {"model": first["device"]["model"], "w": first["device"]["w"], "l": snap(res_height - heads_h),
             "b": first["device"].get("b", 0)}
    dummy_outline = resistor_outline(dummy)

    # CHANNELS
    # a channel of tracks on either side of every row
    p_sd, p_gates = mos_nets(devices, pmos_names)
    core_sd, core_gates = mos_nets(devices, BIAS_CORE)
    second_sd, second_gates = mos_nets(devices, BIAS_SECOND_ROW)
    nets = {
        "p_sd": channel(p_sd, vdd, True),
        "p_gate": channel(p_gates, vdd, True),
        "core_sd": channel(core_sd, vss, True),
        "core_gate": channel(core_gates, vss, False),
        "second_gate": channel(second_gates, vss, False),
        "second_sd": channel(second_sd, vss, True),
        "res_upper": channel([r["upper"] for r in resistors.values()], vss, True),
        "res_lower": channel([r["lower"] for r in resistors.values()], vss, True),
    }

    # VERTICAL PLAN, BOTTOM UP
    # resistors over the vss rail, the second row with its gates up, the core
    # row with its gates down, and the pMOS row under the vdd rail with its
    # gates down; the busiest track lies nearest its row
    south = 0.0
    tracks = {"res_lower": levels(nets["res_lower"][::-1], south + RAIL + 0.5, 1)}
    res_bottom = max(beyond(tracks["res_lower"], south) + TRACK_CLEAR, south + TIE + RES_GAP)
    res_top = snap(res_bottom + res_height)
    tracks["res_upper"] = levels(nets["res_upper"], res_top + TRACK_CLEAR, 1)
    middle = snap(beyond(tracks["res_upper"], res_top + RES_GAP - TRACK_CLEAR) + TRACK_CLEAR)
    tracks["second_sd"] = levels(nets["second_sd"][::-1], middle + TIE + TRACK_CLEAR, 1)
    second_line = snap(beyond(tracks["second_sd"], middle + TIE) + TRACK_CLEAR)
    second_top = second_line + max(snap(devices[name]["w"] / devices[name]["ng"]) for name in BIAS_SECOND_ROW)
    tracks["second_gate"] = levels(nets["second_gate"], second_top + GATE_CLEAR, 1)
    tracks["core_gate"] = levels(nets["core_gate"][::-1], beyond(tracks["second_gate"], second_top) + TRACK_PITCH, 1)
    core_wf = snap(devices[BIAS_CORE[0]]["w"] / devices[BIAS_CORE[0]]["ng"])
    core_line = snap(beyond(tracks["core_gate"], second_top) + GATE_CLEAR + core_wf)
    tracks["core_sd"] = levels(nets["core_sd"], core_line + TRACK_CLEAR, 1)
    core_tie = snap(beyond(tracks["core_sd"], core_line) + TRACK_CLEAR)
    well_bottom = core_tie + TIE + WELL_GAP
    p_tie = well_bottom + NWELL_OVER
    tracks["p_gate"] = levels(nets["p_gate"][::-1], p_tie + TIE + TRACK_CLEAR, 1)
    p_wf = max(snap(devices[name]["w"] / devices[name]["ng"]) for name in pmos_names)
    p_line = snap(beyond(tracks["p_gate"], p_tie + TIE) + GATE_CLEAR + p_wf)
    tracks["p_sd"] = levels(nets["p_sd"], p_line + TRACK_CLEAR, 1)
    p_top_tie = snap(beyond(tracks["p_sd"], p_line) + TRACK_CLEAR)
    north = p_top_tie + TIE + NWELL_OVER
    rails = {vss: (south, south + RAIL), vdd: (north - RAIL, north)}

    # BUS COLUMN
    # Every net with tracks in two channels, and every port, runs on its own
    # Metal4 line west of the devices. The outputs leave through the north
    # edge between vss lines, which also take any vss track, and pd enters
    # at the south edge.
    appear = {}
    for key, names in nets.items():
        for net in names:
            appear.setdefault(net, []).append(key)
    for net in BIAS_OUTPUTS + [BIAS_INPUT]:
        if net not in appear:
            raise SystemExit(f"draw.py: the bias cell's port {net} reaches no device")
    column = [vss]
    for net in BIAS_OUTPUTS:
        column += [net, vss]
    column.append(BIAS_INPUT)
    column += sorted(net for net, keys in appear.items() if len(keys) > 1 and net not in column)
    if vdd in appear:
        column.append(vdd)

    # HORIZONTAL PLAN
    # the capacitor column at the west edge, then the bus column and the rows
    side, _ = mim_size(devices, caps, square=True)
    plate = side + 2 * MIM_RING
    west = 0.0
    plate_east = west + plate
    bus_x = {}
    shields = []
    for k, net in enumerate(column):
        bus_x[net] = snap(plate_east + 0.35 + k * BUS_PITCH)
        if net == vss:
            shields.append(bus_x[net])
    bus_x[vss] = shields[-1]
    ring_west = snap(max(bus_x.values()) + BUS_PITCH)
    row_x = ring_west + TIE + TIE_GAP

    # TRANSISTOR ROWS
    # matching: a shorted dummy at each end of the mirror and of the core row
    mirror, mirror_end = mos_row(sheet, devices, BIAS_MIRROR, "pmos", row_x, p_line, True, True)
    mirror_side, side_end = mos_row(sheet, devices, BIAS_MIRROR_SIDE, "pmos", mirror_end + GROUP_GAP, p_line,
                                    True, False)
    core, core_end = mos_row(sheet, devices, BIAS_CORE, "nmos", row_x, core_line, True, True)
    second, second_end = mos_row(sheet, devices, BIAS_SECOND_ROW, "nmos", row_x, second_line, False, False)

    # one pSD over each pMOS group, whose slots' own would lie closer than pSD.b
    for slots in (mirror, mirror_side):
        low = min(slot.y for slot in slots)
        sheet.box("pSD", slots[0].x - PSD_OVER[0], low - PSD_OVER[1],
                  slots[-1].x + slots[-1].width + PSD_OVER[0], p_line + PSD_OVER[1])

    # RESISTOR ROW
    # matching: a dummy segment at each end, shorted to the ring; every upper head on one line
    x = ring_west + TIE + RES_GAP
    spots = []
    for name in [None] + BIAS_RESISTORS + [None]:
        params, body, low, high = dummy_outline if name is None else resistors[name]["outline"]
        spots.append((name, params, x - body.left, res_top - body.top, low, high))
        x += body.width() + RES_GAP
    ring_east = snap(max(side_end, core_end, second_end, x - RES_GAP) + TIE_GAP)
    east = ring_east + TIE
    heads = {}
    for k, (name, params, x, y, low, high) in enumerate(spots):
        if name is None:
            toward = ring_west + TIE / 2 if k == 0 else ring_east + TIE / 2
            shorted_dummy(sheet, params, dummy["model"], x, y, 0, ("x", toward))
            continue
        sheet.pcell(resistors[name]["device"]["model"], params, x, y)
        heads[name] = (x + low.center().x, y + low.center().y), (x + high.center().x, y + high.center().y)

    # SUBSTRATE TIES
    # one ptap ring around the nMOS rows and the resistor row with a strip
    # between them, and an ntap ring in one NWell around the pMOS row
    ties = {"south": (south, south + TIE), "middle": (middle, middle + TIE), "core": (core_tie, core_tie + TIE),
            "p_bottom": (p_tie, p_tie + TIE), "p_top": (p_top_tie, p_top_tie + TIE)}
    for key in ("south", "middle", "core"):
        sheet.tie(ring_west, ties[key][0], east, ties[key][1])
    for x in (ring_west, ring_east):
        sheet.tie(x, south, x + TIE, core_tie + TIE)
    ntap_strips(sheet, [(ring_west, p_tie, east, p_tie + TIE), (ring_west, p_top_tie, east, p_top_tie + TIE),
                        (ring_west, p_tie, ring_west + TIE, p_top_tie + TIE), (ring_east, p_tie, east, p_top_tie + TIE)])
    sheet.box("NWell", ring_west - NWELL_OVER, well_bottom, east + NWELL_OVER, north)

    # SUPPLY RAILS
    # Metal2 and Metal3 over the outer strips, the cell's full width
    edge = east + NWELL_OVER
    rails_across(sheet, west, edge, rails, labelled=True)
    for (y1, y2), (r1, r2) in ((ties["south"], rails[vss]), (ties["p_top"], rails[vdd])):
        sheet.via_field("Via1", ring_west, max(y1, r1), east, min(y2, r2), cuts_for(BIAS_SUPPLY_MA))

    # TERMINALS
    # Every source, drain, gate and head reaches its net's track through a
    # Metal1 riser and a Via1, or runs on into the tie beyond when that is
    # its own net.
    feeds = {key: {} for key in nets}

    def land(key, x, y_from, net, tie):
        if tie is not None and net == tie[0]:
            middle_y = sum(ties[tie[1]]) / 2
            sheet.box("Metal1", x - riser_w / 2, min(y_from, middle_y), x + riser_w / 2, max(y_from, middle_y))
            return
        riser(sheet, x, y_from, tracks[key][net], riser_w)
        feeds[key].setdefault(net, []).append(x)

    rows = ((mirror + mirror_side, "p_sd", "p_gate", (vdd, "p_top"), (vdd, "p_bottom")),
            (core, "core_sd", "core_gate", (vss, "core"), None),
            (second, "second_sd", "second_gate", (vss, "middle"), None))
    for slots, sd_key, gate_key, sd_tie, gate_tie in rows:
        for k, slot in enumerate(slots):
            bar = slot.gate_bar()
            for x, net in slot.terminals():
                land(sd_key, x, slot.sd_edge(), net, sd_tie)
            if slot.name is None and gate_tie is None:
                # a dummy's gate along the row to the tie at the row's end
                toward = ring_west + TIE / 2 if k == 0 else ring_east + TIE / 2
                mid = slot.gate_mid()
                sheet.box("Metal1", toward, mid - 0.1, bar[0] if k == 0 else bar[1], mid + 0.1)
                continue
            land(gate_key, slot.centre, slot.gate_edge(), slot.nets[1], gate_tie)
    for name, (low, high) in heads.items():
        land("res_upper", *high, resistors[name]["upper"], (vss, "middle"))
        land("res_lower", *low, resistors[name]["lower"], (vss, "south"))

    # TRACKS
    spans = {}
    for key, levels_of in tracks.items():
        for net, y in levels_of.items():
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
            xs = feeds[key][net] + ([bus_x[net]] if net in bus_x else [])
            track(sheet, "Metal2", min(xs), max(xs), y, track_w)
            if net in bus_x:
                bus_via(sheet, bus_x[net], y)

    # Labels for the current rule; a net that only joins resistors stays
    # unlabelled, as the rule takes it for a bridge inside one resistor.
    labelled = set(BIAS_OUTPUTS + [BIAS_INPUT, vss, vdd])
    for key, levels_of in tracks.items():
        for net, y in levels_of.items():
            if net not in labelled and net in elsewhere:
                labelled.add(net)
                sheet.label("Metal2", net, min(feeds[key][net]), y)

    # CAPACITORS
    # The two MIMs stand in a column at the west edge, their Metal5 bottom
    # plates joined and stacked down to the vss rail. Each top plate reaches
    # its output's line over a TopMetal1 tab.
    tab = stack_pad("TopMetal1", "y")
    for k, name in enumerate(reversed(caps)):
        _, top = mim(sheet, devices[name], west + MIM_RING, south + k * plate + MIM_RING)
        net = devices[name]["nets"][0]
        x, y = bus_x[net], snap((top[1] + top[3]) / 2)
        if plate_east + PLATE_GAP > x - stack_pad("Metal5", "y")[0]:
            raise SystemExit("draw.py: the tab of a bias capacitor lands too near its plate")
        stack(sheet, x, y, "Metal4", "TopMetal1", along="y")
        sheet.box("TopMetal1", top[2] - 0.5, y - tab[1], x + tab[0], y + tab[1])
        spans[net] = (min(spans[net][0], y), max(spans[net][1], y))
    for x in (west + 2.0, west + plate / 2, plate_east - 2.0):
        stack(sheet, x, sum(rails[vss]) / 2, "Metal3", "Metal5")

    # BUS LINES
    for x in shields:
        sheet.box("Metal4", x - bus_w / 2, south, x + bus_w / 2, north)
        sheet.via_field("Via3", x - bus_w / 2, rails[vss][0], x + bus_w / 2, rails[vss][1])
    for net in column:
        if net == vss:
            continue
        x = bus_x[net]
        low, high = spans[net][0] - BUS_PAD / 2, spans[net][1] + BUS_PAD / 2
        if net in BIAS_OUTPUTS or net == vdd:
            high = north
        if net == BIAS_INPUT:
            low = south
        sheet.box("Metal4", x - bus_w / 2, low, x + bus_w / 2, high)
        if net == vdd:
            sheet.via_field("Via3", x - bus_w / 2, rails[vdd][0], x + bus_w / 2, rails[vdd][1])
        elif net in BIAS_OUTPUTS or net == BIAS_INPUT:
            y1, y2 = (north - 0.5, north) if net in BIAS_OUTPUTS else (south, south + 0.5)
            sheet.pin("Metal4", x - bus_w / 2, y1, x + bus_w / 2, y2)
            sheet.label("Metal4", net, x, (y1 + y2) / 2)

    finish(sheet, cell)


# CELLS
# Supply current of each stage at ff_hot, on its own supply (bench/stage_dc.sp):
# every strap is drawn from it.
SUMMING_MA = 3.66
SQUARING_MA = 0.533
FOLLOWER_MA = 0.284  # each follower and its sink, half of the IF buffer's 0.568 mA

# Gate tracks of the summing stage's upper and lower rows, nearest the row
# first. Of all 576 pairs of orders, extracted one row at a time by
# layout/track_orders.py, this pair puts as much y_p as y_n beside each RF
# track (D = C(x_p,y_p) - C(x_p,y_n) - C(x_n,y_p) + C(x_n,y_n) = 0.03 fF)
# with the least RF-to-LO coupling in all (4.8 fF), so that the LO reaches
# the RF pins in common mode. The RF tracks lie nearest the upper row and
# farthest from the lower one.
SUMMING_TRACKS = (["x_n", "x_p", "y_n", "y_p"], ["y_n", "y_p", "x_n", "x_p"])


def summing_stage():
    # matching: A B C D halves mirrored between the rows; C1 D2 and D1 C2 share drains
    row_1 = ["M11", "M13", "M15", "M18", "M17", "M16", "M14", "M12"]
    # matching: tails A B C D over D C B A
    tails = (["MTA", "MTB", "MTC", "MTD"], ["MTD", "MTC", "MTB", "MTA"])
    # matching: pair loads adjacent, stage-1 sum pair nearest the array
    loads = ["R1A", "R1B", "R1C", "R1D"]
    # LO against RF: the verticals and ports keep the RF pair and the LO pair
    # apart, with one more pitch between them; the rows' track orders are
    # SUMMING_TRACKS.
    draw_stage("summing_stage", (row_1, row_1[::-1]), tails, loads,
               channel_order=["s1_p", "d1_p", "d1_n", "s1_n"], drain_ports=["s1_p", "s1_n", "d1_p", "d1_n"],
               gate_order=["x_p", "x_n", "y_n", "y_p"], track_orders=SUMMING_TRACKS, group_gap=GATE_PITCH,
               port_order=["x_p", "x_n", "y_n", "y_p"], stage_ma=SUMMING_MA)


def squaring_stage():
    # matching: cross-coupled quad, M21 and M22 on one diagonal, M23 and M24 on the other
    rows = (["M21", "M23"], ["M24", "M22"])
    draw_stage("squaring_stage", rows, (["MT2"], ["MT2"]), ["R2P", "R2N"],
               channel_order=["out_p", "out_n"], drain_ports=["out_p", "out_n"],
               gate_order=["sum_p", "dif_p", "dif_n", "sum_n"],
               port_order=["sum_p", "sum_n", "dif_p", "dif_n"], stage_ma=SQUARING_MA)


# The passive blocks face the stages, so they are drawn after them.
BLOCKS = {"summing_stage": summing_stage, "squaring_stage": squaring_stage,
          "input_port": input_port, "interstage": interstage,
          "if_buffer": if_buffer, "bias": bias}

if __name__ == "__main__":
    for name in sys.argv[1:] or list(BLOCKS):
        if name not in BLOCKS:
            raise SystemExit(f"draw.py: no cell {name}; cells are {' '.join(BLOCKS)}")
        BLOCKS[name]()
