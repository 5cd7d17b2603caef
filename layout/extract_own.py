#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
from merge_fingers import MergeError, merge, number, read_lines, split_subckt

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
TOLERANCE = 0.01

# LAYERS
ACTIV, PSD, CONT, NWELL, RECOG_DIODE, TEXT = (1, 0), (14, 0), (6, 0), (31, 0), (99, 31), (63, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0)]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]

# The same extraction as the sign-off command's for a drawn cell: the
# flattened layout, capacitance only, no threshold.
MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "flat"] eq 0}} {{ error {{the cell was not read}} }}
load "flat"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class ExtractError(Exception):
    pass


def subckt(lines, source, cell):
    """Ports and body lines of the subcircuit cell in a netlist's lines, comments left out."""
    head, body, _ = split_subckt(lines, source, cell)
    return head[-1].split()[2:], [line for line in body if line.split() and not line.lstrip().startswith("*")]


def magic(gds, work):
    """Magic's flat netlist of the layout's top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    top.name = "flat"
    layout.write(str(work / "flat.gds"))
    (work / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=work / "flat.gds"))
    (work / "flat.spice").unlink(missing_ok=True)
    with open(work / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(work / "extract.tcl")],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=600, check=False)
    text = (work / "extract.log").read_text()
    if "SCRIPT FINISHED" not in text or not (work / "flat.spice").exists():
        raise ExtractError(f"Magic did not finish; see {work / 'extract.log'}")
    return subckt(read_lines(work / "flat.spice"), "Magic's netlist", "flat")


def isolboxes(gds):
    """Each drawn isolbox: its outline's l and w, and the nets of its p-well, NWell ring and substrate.

    A box is found as the kit's LVS deck finds it, by the diode recognition
    marker with the text 'isolbox' on it. Each net is the labelled metal net
    that the contacts of a tap reach: the ptaps inside the box for the p-well,
    the ntap of its ring for the NWell, and the ptaps outside every box for
    the substrate. Taps of one kind and place on two nets are an error.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def shapes(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    metals = [l2n.make_layer(layout.layer(*spec), f"metal{k + 1}") for k, spec in enumerate(METALS)]
    cuts = [l2n.make_layer(layout.layer(*spec), f"via{k + 1}") for k, spec in enumerate(CUTS)]
    for region in [cont] + metals + cuts:
        l2n.connect(region)
    l2n.connect(cont, metals[0])
    for k, cut in enumerate(cuts):
        l2n.connect(metals[k], cut)
        l2n.connect(cut, metals[k + 1])
    for k, spec in enumerate(LABELS):
        l2n.connect(metals[k], l2n.make_text_layer(layout.layer(*spec), f"label{k + 1}"))
    l2n.extract_netlist()

    contacts = shapes(CONT)
    activ, psd, nwell = shapes(ACTIV), shapes(PSD), shapes(NWELL)
    ptap = activ & psd
    ntap = (activ - psd) & nwell

    def net_of(taps, where):
        names = set()
        for contact in contacts.interacting(taps & where).each():
            net = l2n.probe_net(cont, contact.bbox().center())
            if net is None or not net.name:
                raise ExtractError(f"the tap contact at {contact.bbox().center()} reaches no labelled net")
            names.add(net.name)
        if len(names) != 1:
            raise ExtractError(f"taps meant for one net reach {sorted(names) or 'no net'} ({where.bbox()})")
        return names.pop()

    marker = shapes(RECOG_DIODE).merged()
    named = [text for text in db.Texts(top.begin_shapes_rec(layout.layer(*TEXT))).each()
             if text.string.lower() == "isolbox"]
    holes = nwell.holes() - nwell
    boxes = []
    for polygon in marker.each():
        box = db.Region(polygon)
        if not any(box.interacting(db.Region(text.bbox().enlarged(1))).count() for text in named):
            continue
        inner = holes & db.Region(polygon.bbox())
        if inner.is_empty():
            raise ExtractError(f"the isolbox at {polygon.bbox()} has no p-well inside its ring")
        boxes.append({"l": polygon.bbox().width() * layout.dbu, "w": polygon.bbox().height() * layout.dbu,
                      "isosub": net_of(ptap, inner), "nwell": net_of(ntap, box - inner)})
    filled = (marker + marker.holes()).merged()
    substrate = net_of(ptap - filled, db.Region(top.bbox()) - filled)
    for box in boxes:
        box["bn"] = substrate
    return boxes


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Extract a drawn cell that holds the kit's isolbox: Magic's netlist and capacitances, "
                    "with each isolbox found from its drawn marker and matched to the schematic.")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", help="default build/netlist/CELL.spice")
    parser.add_argument("--output", help="default build/extracted/CELL.spice")
    arguments = parser.parse_args(argv)
    cell = arguments.cell
    gds = Path(arguments.gds or ROOT / "build" / "gds" / f"{cell}.gds")
    schematic = Path(arguments.schematic or ROOT / "build" / "netlist" / f"{cell}.spice")
    output = Path(arguments.output or ROOT / "build" / "extracted" / f"{cell}.spice")
    work = output.parent / f"{cell}.magic"
    work.mkdir(parents=True, exist_ok=True)
    output.parent.mkdir(parents=True, exist_ok=True)

    try:
        for path in (gds, schematic):
            if not path.exists():
                raise ExtractError(f"no {path}")
        schematic_lines = read_lines(schematic)
        ports, body = subckt(schematic_lines, str(schematic), cell)
        drawn_ports, lines = magic(gds, work)
        missing = [port for port in ports if port not in drawn_ports]
        extra = [port for port in drawn_ports if port not in ports]
        if missing or extra:
            raise ExtractError(f"ports differ from the schematic: missing {missing}, extra {extra}")

        # ISOLBOXES
        wanted = []
        for line in body:
            words = line.split()
            if words[0][0] in "xX" and "isolbox" in [word.lower() for word in words]:
                nets = [word for word in words[1:] if "=" not in word][:3]
                size = {key: float(re.sub("u$", "", value)) for key, value in
                        (word.split("=", 1) for word in words if "=" in word) if key in ("l", "w")}
                wanted.append({"name": words[0], "nets": nets, **size})
        drawn = isolboxes(gds)
        found = []
        for device in wanted:
            partner = [box for box in drawn if [box["isosub"], box["nwell"], box["bn"]] == device["nets"]]
            if len(partner) != 1:
                raise ExtractError(f"{device['name']} ({' '.join(device['nets'])}) has {len(partner)} drawn isolboxes "
                                   f"on the same nets; drawn: {drawn}")
            box = partner[0]
            for key in ("l", "w"):
                if abs(box[key] - device[key]) > TOLERANCE * device[key]:
                    raise ExtractError(f"{device['name']}: {key} is {device[key]:g} um in the schematic and "
                                       f"{box[key]:g} um drawn")
            found.append(f"{device['name']} {box['isosub']} {box['nwell']} {box['bn']} isolbox "
                         f"l={box['l']:.4g}u w={box['w']:.4g}u")
        if len(drawn) != len(wanted):
            raise ExtractError(f"{len(drawn)} isolboxes drawn, {len(wanted)} in the schematic")

        # TRANSISTORS
        # Joined by terminals and named after the schematic, which fails on
        # any transistor without a partner; the widths and finger counts must
        # agree as well.
        joined, _, _ = merge([f".subckt {cell} {' '.join(ports)}"] + lines + [".ends"], "Magic's netlist",
                             schematic_lines, str(schematic))
        sizes = {}
        for line in body:
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if "ng" in params:
                sizes[words[0].lower()] = (number(params["w"]), int(number(params["ng"])))
        for line in joined:
            words = line.split()
            if words and words[0].lower() in sizes:
                params = dict(word.split("=", 1) for word in words if "=" in word)
                width, fingers = sizes[words[0].lower()]
                if abs(number(params["w"]) - width) > TOLERANCE * width or int(params["ng"]) != fingers:
                    raise ExtractError(f"{words[0]}: w={params['w']} ng={params['ng']} drawn, "
                                       f"w={width * 1e6:g}u ng={fingers} in the schematic")
    except (ExtractError, MergeError, OSError, subprocess.SubprocessError) as error:
        print(f"extract_own: {cell}: {error}", file=sys.stderr)
        return 1

    # NETLIST
    # Magic's capacitors are renamed Cw as in the sign-off command's netlists.
    devices = [line for line in lines if not line.startswith("C")]
    capacitors = [re.sub(r"^C", "Cw", line.split(" $")[0]) for line in lines if line.startswith("C")]
    with open(output, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic (capacitance only) with its isolbox devices from the drawn "
                     f"markers; generated by layout/extract_own.py\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        handle.write("\n".join(devices + found + capacitors) + "\n")
        handle.write(f".ends {cell}\n")
    total = sum(float(re.sub("f$", "", line.split()[3])) for line in capacitors)
    print(f"{output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}: {len(devices)} devices, "
          f"{len(found)} isolboxes, {len(capacitors)} capacitors, {total:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
