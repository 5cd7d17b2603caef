#!/usr/bin/env python3
import re

import klayout.db as db
from drawing import (ENCLOSURE, MIM_RING, PLATE_GAP, RAIL, RES_GAP, SLOT_GAP, Sheet, Slot, TIE, TIE_GAP, VIA,
                     cuts_for, finish, load_device, mim, mim_size, rails_across, read_netlist,
                     resistor_outline, shorted_dummy, snap, stack, stack_pad, strap_width, track)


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
            raise SystemExit(f"layout: {name} has ng={devices[name]['ng']}, which does not split into {slots} slots")
    first = devices[names[0]]
    entries = ([None] if dummies else []) + list(names) + ([None] if dummies else [])
    slots = []
    for name in entries:
        device = first if name is None else devices[name]
        nf = 2 if name is None else device["ng"] // count[name]
        wf = device["w"] / device["ng"]
        slot = MosSlot(sheet, model, x, line - snap(wf) if sd_up else line, wf, device["l"], nf, not sd_up)
        if abs(slot.sd_edge() - line) > 1e-6:
            raise SystemExit(f"layout: {name} does not line up with its row")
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
        raise SystemExit(f"layout: the bias cell has no place for {', '.join(sorted(missing))}")
    vdd = devices[BIAS_MIRROR[0]]["nets"][3]
    vss = devices[BIAS_CORE[0]]["nets"][3]
    for name in pmos_names + nmos_names:
        pmos = name in pmos_names
        if devices[name]["model"] != ("sg13_lv_pmos" if pmos else "sg13_lv_nmos") or \
                devices[name]["nets"][3] != (vdd if pmos else vss):
            raise SystemExit(f"layout: {name} must be an sg13_lv {'pMOS on vdd' if pmos else 'nMOS on vss'}")
    if sorted(devices[name]["nets"][0] for name in caps) != sorted(BIAS_OUTPUTS[:2]) or \
            any(devices[name]["nets"][1] != vss for name in caps):
        raise SystemExit("layout: the bias capacitors must hold vb1 and vb2 against vss")
    caps.sort(key=lambda name: BIAS_OUTPUTS.index(devices[name]["nets"][0]))
    riser_w = strap_width("Metal1", BIAS_BRANCH_MA)
    track_w = strap_width("Metal2", BIAS_BRANCH_MA, TRACK)
    bus_w = strap_width("Metal4", BIAS_BRANCH_MA, BUS)
    if cuts_for(BIAS_BRANCH_MA) > 1 or strap_width("Metal1", BIAS_SUPPLY_MA) > TIE:
        raise SystemExit("layout: the bias cell's currents need more than its single cuts and tie strips")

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
            raise SystemExit(f"layout: the bias cell's port {net} reaches no device")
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
            raise SystemExit("layout: the tab of a bias capacitor lands too near its plate")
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


if __name__ == "__main__":
    bias()
