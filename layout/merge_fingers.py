#!/usr/bin/env python3
import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"{path}: {error}") from None
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_subckt(lines, source, cell=None):
    """Return the lines before, inside and after the first .subckt (or the one named cell)."""
    head, body, tail = [], [], []
    state = "head"
    for line in lines:
        words = line.split()
        if state == "head":
            head.append(line)
            if (len(words) > 1 and words[0].lower() == ".subckt"
                    and (cell is None or words[1].lower() == cell.lower())):
                state = "body"
        elif state == "body" and words and words[0].lower() == ".ends":
            tail.append(line)
            state = "tail"
        elif state == "body":
            body.append(line)
        else:
            tail.append(line)
    if state != "tail":
        raise MergeError(f"{source}: no complete .subckt{'' if cell is None else ' ' + cell}")
    return head, body, tail


def transistor(line, source, needed=("w", "l")):
    """Read a MOS subcircuit call, or return None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    models = [word for word in words[1:] if word.lower() in MOS_MODELS]
    if not models:
        return None
    if len(words) < 6 or words[5].lower() not in MOS_MODELS:
        raise MergeError(f"{source}: {words[0]} does not read as drain gate source bulk model: {line.strip()}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{source}: {words[0]} has a stray word {word}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in needed:
        if key not in params:
            raise MergeError(f"{source}: {words[0]} has no {key}")
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
            "bulk": words[4], "model": words[5], "params": params}


def terminals(device):
    """Model, length, gate, bulk and the two other nets, in either order."""
    ends = tuple(sorted((device["drain"].lower(), device["source"].lower())))
    length = round(number(device["params"]["l"]) * 1e9, 3)
    return (device["model"].lower(), length, device["gate"].lower(), device["bulk"].lower(), ends)


def describe(key):
    model, length, gate, bulk, ends = key
    return f"{model} l={length / 1000:g}u gate {gate} bulk {bulk} between {ends[0]} and {ends[1]}"


def shorted(device):
    return len({device[net].lower() for net in ("drain", "gate", "source", "bulk")}) == 1


def schematic_devices(lines, cell, source):
    """The transistors of the cell's schematic netlist, by terminals."""
    _, body, _ = split_subckt(lines, source, cell)
    devices = OrderedDict()
    for line in body:
        device = transistor(line, source)
        if device is None or shorted(device):
            continue
        key = terminals(device)
        if key in devices:
            raise MergeError(f"{source}: {devices[key]['name']} and {device['name']} cannot be told "
                             f"apart by their terminals ({describe(key)})")
        devices[key] = device
    if not devices:
        raise MergeError(f"{source}: no transistor in .subckt {cell}")
    return devices


def merge(lines, source="netlist", schematic=None, schematic_source="schematic"):
    """Join the parallel fingers of each transistor in a flat extracted subcircuit.

    Fingers with the same gate, bulk, model, length and the same two other
    nets are one device: widths, junction areas and perimeters add up and ng
    counts the fingers. A finger drawn the other way round has its source and
    drain junctions swapped first. A transistor with all four terminals on one
    net is a shorted dummy and is left out. Every other line is kept as it is.

    Given the cell's schematic netlist, each joined transistor takes the name
    and the drain of the schematic device with the same terminals, and any
    device left without a partner on either side is an error. Without it, the
    transistors are numbered XM0, XM1, ...
    """
    head, body, tail = split_subckt(lines, source)

    # JOIN FINGERS
    devices = OrderedDict()
    kept = []
    fingers = dropped = 0
    for line in body:
        finger = transistor(line, source, needed=("w", "l", "ad", "as", "pd", "ps"))
        if finger is None:
            kept.append(line)
            continue
        params = finger["params"]
        if "ng" in params and number(params["ng"]) != 1:
            raise MergeError(f"{source}: {finger['name']} already has ng={params['ng']}")
        fingers += 1
        if shorted(finger):
            dropped += 1
            continue

        key = terminals(finger)
        ends = tuple(sorted((finger["drain"], finger["source"]), key=str.lower))
        device = devices.setdefault(key, {"drain": ends[0], "source": ends[1], "gate": finger["gate"],
                                          "bulk": finger["bulk"], "model": finger["model"],
                                          "l": params["l"], "fingers": [], "w": 0.0,
                                          "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                          "rest": {k: v for k, v in params.items()
                                                   if k not in ("w", "l", "ng", "ad", "as", "pd", "ps")}})
        swapped = finger["drain"].lower() != device["drain"].lower()
        device["fingers"].append(finger["name"])
        device["w"] += number(params["w"])
        device["ad"] += number(params["as" if swapped else "ad"])
        device["as"] += number(params["ad" if swapped else "as"])
        device["pd"] += number(params["ps" if swapped else "pd"])
        device["ps"] += number(params["pd" if swapped else "ps"])

    if not devices:
        raise MergeError(f"{source}: no transistor to merge")

    # NAME AFTER THE SCHEMATIC
    if schematic is None:
        for index, device in enumerate(devices.values()):
            device["name"] = f"XM{index}"
        named = list(devices.values())
    else:
        cell = head[-1].split()[1]
        reference = schematic_devices(schematic, cell, schematic_source)
        problems = []
        for key, device in devices.items():
            if key not in reference:
                problems.append(f"extracted {' '.join(device['fingers'])} ({describe(key)}) "
                                f"has no device in {schematic_source}")
        for key, device in reference.items():
            if key not in devices:
                problems.append(f"{schematic_source}: {device['name']} ({describe(key)}) "
                                f"has no extracted transistor")
        if problems:
            raise MergeError(f"{source}: " + "\n  ".join(["names do not follow the schematic:"] + problems))

        # The schematic's drain is kept, so that a probed current has its sign.
        named = []
        for key, partner in reference.items():
            device = devices[key]
            device["name"] = partner["name"]
            if device["drain"].lower() != partner["drain"].lower():
                device["drain"], device["source"] = device["source"], device["drain"]
                device["ad"], device["as"] = device["as"], device["ad"]
                device["pd"], device["ps"] = device["ps"], device["pd"]
            named.append(device)

    merged = []
    for device in named:
        rest = " ".join(f"{k}={v}" for k, v in device["rest"].items())
        merged.append(
            f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
            f"{device['model']} w={device['w'] * 1e6:.6g}u l={device['l']} ng={len(device['fingers'])} "
            f"ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
            f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u {rest}".rstrip())
    summary = (f"* {fingers} fingers joined into {len(merged)} transistors, "
               f"{dropped} shorted dummies left out")
    return head + [summary] + merged + kept + tail, len(merged), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Join the fingers of an extracted flat netlist into one transistor each.")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("output", help="merged netlist")
    parser.add_argument("--schematic", help="the cell's schematic netlist, whose device names the transistors take")
    arguments = parser.parse_args(argv)
    try:
        schematic = None if arguments.schematic is None else read_lines(arguments.schematic)
        lines, count, dropped = merge(read_lines(arguments.extracted), arguments.extracted,
                                      schematic, arguments.schematic)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    sources = arguments.extracted
    if arguments.schematic is not None:
        sources += f" with the names of {arguments.schematic}"
    with open(arguments.output, "w") as handle:
        handle.write(f"* Generated by layout/merge_fingers.py from {sources}\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{arguments.output}: {count} transistors, {dropped} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
