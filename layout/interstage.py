#!/usr/bin/env python3
import math

from drawing import (GATE_TRACK, MIM_RING, PLATE_GAP, RES_GAP, RISER_PITCH, Sheet, TIE,
                     TIE_CLEAR, TM1_INSET, TM1_WIDTH, VIA, cuts_for_ohm, finish, inner_levels, mim, mim_size,
                     neighbour_ports, outer_ring, read_netlist, resistor_outline, shorted_dummy, snap,
                     snap_up, stack, stack_pad, track)


# INTERSTAGE

# Every signal path reaches its plates within 5 ohm. Both sides load the
# stage-1 drains, where each fF costs about 0.08 dB (an output's capacitance
# reaches its drain through the large MIM almost whole), so they run on one wide
# Metal2 track, which adds less capacitance for its resistance than a Metal3
# deck over a narrower one, and climb to TopMetal1 through compact fields of
# five by five cuts. The outputs run on single wide tracks for the same
# reason, over a Metal5 deck they would couple sum and dif twice as much.
IN_TRACK = 1.40     # an input's Metal2 track
RISER = 1.00        # an input's Metal3 riser to its tab
IN_FIELD = {"cuts": 5, "rows": 5}
TOP_FIELD = {"cuts": 3, "rows": 3}   # TopVia1 onto a top plate's tab
OUT_TRACK = 2.40    # an output's track
OUT_DEPTHS = (6.0, 3.0)  # the west and east columns' output levels off the centre line
OUT_LAYERS = ("Metal4", "Metal5")   # and their metals
OUT_TAB = 2.40      # Metal5 from a bottom plate to its track
JOG_FIELD = {"cuts": 5, "rows": 5}   # Metal4 down to a Metal3 jog
PORT_FIELD = {"cuts": 5, "rows": 3}  # the jog down to its Metal2 port track
PORT_TRACK = 1.00
HEAD_FIELD = {"cuts": 5, "rows": 2}  # a bridge's riser onto its output track
HEAD_PAD = 0.80     # Metal1 pad under a bridge's lower head, and its Metal2 riser
HEAD_DEPTH = 1.30
HEAD_OHM = 1.5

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
        raise SystemExit("layout: the interstage capacitors must join s1 and d1 to sum and dif")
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
            depth = OUT_DEPTHS[c]
            out_level[net] = snap(depth if r == 0 else -depth)

    # The capacitors are square: a tall narrow plate shortens the tracks from
    # the edges to the array's centre, but at 12.5 by 50 um the top plate's
    # longer edge added more to s1 and d1 than the shorter tracks saved.
    width, height = mim_size(devices, caps.values(), square=True)
    plate_w, plate_h = width + 2 * MIM_RING, height + 2 * MIM_RING
    band = max(abs(level) for level in list(in_level.values()) + list(out_level.values())) + OUT_TRACK / 2
    half_h = snap_up(band + PLATE_GAP)                                     # channel between the rows
    island = max(stack_pad("Metal5", "y", **IN_FIELD, above=False)[0],       # under a top-plate tab
                 stack_pad("Metal5", "y", **TOP_FIELD, below=False)[0])
    half_v = snap_up(1.5 * RISER_PITCH + island + PLATE_GAP)               # between the columns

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
    tab_low = half_h + MIM_RING + TM1_INSET + stack_pad("TopMetal1", "y", **TOP_FIELD)[1]
    tab_h = 2 * stack_pad("TopMetal1", "y", **TOP_FIELD)[1]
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
        raise SystemExit("layout: no riser order lets all four interstage inputs run equally long")
    _, riser_x, tab_y = min(plans, key=lambda found: found[0])
    for net, info in cells.items():
        x, level, port = riser_x[net], in_level[info["input"]], west_levels[info["input"]]
        y = snap(tab_y[net]) * (1 if info["row"] == 0 else -1)
        track(sheet, "Metal2", west_edge + 0.15, entry_x, port, IN_TRACK)
        sheet.box("Metal2", entry_x - IN_TRACK / 2, min(port, level), entry_x + IN_TRACK / 2, max(port, level))
        track(sheet, "Metal2", entry_x, x, level, IN_TRACK)
        stack(sheet, x, level, "Metal2", "Metal3", **IN_FIELD)
        sheet.box("Metal3", x - RISER / 2, min(level, y), x + RISER / 2, max(level, y))
        stack(sheet, x, y, "Metal3", "Metal5", along="y", **IN_FIELD)
        stack(sheet, x, y, "Metal5", "TopMetal1", along="y", **TOP_FIELD)
        # the tab overlaps its plate by 0.5 um and reaches over the stack
        reach = stack_pad("TopMetal1", "y", **TOP_FIELD)[0]
        if info["column"] == 0:
            x1, x2 = info["top"][2] - 0.5, x + reach
        else:
            x1, x2 = x - reach, info["top"][0] + 0.5
        sheet.box("TopMetal1", x1, y - tab_h / 2, x2, y + tab_h / 2)
        sheet.pin("Metal2", west_edge, port - GATE_TRACK / 2, west_edge + 0.5, port + GATE_TRACK / 2)
        sheet.label("Metal2", info["input"], west_edge + 0.1, port)

    # BOTTOM PLATES TO THE OUTPUT TRACKS
    # A Metal5 tab from each plate into the channel between the rows, onto its
    # output's track, which runs east. The west column's outputs, on the
    # outer levels, run on Metal4, so that the east column's tabs cross them;
    # the east column's run on Metal5 from their tabs. The neighbours of a
    # row then lie on two metals, which couples sum and dif less than two
    # tracks of one metal would.
    out_x = {net: (half_v + OUT_TAB / 2) * (-1 if info["column"] == 0 else 1) for net, info in cells.items()}
    out_layer = {net: OUT_LAYERS[info["column"]] for net, info in cells.items()}
    east_reach = {}
    for net, info in cells.items():
        x, level = out_x[net], out_level[net]
        edge = half_h if info["row"] == 0 else -half_h
        far = level - math.copysign(OUT_TRACK / 2, edge - level)   # across the whole track
        sheet.box("Metal5", x - OUT_TAB / 2, min(edge, far), x + OUT_TAB / 2, max(edge, far))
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
            raise SystemExit("layout: the interstage's output jogs cannot be ordered")
        jog_order.append(ready[0])
        left.remove(ready[0])
    jog_half = stack_pad("Metal3", **JOG_FIELD)[0]
    jog_x = {net: row_end + RES_GAP + 0.6 + jog_half + k * (2 * jog_half + 0.6) for k, net in enumerate(jog_order)}
    east_strip = max(jog_x.values()) + jog_half + 1.4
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
            raise SystemExit(f"layout: {', '.join(group)} do not share one mid node")
        first, last = heads[group[0]][1], heads[group[-1]][1]
        sheet.box("Metal1", first[0], first[1], last[2], last[3])
    # each bridge's lower head onto its output track: a Metal2 riser and a stack
    for group in INTERSTAGE_ROW:
        for name in group:
            device = devices[name]
            out = [net for net in device["nets"][:2] if net in outputs]
            if not out:
                continue
            x1, y1, x2, y2 = heads[name][0]
            xc, level = (x1 + x2) / 2, out_level[out[0]]
            # a Metal1 pad below the head holds its cuts
            pad = (xc - HEAD_PAD / 2, y2 - HEAD_DEPTH, xc + HEAD_PAD / 2, y2)
            sheet.box("Metal1", *pad)
            sheet.box("Metal2", *pad)
            sheet.via_field("Via1", *pad, cuts_for_ohm(HEAD_OHM))
            sheet.box("Metal2", xc - HEAD_PAD / 2, min(level, pad[1]), xc + HEAD_PAD / 2, max(level, y2))
            stack(sheet, xc, level, "Metal2", out_layer[out[0]], along="y", **HEAD_FIELD)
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
    # Each track runs over the row on its own metal, jogs down on Metal3 to
    # its port's level and lands on its Metal2 port track.
    for net in outputs:
        level, port, x = out_level[net], east_levels[net], jog_x[net]
        start = east_reach[net] - OUT_TAB / 2
        layer = out_layer[net]
        sheet.box(layer, start, level - OUT_TRACK / 2, x + jog_half, level + OUT_TRACK / 2)
        if layer != "Metal5":
            sheet.via_field("Via4", start, level - OUT_TRACK / 2, start + OUT_TAB, level + OUT_TRACK / 2)
        stack(sheet, x, level, "Metal3", layer, **JOG_FIELD)
        sheet.box("Metal3", x - jog_half, min(level, port), x + jog_half, max(level, port))
        stack(sheet, x, port, "Metal2", "Metal3", **PORT_FIELD)
        track(sheet, "Metal2", x, east_edge - 0.15, port, PORT_TRACK)
        sheet.pin("Metal2", east_edge - 0.5, port - PORT_TRACK / 2, east_edge, port + PORT_TRACK / 2)
        sheet.label("Metal2", net, east_edge - 0.1, port)

    # SUBSTRATE TIES
    # a ring around the array and the row, and a strip between them
    outer_ring(sheet, west_edge, south, east_edge, north, (west_edge, strip_x, east_strip))

    finish(sheet, cell)


if __name__ == "__main__":
    interstage()
