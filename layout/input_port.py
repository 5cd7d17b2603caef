#!/usr/bin/env python3
from drawing import (GATE_TRACK, MIM_RING, PLATE_GAP, RES_GAP, Sheet, TIE, TIE_CLEAR, TM1_INSET, VIA, finish,
                     mim, mim_size, neighbour_ports, outer_ring, placement, read_netlist, resistor_outline,
                     shorted_dummy, snap, snap_up, stack, stack_pad, track)


# INPUT PORT

def input_port():
    cell = "input_port"
    devices = read_netlist(cell)
    sheet = Sheet(cell)
    outputs = ["out_p", "out_n"]
    caps = [name for name, device in devices.items() if device["model"] == "cap_cmim"]
    if sorted(devices[name]["nets"][0] for name in caps) != sorted(outputs):
        raise SystemExit("layout: the input port's capacitors must drive out_p and out_n")
    caps.sort(key=lambda name: outputs.index(devices[name]["nets"][0]))
    resistors = {name: device for name, device in devices.items() if device["model"] == "rppd"}
    termination = [name for name, device in resistors.items() if "vb1" not in device["nets"]]
    bias = sorted((name for name, device in resistors.items() if "vb1" in device["nets"]),
                  key=lambda name: outputs.index(next(net for net in devices[name]["nets"][:2] if net != "vb1")))
    if len(termination) != 1 or len(bias) != 2:
        raise SystemExit("layout: the input port needs one termination and two bias resistors")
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


if __name__ == "__main__":
    input_port()
