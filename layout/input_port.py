#!/usr/bin/env python3
from drawing import (GATE_TRACK, MIM_RING, PLATE_GAP, RES_GAP, Sheet, TIE, TIE_CLEAR, TM1_INSET, VIA,
                     cuts_for_ohm, field_stack, finish, mim, mim_size, neighbour_ports, outer_ring, placement,
                     read_netlist, resistor_outline, shorted_dummy, snap, snap_up, stack, stack_pad, track)


# INPUT PORT

PIN_REACH = 3.0   # a pin's Metal5 beyond the plate's inner edge
OUT_TRACK = 0.52  # Metal2 output track; vb1 leaves on the centre line 0.24 um from it (Mn.e)
ROW_TRACK = 0.90  # the output track over the bias row
ISLAND = {"cuts": 4, "rows": 3}   # the stack from a top plate's tab down to Metal3, about 2 ohm
LEVEL = {"cuts": 6, "rows": 1}    # Metal3 riser onto the output track, one row beside vb1
HEAD_PAD = 0.90   # room west of a bias resistor's head for its pad of cuts
HEAD_OHM = 2.0

def input_port():
    cell = "input_port"
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    outputs = ["out_p", "out_n"]
    # the outputs face the summing stage's gate ports of one pair, the RF pair
    facing = neighbour_ports("summing_stage", ["x_p", "x_n"])
    half_pitch = snap((facing["x_p"] - facing["x_n"]) / 2)
    levels = {"out_p": half_pitch, "out_n": -half_pitch}
    north_first = sorted(outputs, key=lambda net: -levels[net])

    caps = [name for name, device in devices.items() if device["model"] == "cap_cmim"]
    if sorted(devices[name]["nets"][0] for name in caps) != sorted(outputs):
        raise SystemExit("layout: the input port's capacitors must drive out_p and out_n")
    caps.sort(key=lambda name: north_first.index(devices[name]["nets"][0]))
    resistors = {name: device for name, device in devices.items() if device["model"] == "rppd"}
    termination = [name for name, device in resistors.items() if "vb1" not in device["nets"]]
    bias = sorted((name for name, device in resistors.items() if "vb1" in device["nets"]),
                  key=lambda name: north_first.index(next(net for net in devices[name]["nets"][:2] if net != "vb1")))
    if len(termination) != 1 or len(bias) != 2:
        raise SystemExit("layout: the input port needs one termination and two bias resistors")
    # matching: the two capacitors mirrored about the cell's centre line, each
    # on the side of its output's facing port, their Metal5 bottom plates on
    # the pins at the west edge; the termination and the bias row lie on the
    # centre line between them. The LO's port is this cell mirrored, as the
    # summing stage's LO pair is its RF pair mirrored.
    side, _ = mim_size(devices, caps, square=True)
    plate = side + 2 * MIM_RING
    bias_device = devices[bias[0]]
    params, body, low, high = resistor_outline(bias_device)
    res_pitch = body.width() + RES_GAP
    # the bias row lies across the centre line: a dummy, both bias resistors and a dummy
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

    # TERMINATION
    # Centred on the centre line near the pins, each head reaches its plate
    # through a field of cuts on every level over the whole gap between them,
    # so that the pin sees the termination through well under an ohm.
    rt = devices[termination[0]]
    rt_params, rt_body, rt_low, rt_high = resistor_outline(rt)
    rt_x = 1.0
    rt_y = -(rt_body.bottom + rt_body.top) / 2
    sheet.pcell(rt["model"], rt_params, rt_x, rt_y)
    fields = {}
    for head, sign in ((rt_high, 1), (rt_low, -1)):
        near = rt_y + (head.bottom if sign > 0 else head.top)
        field = (rt_x + head.left, near, rt_x + head.right, sign * half_g)
        fields[sign] = field
        net = next(p[3] for p in plates.values() if p[2] == sign)
        if net not in rt["nets"][:2]:
            # a termination that does not reach this pin is drawn unjoined on that side
            continue
        field_stack(sheet, *field, "Metal1", "Metal5")
        sheet.box("Metal5", field[0], field[3], field[2], field[3] + sign * 0.5)   # into the plate

    # PINS
    # each pin is its bottom plate, widened west over the tie ring to the
    # edge at the plate's corner beside the termination
    for out, (plate_box, _, sign, pin) in plates.items():
        near, far = fields[sign][1], sign * (half_g + PIN_REACH)
        sheet.box("Metal5", west_edge, min(near, far), fields[sign][2], max(near, far))
        sheet.pin("Metal5", west_edge, min(near, far), west_edge + 0.5, max(near, far))
        sheet.label("Metal5", pin, west_edge + 0.1, (near + far) / 2)

    # BIAS ROW AND OUTPUTS
    # The outputs leave from TopMetal1 tabs near the east end of the plates
    # and run on Metal2 at the facing ports' levels from the bias resistors'
    # west heads to the east edge. The east heads join on a Metal1 bar, and
    # vb1 leaves it on the centre line, between the two outputs.
    tab_x = snap(plate - MIM_RING - TM1_INSET - stack_pad("TopMetal1", **ISLAND)[0] - 0.5)
    ring_east = tab_x - stack_pad("Metal5", **ISLAND)[0] - TIE_CLEAR - TIE   # west side of the row ring's east strip
    row_east = ring_east - RES_GAP
    row_x = snap(row_east - body.height())
    ring_west = row_x - RES_GAP - HEAD_PAD - TIE
    if ring_west < rt_x + rt_body.width() + 1.0:
        raise SystemExit("layout: no room for the bias row beside the termination")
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
    east_heads_x = min(heads[name][1].left for name in bias) - 0.3
    for name in bias:
        out = next(net for net in devices[name]["nets"][:2] if net != "vb1")
        west_head, _ = heads[name]
        level = levels[out]
        # a Metal1 pad west of the head, over the room left for it, holds the head's cuts
        yc = west_head.center().y
        pad = (west_head.left - HEAD_PAD, yc - 0.45, west_head.right, yc + 0.45)
        sheet.box("Metal1", *pad)
        sheet.box("Metal2", *pad)
        sheet.via_field("Via1", *pad, cuts_for_ohm(HEAD_OHM))
        # wider over the row, where vb1 does not run between the outputs
        track(sheet, "Metal2", pad[0] + 0.15, east_heads_x - 0.15, level, ROW_TRACK)
        track(sheet, "Metal2", pad[0] + 0.15, east_edge - 0.15, level, OUT_TRACK)
        sheet.pin("Metal2", east_edge - 0.5, level - OUT_TRACK / 2, east_edge, level + OUT_TRACK / 2)
        sheet.label("Metal2", out, east_edge - 0.1, level)
        # the top plate down to the track through a TopMetal1 tab and a Metal3 riser
        _, top, sign, _ = plates[out]
        island_y = snap(sign * (half_g - PLATE_GAP - stack_pad("Metal5", **ISLAND)[1]))
        stack(sheet, tab_x, island_y, "Metal3", "TopMetal1", **ISLAND)
        tab = stack_pad("TopMetal1", **ISLAND)
        edge = top[1] if sign > 0 else top[3]
        sheet.box("TopMetal1", tab_x - tab[0], min(island_y - sign * tab[1], edge + sign * 0.5),
                  tab_x + tab[0], max(island_y - sign * tab[1], edge + sign * 0.5))
        riser = stack_pad("Metal3", **ISLAND)[0]
        sheet.box("Metal3", tab_x - riser, min(level, island_y), tab_x + riser, max(level, island_y))
        stack(sheet, tab_x, level, "Metal2", "Metal3", **LEVEL)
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


if __name__ == "__main__":
    input_port()
