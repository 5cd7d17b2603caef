#!/usr/bin/env python3
from drawing import (GATE_TRACK, RAIL, Sheet, Slot, TIE, TIE_GAP, WIDE_SPACE, cuts_for, draw_row, finish,
                     landing, landing_width, neighbour_ports, rails_across, read_netlist, row_width, snap,
                     stack, strap_width, track)


# IF BUFFER
# Each follower sits in its own isolbox, the kit's PCell, whose NWell ring
# and buried layer isolate the p-well under it; the PCell also draws the
# recognition marker and text that the kit's LVS deck needs. The p-well is
# tied to the follower's source by a ptap strip inside the box.

ISO_RING = 1.05    # NWell ring of the isolbox PCell, outside its inner area (wellwidth)
ISO_MARGIN = 0.60  # inner NWell edge to any diffusion inside the box
FOLLOWER_MA = 0.284  # at ff_hot, each follower and its sink, half of the IF buffer's 0.568 mA
INPUT_TRACK = 0.56   # Metal2 from an input port to its gate track, within 5 ohm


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
        raise SystemExit("layout: the IF buffer needs a follower, a sink and an isolbox on each of if_p and if_n")
    for out, name in followers.items():
        _, _, source, bulk = devices[name]["nets"]
        if bulk != source:
            raise SystemExit(f"layout: {name} must have its p-well on its source")
        if devices[boxes[out]]["nets"][1:] != ["vdd", "vss"]:
            raise SystemExit(f"layout: {boxes[out]} must have its NWell on vdd and its substrate on vss")
    for group in (followers, sinks, boxes):
        if len({(devices[name]["w"], devices[name]["l"], devices[name].get("ng")) for name in group.values()}) != 1:
            raise SystemExit(f"layout: {' and '.join(sorted(group.values()))} must be alike, for a matched pair")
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
        raise SystemExit(f"layout: a follower needs an isolbox of at least l={needed_w + 2 * ISO_RING:.2f}u "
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
        sheet.box("Metal2", jog_x - INPUT_TRACK / 2, min(level, gate_y), jog_x + INPUT_TRACK / 2, max(level, gate_y))
        track(sheet, "Metal2", west + 0.15, jog_x, level, INPUT_TRACK)
        sheet.pin("Metal2", west, level - INPUT_TRACK / 2, west + 0.5, level + INPUT_TRACK / 2)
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


if __name__ == "__main__":
    if_buffer()
