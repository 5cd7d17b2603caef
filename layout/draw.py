#!/usr/bin/env python3
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from merge_fingers import number  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# RULE VALUES (um)
GRID = 0.005
TIE = 0.70        # tie strip width, always holds one column of contacts
TIE_GAP = 0.60    # tie to device diffusion
SLOT_GAP = 0.40   # diffusion to diffusion within a row
PITCH = 0.60      # track pitch where coupling is harmless
GATE_PITCH = 1.00
DRAIN_PITCH = 1.20
GATE_TRACK = 0.30
THIN_TRACK = 0.20
VIA = 0.19
STRAP = 0.21      # Metal1 under a Via1, or a line with vias, at its narrow side
RES_GAP = 1.00    # resistor body to body, and resistor to tie
SEGMENT_GAP = 2.0


def snap(value):
    return round(value / GRID) * GRID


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

    def via1(self, x, y):
        self.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def via2(self, x, y):
        self.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"draw.py: the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def tie(self, x1, y1, x2, y2):
        self.ties.insert(db.Box(*(round(snap(v) * 1000) for v in (x1, y1, x2, y2))))

    def finish_ties(self):
        # Contacts sit on one global grid so that strips which overlap at corners
        # never get two overlapping contacts.
        ties = self.ties.merged()
        pitch, size, margin = 0.38, 0.16, 0.07
        spots = set()
        for piece in ties.each():
            box = piece.bbox()
            for i in range(int(box.left / 1000 / pitch) - 1, int(box.right / 1000 / pitch) + 2):
                for j in range(int(box.bottom / 1000 / pitch) - 1, int(box.top / 1000 / pitch) + 2):
                    spots.add((i, j))
        for i, j in sorted(spots):
            x, y = snap(i * pitch), snap(j * pitch)
            grown = db.Region(db.Box(*(round(v * 1000) for v in (x - margin, y - margin, x + size + margin, y + size + margin))))
            if (grown - ties).is_empty():
                self.box("Cont", x, y, x + size, y + size)
        for layer, grow in (("Activ", 0), ("Metal1", 0), ("pSD", 30)):
            self.top.shapes(self.layers[layer]).insert(ties.sized(grow))

    def write(self, path):
        self.finish_ties()
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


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
    """One nmos PCell: nf fingers of wf, gate bar on one side, drain bar on the other."""

    def __init__(self, sheet, x, y, wf, l, nf, gate_up):
        self.sheet, self.x, self.y, self.l, self.nf, self.gate_up = sheet, x, y, l, nf, gate_up
        cell = sheet.pcell("nmos", {"w": f"{nf * wf:.4f}u", "l": f"{l:.4f}u", "ng": str(nf)}, x, y)
        activ = cell.dbbox_per_layer(sheet.layers["Activ"])
        self.wf = activ.height()
        self.width = activ.width()
        self.pitch = l + 0.38
        self.top_y = y + self.wf
        self.strips = [x + 0.15 + i * self.pitch for i in range(nf + 1)]
        self.drains = self.strips[1::2]
        self.sources = self.strips[0::2]
        self.centre = x + self.width / 2

    def gate_edge(self):
        return self.top_y + 0.44 if self.gate_up else self.y - 0.44

    def gate_mid(self):
        return self.top_y + 0.34 if self.gate_up else self.y - 0.34

    def drain_mid(self):
        return self.y - 0.355 if self.gate_up else self.top_y + 0.355

    def drain_edge(self):
        return self.top_y + 0.46 if not self.gate_up else self.y - 0.46

    def gate_bar(self):
        sheet, sign = self.sheet, 1 if self.gate_up else -1
        edge = self.top_y if self.gate_up else self.y
        first = self.x + 0.34
        last = self.x + self.width - 0.34
        sheet.box("GatPoly", first, edge + sign * 0.14, last, edge + sign * 0.50)
        for xc in self.strips[1:-1]:
            sheet.box("Cont", xc - 0.08, edge + sign * 0.26, xc + 0.08, edge + sign * 0.42)
        sheet.box("Metal1", first, edge + sign * 0.24, last, edge + sign * 0.44)
        return first, last

    def drain_bar(self, strips, reach=()):
        sheet, sign = self.sheet, -1 if self.gate_up else 1
        edge = self.y if self.gate_up else self.top_y
        for xc in strips:
            sheet.box("Metal1", xc - 0.08, edge, xc + 0.08, edge + sign * 0.46)
        xs = list(strips) + list(reach)
        sheet.box("Metal1", min(xs) - 0.105, edge + sign * 0.25, max(xs) + 0.105, edge + sign * 0.46)

    def source_vias(self, level):
        for xc in self.sources:
            self.sheet.box("Metal1", xc - 0.105, level - 0.145, xc + 0.105, level + 0.145)
            self.sheet.via1(xc, level)


def stub(sheet, x, y_from, y_to):
    """Metal1 from a bar at y_from to a Metal2 track at y_to."""
    low, high = sorted((y_from, y_to))
    sheet.box("Metal1", x - STRAP / 2, low - (0.145 if y_to < y_from else 0), x + STRAP / 2,
              high + (0.145 if y_to > y_from else 0))
    sheet.via1(x, y_to)


def track(sheet, layer, x1, x2, y, width):
    sheet.box(layer, x1 - 0.15, y - width / 2, x2 + 0.15, y + width / 2)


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


# STAGE

def draw_stage(cell, rows, tails, loads, drain_order):
    """Pair array in two rows over a shared drain channel, loads to its right, tails below."""
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    row_1, row_2 = rows

    def pins(name):
        drain, gate, source, _ = devices[name]["nets"]
        return drain, gate, source

    # gate tracks by name, so that the halves of one input pair lie side by side
    gates_1 = sorted({pins(n)[1] for n in row_1})
    gates_2 = sorted({pins(n)[1] for n in row_2})
    both = [net for net in gates_1 if net in gates_2]
    tail_nets = list(dict.fromkeys(pins(n)[2] for n in row_1))

    # HORIZONTAL PLAN
    count = {name: (row_1 + row_2).count(name) for name in row_1 + row_2}
    count.update({name: tails.count(name) for name in tails})
    for name, slots in count.items():
        ng = devices[name]["ng"]
        if ng % slots:
            raise SystemExit(f"draw.py: {name} has ng={ng}, which does not split into {slots} slots")
        if ng // slots % 2:
            print(f"draw.py: warning: {name} gets {ng // slots} fingers a slot, "
                  "so one outer strip of each slot is a drain", file=sys.stderr)
    array_w = row_width(devices, row_1, count)
    tail_w = row_width(devices, tails, count)
    res_params, res_body, res_low, res_high = resistor_outline(load_device(devices, loads[0]))
    res_w = res_body.width()
    res_pitch = res_w + RES_GAP
    load_w = 2 * RES_GAP + (len(loads) + 2) * res_pitch - RES_GAP
    gate_x = [-(0.6 + k * GATE_PITCH) for k in range(len(both))]
    pair_left = 0.0
    array_x = pair_left + TIE + TIE_GAP
    strip_x = array_x + array_w + TIE_GAP
    res_x = strip_x + TIE + RES_GAP
    pair_right = res_x + load_w - RES_GAP + TIE
    centre = array_x + array_w / 2
    tail_x = centre - tail_w / 2
    tail_left = tail_x - TIE_GAP - TIE
    tail_right = tail_x + tail_w + TIE_GAP + TIE

    # VERTICAL PLAN, BOTTOM UP
    tail_wf = devices[tails[0]]["w"] / devices[tails[0]]["ng"]
    wf = devices[row_1[0]]["w"] / devices[row_1[0]]["ng"]
    bottom = 0.0
    tail_y = bottom + TIE + 0.6 + 0.5
    tail_tracks = [snap(tail_y + tail_wf + 0.91 + k * PITCH) for k in range(len(tail_nets))]
    middle = tail_tracks[-1] + 0.5
    gate_tracks_2 = [snap(middle + TIE + 0.45 + (len(gates_2) - 1 - k) * GATE_PITCH) for k in range(len(gates_2))]
    row_2_y = gate_tracks_2[0] + 0.89
    channel = [snap(row_2_y + wf + 0.91 + k * DRAIN_PITCH) for k in range(len(drain_order))]
    row_1_y = channel[-1] + 0.91
    gate_tracks_1 = [snap(row_1_y + wf + 0.89 + k * GATE_PITCH) for k in range(len(gates_1))]
    res_y = channel[-1] + 0.5 - res_low.bottom
    top = max(gate_tracks_1[-1] + 0.45, res_y + res_high.top + 0.60 + RES_GAP)

    # SUBSTRATE TIES
    # ring around the tails, ring around the pairs and loads, a strip between pairs and loads
    sheet.tie(tail_left, bottom, tail_right, bottom + TIE)
    sheet.tie(min(tail_left, pair_left), middle, max(tail_right, pair_right), middle + TIE)
    sheet.tie(pair_left, top, pair_right, top + TIE)
    for x in (tail_left, tail_right - TIE):
        sheet.tie(x, bottom, x + TIE, middle + TIE)
    for x in (pair_left, strip_x, pair_right - TIE):
        sheet.tie(x, middle, x + TIE, top + TIE)
    sheet.label("Metal1", "vss", pair_left + TIE / 2, top + TIE / 2)

    # PAIR ARRAY
    # matching: mirrored rows, every device split over both rows, centroids on the array centre
    slots_1, _ = draw_row(sheet, devices, row_1, count, array_x, row_1_y, True, pair_left + TIE / 2, strip_x + TIE / 2)
    slots_2, _ = draw_row(sheet, devices, row_2, count, array_x, row_2_y, False, pair_left + TIE / 2, strip_x + TIE / 2)

    # drains: row 1 leaves from its left drain strip, row 2 from its right one,
    # so that the stubs of a column never meet in the channel
    reach = {}
    for slots, upper in ((slots_1, True), (slots_2, False)):
        for slot in slots:
            drain = pins(slot.name)[0]
            spot = slot.drains[0] if upper else slot.drains[-1]
            if len(slot.drains) == 1:
                spot += -0.25 if upper else 0.25
            slot.drain_bar(slot.drains, [spot])
            level = channel[drain_order.index(drain)]
            stub(sheet, spot, slot.drain_edge(), level)
            reach.setdefault(drain, []).append(spot)

    # gates: one Metal2 track per net and row, Metal3 joins the rows at the left
    for slots, nets, tracks in ((slots_1, gates_1, gate_tracks_1), (slots_2, gates_2, gate_tracks_2)):
        for slot in slots:
            slot.gate_bar()
            gate = pins(slot.name)[1]
            stub(sheet, slot.centre, slot.gate_edge(), tracks[nets.index(gate)])
        for net, level in zip(nets, tracks):
            xs = [s.centre for s in slots if pins(s.name)[1] == net]
            west = gate_x[both.index(net)] if net in both else pair_left + TIE / 2
            track(sheet, "Metal2", west, max(xs), level, GATE_TRACK)
    for net, x in zip(both, gate_x):
        high, low = gate_tracks_1[gates_1.index(net)], gate_tracks_2[gates_2.index(net)]
        sheet.box("Metal3", x - 0.1, low - 0.15, x + 0.1, high + 0.15)
        sheet.via2(x, high)
        sheet.via2(x, low)
    for net, level in zip(gates_1, gate_tracks_1):
        x = gate_x[both.index(net)] if net in both else pair_left + TIE / 2
        sheet.label("Metal2", net, x, level)
    for net, level in zip(gates_2, gate_tracks_2):
        if net not in both:
            sheet.label("Metal2", net, pair_left + TIE / 2, level)

    # sources: one Metal2 strap per tail net inside each row
    levels = {net: k for k, net in enumerate(tail_nets)}
    verticals = {net: snap(centre + (k - (len(tail_nets) - 1) / 2) * PITCH) for k, net in enumerate(tail_nets)}
    for slots, base in ((slots_1, row_1_y), (slots_2, row_2_y)):
        for net in tail_nets:
            mine = [s for s in slots if pins(s.name)[2] == net]
            level = snap(base + wf * (levels[net] + 1) / (len(tail_nets) + 1))
            for slot in mine:
                slot.source_vias(level)
            west = min([verticals[net]] + [s.sources[0] for s in mine])
            east = max([verticals[net]] + [s.sources[-1] for s in mine])
            sheet.box("Metal2", west - 0.15, level - STRAP / 2, east + 0.15, level + STRAP / 2)
            sheet.via2(verticals[net], level)

    # LOADS
    # matching: loads side by side in one row, a shorted dummy at each end
    spots = [res_x + k * res_pitch for k in range(len(loads) + 2)]
    # a folded resistor keeps its ends at the bottom and the top, on different legs
    low = (res_y + res_low.bottom, res_y + res_low.top)
    high = (res_y + res_high.bottom, res_y + res_high.top)
    shift = -res_body.left
    for k, x in enumerate(spots):
        sheet.pcell(load_device(devices, loads[0])["model"], res_params, x + shift, res_y)
        low_x = x + shift + res_low.center().x
        high_x = x + shift + res_high.center().x
        if k in (0, len(spots) - 1):
            toward = strip_x + TIE / 2 if k == 0 else pair_right - TIE / 2
            for (y1, y2), head_x in ((low, low_x), (high, high_x)):
                sheet.box("Metal1", toward, y1, head_x, y2)
            continue
        terminals = load_device(devices, loads[k - 1])["nets"][:2]
        drain = next(net for net in terminals if net in drain_order)
        level = channel[drain_order.index(drain)]
        stub(sheet, low_x, low[0], level)
        reach[drain].append(low_x)
    # vdd bar above the heads, so that it never touches a bridge between segments
    bar = (high[1] + 0.30, high[1] + 0.60)
    highs = [x + shift + res_high.center().x for x in spots[1:-1]]
    for head_x in highs:
        sheet.box("Metal1", head_x - STRAP / 2, high[0], head_x + STRAP / 2, bar[1])
    sheet.box("Metal1", highs[0] - STRAP / 2, bar[0], highs[-1] + STRAP / 2, bar[1])
    sheet.label("Metal1", "vdd", highs[0], (bar[0] + bar[1]) / 2)

    # drain channel: minimum width, nothing wide beside it, ports at the load end
    for net in drain_order:
        level = channel[drain_order.index(net)]
        track(sheet, "Metal2", min(reach[net]), max(reach[net]), level, THIN_TRACK)
        sheet.label("Metal2", net, max(reach[net]), level)

    # TAILS
    # matching: tails interdigitated in one row, each split around the centre
    slots_t, _ = draw_row(sheet, devices, tails, count, tail_x, tail_y, False, tail_left + TIE / 2, tail_right - TIE / 2)
    bars = [slot.gate_bar() for slot in slots_t]
    first_poly, last_poly = bars[0][0], bars[-1][1]
    gate_y = slots_t[0].gate_mid()
    sheet.box("Metal1", first_poly, gate_y - 0.1, last_poly, gate_y + 0.1)
    sheet.label("Metal1", "nbias", first_poly + 0.1, gate_y)

    tail_reach = {net: [verticals[net]] for net in tail_nets}
    for slot in slots_t:
        drain = devices[slot.name]["nets"][0]
        spot = min(slot.drains, key=lambda xc: abs(xc - slot.centre))
        slot.drain_bar(slot.drains)
        stub(sheet, spot, slot.drain_edge(), tail_tracks[tail_nets.index(drain)])
        tail_reach[drain].append(spot)
    for net, level in zip(tail_nets, tail_tracks):
        track(sheet, "Metal2", min(tail_reach[net]), max(tail_reach[net]), level, THIN_TRACK)
        sheet.via2(verticals[net], level)
        row_1_level = snap(row_1_y + wf * (levels[net] + 1) / (len(tail_nets) + 1))
        sheet.box("Metal3", verticals[net] - 0.1, level - 0.15, verticals[net] + 0.1, row_1_level + 0.15)

    # tail sources to vss on both side ties
    source_level = snap(tail_y + tail_wf / 2)
    for slot in slots_t:
        slot.source_vias(source_level)
    for x in (tail_left + TIE / 2, tail_right - TIE / 2):
        sheet.via1(x, source_level)
    sheet.box("Metal2", tail_left + TIE / 2 - 0.15, source_level - STRAP / 2,
              tail_right - TIE / 2 + 0.15, source_level + STRAP / 2)

    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    sheet.write(path)
    box = sheet.top.dbbox()
    print(f"{cell} -> {os.path.relpath(path, ROOT)}  {box.width():.2f} x {box.height():.2f} um")


# CELLS

def summing_stage():
    # matching: A B C D halves mirrored between the rows; C1 D2 and D1 C2 share drains
    row_1 = ["M11", "M13", "M15", "M18", "M17", "M16", "M14", "M12"]
    # matching: tails A B C D then mirrored, one row
    tails = ["MTA", "MTB", "MTC", "MTD", "MTD", "MTC", "MTB", "MTA"]
    # matching: pair loads adjacent, stage-1 sum pair nearest the array
    loads = ["R1A", "R1B", "R1C", "R1D"]
    draw_stage("summing_stage", (row_1, row_1[::-1]), tails, loads, ["s1_p", "d1_p", "d1_n", "s1_n"])


def squaring_stage():
    # matching: cross-coupled quad, M21 and M22 on one diagonal, M23 and M24 on the other
    rows = (["M21", "M23"], ["M24", "M22"])
    draw_stage("squaring_stage", rows, ["MT2"], ["R2P", "R2N"], ["out_p", "out_n"])


STAGES = {"summing_stage": summing_stage, "squaring_stage": squaring_stage}

if __name__ == "__main__":
    for name in sys.argv[1:] or list(STAGES):
        if name not in STAGES:
            raise SystemExit(f"draw.py: no cell {name}; cells are {' '.join(STAGES)}")
        STAGES[name]()
