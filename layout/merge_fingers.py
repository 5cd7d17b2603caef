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


def merge(lines, source="netlist"):
    """Join the parallel fingers of each transistor in a flat extracted subcircuit.

    Fingers with the same gate, bulk, model, length and the same two other
    nets are one device: widths, junction areas and perimeters add up and ng
    counts the fingers. A finger drawn the other way round has its source and
    drain junctions swapped first. A transistor with all four terminals on one
    net is a shorted dummy and is left out. Every other line is kept as it is.
    """
    head, body, tail = [], [], []
    state = "head"
    for line in lines:
        words = line.split()
        if state == "head":
            head.append(line)
            if words and words[0].lower() == ".subckt":
                state = "body"
        elif state == "body" and words and words[0].lower() == ".ends":
            tail.append(line)
            state = "tail"
        elif state == "body":
            body.append(line)
        else:
            tail.append(line)
    if state != "tail":
        raise MergeError(f"{source}: no complete .subckt")

    devices = OrderedDict()
    kept = []
    fingers = dropped = 0
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or words[5] not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source_net, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise MergeError(f"{source}: {words[0]} has no {key}")
        if "ng" in params and number(params["ng"]) != 1:
            raise MergeError(f"{source}: {words[0]} already has ng={params['ng']}")
        fingers += 1
        if drain == gate == source_net == bulk:
            dropped += 1
            continue

        ends = tuple(sorted((drain, source_net)))
        key = (model, params["l"], gate, bulk, ends)
        device = devices.setdefault(key, {"drain": ends[0], "source": ends[1], "w": 0.0, "ng": 0,
                                          "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                          "rest": {k: v for k, v in params.items()
                                                   if k not in ("w", "ad", "as", "pd", "ps")}})
        swapped = drain != device["drain"]
        device["w"] += number(params["w"])
        device["ng"] += 1
        device["ad"] += number(params["as" if swapped else "ad"])
        device["as"] += number(params["ad" if swapped else "as"])
        device["pd"] += number(params["ps" if swapped else "pd"])
        device["ps"] += number(params["pd" if swapped else "ps"])

    if not devices:
        raise MergeError(f"{source}: no transistor to merge")

    merged = []
    for index, ((model, length, gate, bulk, _), device) in enumerate(devices.items()):
        rest = " ".join(f"{k}={v}" for k, v in device["rest"].items() if k not in ("l", "ng"))
        merged.append(
            f"XM{index} {device['drain']} {gate} {device['source']} {bulk} {model} "
            f"w={device['w'] * 1e6:.6g}u l={length} ng={device['ng']} "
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
    arguments = parser.parse_args(argv)
    try:
        lines, count, dropped = merge(read_lines(arguments.extracted), arguments.extracted)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(f"* Generated by layout/merge_fingers.py from {arguments.extracted}\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{arguments.output}: {count} transistors, {dropped} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
