import fcntl
import math
import os
import re
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes and removes files of fixed names in the
# temporary folder while it loads, so two layout runs at once (the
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
GATE_TRACK = 0.40    # Metal2, the least signal track
STAGE_TRACK = 0.50   # a stage's Metal2 gate tracks; no DC, but each port reaches its devices within
GATE_VERTICAL = 0.80 # 5 ohm, so tracks, verticals and pads are sized for resistance
PORT_TRACK = 1.00    # Metal2 from the last load to a drain port
LANDING_CUTS = 4     # Via1 cuts of a drain landing, however little DC it carries
PAD = (1.12, 1.74)   # a pad that holds three by four cuts
CUT_OHM = 9.0        # a Via1 to Via4 cut, Magic's figure
PAD_OHM = 0.75       # a signal pad between two metals
JOG_START = 1.9      # from the last load's landing to the first drain jog, clear of its wide piece
JOG_PAD = (1.12, 1.26)  # three by three, where a drain track jogs east of the loads
JOG_OHM = 1.0
JOG_TALL = (1.12, 2.22) # three by five, where a jog spans two channel pitches
JOG_TALL_OHM = 0.6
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
        raise SystemExit(f"layout: no devices of {cell} in {path}")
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
            raise SystemExit(f"layout: {layer} field of {x2 - x1:.3f} x {y2 - y1:.3f} um at ({x1:.2f}, {y1:.2f}) "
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
            raise SystemExit(f"layout: the kit has no PCell {name}")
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
        raise SystemExit(f"layout: no load {name}")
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
        raise SystemExit("layout: a folded load needs an odd number of segments")
    params = {"w": f"{device['w']:.4f}u", "l": f"{device['l'] / segments:.4f}u", "b": str(device.get("b", 0))}
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=f"{SEGMENT_GAP}u")
    scratch = db.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    cell = scratch.create_cell(device["model"], "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"layout: the kit has no PCell {device['model']}")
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


def stub(sheet, x, y_from, y_to, toward, cuts=6, track_width=STAGE_TRACK):
    """Metal1 from a gate bar at y_from to a Metal2 gate track at y_to, with cuts side by side in two
    rows; toward (up if positive) is the side of the track that holds the second row."""
    width = field_span(cuts, 0)
    low, high = sorted((y_from, y_to))
    sheet.box("Metal1", x - STUB / 2, low, x + STUB / 2, high)
    # two rows of cuts, the second beyond the track on the side of toward
    height = field_span(2, 1)
    near = y_to - math.copysign(track_width / 2, toward)
    box = (x - width / 2, near, x + width / 2, near + math.copysign(height, toward))
    for layer in ("Metal1", "Metal2"):
        sheet.box(layer, *box)
    sheet.via_field("Via1", *box, 2 * cuts)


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


def cuts_for_ohm(ohm):
    return math.ceil(CUT_OHM / ohm - 1e-9)


def pad2(sheet, x, y, pad=PAD, ohm=PAD_OHM):
    """Metal2 and Metal3 pad of Via2 cuts, where a signal track meets a vertical; a pad too small for
    ohm is a drawing error."""
    plate23(sheet, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2, cuts_for_ohm(ohm))


def track(sheet, layer, x1, x2, y, width):
    sheet.box(layer, x1 - 0.15, y - width / 2, x2 + 0.15, y + width / 2)


def landing(sheet, x, width, y_from, track_y, track_height, ma, least=1, toward=0.0):
    """Metal1 from a bar or head at y_from onto a Metal2 track, as wide as its current needs and
    widened to width where it meets the track, with the cuts for ma there, and at least least. Where
    the track is too narrow for least in one column, the landing runs on beyond its side toward (up
    if positive)."""
    stem = min(width, strap_width("Metal1", ma))
    height = landing_height(track_height, least)
    if toward > 0:
        y1 = track_y - track_height / 2
        y2 = y1 + height
    else:
        y2 = track_y + track_height / 2
        y1 = y2 - height
    sheet.box("Metal1", x - stem / 2, min(y_from, y1), x + stem / 2, max(y_from, y2))
    for layer in ("Metal1", "Metal2"):
        sheet.box(layer, x - width / 2, y1, x + width / 2, y2)
    sheet.via_field("Via1", x - width / 2, y1, x + width / 2, y2, max(least, cuts_for(ma)))


def landing_height(track_height, least=1):
    return max(track_height, field_span(least, 1) if least > 1 else 0.0)


def landing_width(ma, track_height, minimum=STRAP, least=1):
    """Metal1 width of a landing that carries ma onto a track of track_height."""
    rows = field_count(landing_height(track_height, least), 1)
    columns = math.ceil(max(least, cuts_for(ma)) / rows)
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
    """Port levels on the east edge.

    Two pairs that enclose each other in the channel (outer pair A, inner
    pair B, channel order A+ B+ B- A-) reach the ports A+ A- B+ B- one
    channel pitch below the channel's levels. Each half of a pair then jogs
    as far as the other: A by one pitch towards the centre, B by two pitches
    down, so that both halves carry the same wiring.
    """
    if drain_ports == channel_order:
        return dict(channel)
    outer, inner = channel_order[0::3], channel_order[1:3]
    if len(drain_ports) != 4 or drain_ports != outer + inner:
        raise SystemExit("layout: drain ports other than the track order need two pairs, the channel's outer "
                         "pair first")
    levels = sorted(channel.values(), reverse=True)
    pitch = levels[0] - levels[1]
    shifted = levels[1:] + [levels[-1] - pitch]
    return {net: snap(level) for net, level in zip(drain_ports, shifted)}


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
            raise SystemExit("layout: the drain jogs cannot be ordered")
    return order


# STAGE

def draw_stage(cell, rows, tails, loads, channel_order, drain_ports, gate_order, port_order, stage_ma,
               track_orders=None, group_gap=0.0, channel_min=0.30, deck_share=1.0, gate_track=STAGE_TRACK,
               gate_vertical=GATE_VERTICAL):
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
        raise SystemExit(f"layout: gate and port orders must hold the gate nets {sorted(gate_nets)}")
    # gate tracks of each row, nearest the row first
    if track_orders is None:
        track_orders = (gate_order, gate_order[::-1])
    gates_1 = [net for net in track_orders[0] if net in {pins(n)[1] for n in row_1}]
    gates_2 = [net for net in track_orders[1] if net in {pins(n)[1] for n in row_2}]
    if set(gates_1) != {pins(n)[1] for n in row_1} or set(gates_2) != {pins(n)[1] for n in row_2}:
        raise SystemExit("layout: each row's track order must hold every gate net of the row")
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
            raise SystemExit(f"layout: {name} has ng={ng}, which does not split into {slots} slots")
        if ng // slots % 2:
            print(f"layout: warning: {name} gets {ng // slots} fingers a slot, "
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
    # room east of the last load for the drain jogs, one a port
    jogs = 0 if drain_ports == channel_order else len(drain_ports)
    last_load_x = res_x + len(loads) * res_pitch - res_body.left + res_low.center().x
    pair_right = max(pair_right, snap(last_load_x + JOG_START + jogs * JOG_PITCH + TIE))
    tail_left = west
    tail_x = tail_left + TIE + TIE_GAP
    tail_right = tail_x + tail_w + TIE_GAP + TIE
    if tail_right > pair_right:
        raise SystemExit(f"layout: the tail rows ({tail_right - tail_left:.1f} um) are wider than the pair array "
                         f"and loads, so the drain ports would not lie on the east edge")
    east = pair_right

    # VERTICAL PLAN, BOTTOM UP
    tail_wf = devices[tail_1[0]]["w"] / devices[tail_1[0]]["ng"]
    wf = devices[row_1[0]]["w"] / devices[row_1[0]]["ng"]
    tail_bar_h = strap_width("Metal1", tail_slot_ma)                      # one tail slot's drain
    tail_track_h = max(strap_width("Metal3", stage_ma / len(tail_nets)), field_span(2, 1))  # a whole tail
    drain_bar_h = strap_width("Metal1", pair_slot_ma)                     # one pair slot's drain
    channel_h = strap_width("Metal2", load_ma, channel_min)              # a load's whole current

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
    top = snap(max(gate_tracks_1[-1] + PAD[1] / 2 + 0.3, res_y + res_high.bottom + head_pad + 0.6))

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
    landing_h = channel_h
    landing_w = landing_width(pair_slot_ma, landing_h, least=LANDING_CUTS)
    stem = strap_width("Metal1", pair_slot_ma)
    feeds = {net: [] for net in channel_order}
    drain_spots = []
    for slots, upper in ((slots_1, True), (slots_2, False)):
        for slot in slots:
            drain = pins(slot.name)[0]
            spot = slot.drains[0] if upper else slot.drains[-1]
            if len(slot.drains) == 1:
                spot += -0.26 if upper else 0.26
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
            k = nets.index(gate)
            # toward the next track away from the row, the farthest track toward the row
            toward = tracks[k + 1] - tracks[k] if k + 1 < len(tracks) else tracks[k - 1] - tracks[k] if k else \
                tracks[k] - slot.gate_edge()
            stub(sheet, slot.centre, slot.gate_edge(), tracks[k], toward, track_width=gate_track)
        for net, level in zip(nets, tracks):
            xs = [s.centre for s in slots if pins(s.name)[1] == net]
            track(sheet, "Metal2", gate_x[net], max(xs), level, gate_track)
            pad2(sheet, gate_x[net], level)

    # ports: each pair's halves side by side, the pairs apart, centred on the channel
    middle_y = (row_2_y + row_1_y + wf) / 2
    offsets = [k + k // 2 for k in range(len(port_order))]
    for net, offset in zip(port_order, offsets):
        level = snap(middle_y + (offsets[-1] / 2 - offset) * GATE_PITCH)
        track(sheet, "Metal2", west + 0.15, gate_x[net], level, gate_track)
        pad2(sheet, gate_x[net], level)
        ys = [level] + [tracks[nets.index(net)] for nets, tracks in ((gates_1, gate_tracks_1), (gates_2, gate_tracks_2))
                        if net in nets]
        sheet.box("Metal3", gate_x[net] - gate_vertical / 2, min(ys), gate_x[net] + gate_vertical / 2, max(ys))
        sheet.pin("Metal2", west, level - gate_track / 2, west + 0.5, level + gate_track / 2)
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
            raise SystemExit(f"layout: {upper.name} and {lower.name} share a column but not a tail")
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
    # each piece as wide as the current it carries, and no narrower than channel_min
    for net in channel_order:
        level = channel[net]
        pieces = channel_pieces(feeds[net])
        for x1, x2, ma in pieces:
            width = strap_width("Metal2", ma, channel_min)
            sheet.box("Metal2", x1, level - width / 2, x2, level + width / 2)

        # the wider of two pieces runs on across the cuts of the landing between them
        for x, _ in feeds[net]:
            width = max(strap_width("Metal2", ma, channel_min) for x1, x2, ma in pieces if x in (x1, x2))
            half = landing_w / 2 if (x, -pair_slot_ma) in feeds[net] else 1.0
            sheet.box("Metal2", x - half, level - width / 2, x + half, level + width / 2)

    # Inside the array each pair encloses the other, so no track runs beside
    # the other half of its own pair; past the loads the tracks jog into the
    # port order, each pair's halves side by side. A jog that crosses no other
    # Metal2 track stays on Metal2; the others jog on Metal3 between pads of
    # cuts. A Metal3 deck over the port end of each channel track,
    # deck_share of its length, halves the resistance where most of it lies;
    # it runs on into its own Metal3 jog unless an earlier one crosses its
    # level, and stops short of that one.
    ports = drain_port_levels(channel, channel_order, drain_ports)
    jog_x = max(x for net in channel_order for x, _ in feeds[net]) + JOG_START
    jogged, upper = [], []
    for net in jog_order(channel, ports):
        level, port = channel[net], ports[net]
        lowest, highest = min(level, port), max(level, port)
        last = max(x for x, _ in feeds[net])
        first = min(x for x, _ in feeds[net]) - landing_w / 2
        first = last - deck_share * (last - first)
        metal2 = [channel[other] for other in channel_order if other != net and other not in jogged] + \
                 [ports[other] for other in jogged]
        on_metal3 = abs(port - level) > 1e-6 and any(lowest + 1e-6 < y < highest - 1e-6 for y in metal2)
        blocked = [x for x, y1, y2 in upper if y1 - 1.0 < level < y2 + 1.0]
        deck_end = min(blocked) - JOG_PAD[0] / 2 - 0.4 if blocked else jog_x if on_metal3 else last
        if deck_share > 0 and deck_end > first:
            sheet.box("Metal3", first, level - channel_h / 2, deck_end, level + channel_h / 2)
            narrowest = min(strap_width("Metal2", ma, channel_min) for x1, x2, ma in channel_pieces(feeds[net])
                            if x2 > first)
            sheet.via_field("Via2", first, level - narrowest / 2, min(last, deck_end), level + narrowest / 2)
        jogged.append(net)
        if abs(port - level) < 1e-6:
            sheet.box("Metal2", last, level - PORT_TRACK / 2, east, level + PORT_TRACK / 2)
        else:
            sheet.box("Metal2", last, level - PORT_TRACK / 2, jog_x, level + PORT_TRACK / 2)
            if on_metal3:
                pad = JOG_TALL if highest - lowest >= JOG_TALL[1] + 0.3 else JOG_PAD
                sheet.box("Metal3", jog_x - pad[0] / 2, lowest, jog_x + pad[0] / 2, highest)
                pad2(sheet, jog_x, level, pad, JOG_OHM if pad == JOG_PAD else JOG_TALL_OHM)
                pad2(sheet, jog_x, port, pad, JOG_OHM if pad == JOG_PAD else JOG_TALL_OHM)
                upper.append((jog_x, lowest, highest))
            else:
                sheet.box("Metal2", jog_x - JOG_PAD[0] / 2, lowest - PORT_TRACK / 2, jog_x + JOG_PAD[0] / 2,
                          highest + PORT_TRACK / 2)
            sheet.box("Metal2", jog_x, port - PORT_TRACK / 2, east, port + PORT_TRACK / 2)
            jog_x += JOG_PITCH
        sheet.pin("Metal2", east - 0.5, port - PORT_TRACK / 2, east, port + PORT_TRACK / 2)
        sheet.label("Metal2", net, east - 0.1, port)
    if jog_x > east - TIE + 1e-6:
        raise SystemExit(f"layout: no room east of the loads for the drain jogs ({jog_x:.2f} against {east - TIE:.2f})")
    for drain, spot, outer in drain_spots:
        centre = (max(channel.values()) + min(channel.values())) / 2
        landing(sheet, spot, landing_w, outer, channel[drain], landing_h, pair_slot_ma, LANDING_CUTS,
                centre - channel[drain])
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


def cut_field(cut, cuts, rows=1):
    """Half sides (along, across) of a field of cuts along by rows across, of one kind."""
    if cut == "TopVia1":
        side, pitch, across = TV1, 2 * TV1, 2 * TV1
    else:
        side, pitch, across = VIA, STACK_PITCH, VIA_PITCH[1]
    return (side + (cuts - 1) * pitch) / 2, (side + (rows - 1) * across) / 2


def stack_pad(metal, along="x", cuts=2, below=True, above=True, rows=1):
    """Half sides (x, y) of a stack's pad on metal, for its cuts below and above that the stack holds."""
    along_half, across_half = 0.0, GATE_TRACK / 2
    k = METAL_STACK.index(metal)
    lowers = ([METAL_STACK[k - 1]] if below and k > 0 else []) + ([metal] if above and metal in CUT_ABOVE else [])
    for lower in lowers:
        cut = CUT_ABOVE[lower]
        field_along, field_across = cut_field(cut, cuts, rows)
        if cut == "TopVia1":
            enclosure = TV1_TM1 if metal == "TopMetal1" else TV1_M5
        else:
            enclosure = ENCLOSURE
        along_half = max(along_half, field_along + enclosure)
        across_half = max(across_half, field_across + enclosure)
    if metal == "TopMetal1":
        along_half, across_half = max(along_half, TM1_WIDTH / 2), max(across_half, TM1_WIDTH / 2)
    return (along_half, across_half) if along == "x" else (across_half, along_half)


def stack(sheet, x, y, low, high, along="x", cuts=2, rows=1):
    """A field of cuts along by rows across on every level from metal low to metal high at (x, y),
    with a pad on each metal. Every signal via of the passive blocks is such a stack, sized for its
    resistance."""
    levels = METAL_STACK[METAL_STACK.index(low):METAL_STACK.index(high) + 1]
    for k, metal in enumerate(levels):
        hx, hy = stack_pad(metal, along, cuts, below=k > 0, above=k < len(levels) - 1, rows=rows)
        sheet.box(metal, x - hx, y - hy, x + hx, y + hy)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        field_along, field_across = cut_field(cut, cuts, rows)
        side = TV1 if cut == "TopVia1" else VIA
        pitch = (2 * field_along - side) / (cuts - 1) if cuts > 1 else 0.0
        across = (2 * field_across - side) / (rows - 1) if rows > 1 else 0.0
        for k in range(cuts):
            for j in range(rows):
                offset, shift = (k - (cuts - 1) / 2) * pitch, (j - (rows - 1) / 2) * across
                cx, cy = (x + offset, y + shift) if along == "x" else (x + shift, y + offset)
                sheet.box(cut, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


def field_stack(sheet, x1, y1, x2, y2, low, high):
    """Every metal from low to high, at most Metal5, over one box, joined by as many cuts as the box
    holds at each level."""
    if METAL_STACK.index(high) > METAL_STACK.index("Metal5"):
        raise SystemExit("layout: a field stack reaches Metal5 at most; TopVia1 takes a stack of its own")
    levels = METAL_STACK[METAL_STACK.index(low):METAL_STACK.index(high) + 1]
    for metal in levels:
        sheet.box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        sheet.via_field(CUT_ABOVE[metal], x1, y1, x2, y2)


def neighbour_ports(cell, names):
    """Levels of the named Metal2 ports of a drawn stage, from its layout."""
    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.exists(path):
        raise SystemExit(f"layout: {cell} must be drawn before the blocks that face it ({path})")
    layout = db.Layout()
    layout.read(path)
    texts = layout.top_cell().shapes(layout.layer(*TEXT["Metal2"]))
    found = {shape.text_string: shape.dtext.y for shape in texts.each() if shape.is_text()}
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"layout: {cell} has no Metal2 port {', '.join(missing)}")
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
        raise SystemExit(f"layout: {', '.join(names)} must be alike{' and square' if square else ''}, "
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
