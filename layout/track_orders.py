#!/usr/bin/env python3
"""Gate-track orders of the summing stage against LO coupling into the RF pair.

Draws the summing stage with every order of the four gate tracks in one row
while the other row keeps the drawn order, extracts each with Magic
(capacitance only, `signoff extract`), and reads the coupling between the RF
and LO gate nets. A differential LO reaches the RF pins differentially in
proportion to

    D = C(x_p, y_p) - C(x_p, y_n) - C(x_n, y_p) + C(x_n, y_n)

and each row adds its own part to D, so the two rows are searched one at a
time and their parts added. The table lists the pairs of orders with the
smallest |D|, then the smallest total RF-to-LO coupling. It runs in a scratch
root under build/track_orders, outside CI, in about a minute and a half.
"""

import collections
import contextlib
import io
import itertools
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRATCH = os.path.join(ROOT, "build", "track_orders")
CELL = "summing_stage"
NETS = ("x_p", "x_n", "y_p", "y_n")

sys.path.insert(0, HERE)
import drawing  # noqa: E402
import summing_stage  # noqa: E402


def prepare():
    if os.path.isdir(SCRATCH):
        shutil.rmtree(SCRATCH)
    os.makedirs(os.path.join(SCRATCH, "build", "gds"))
    source = os.path.join(ROOT, "build", "netlist")
    if not os.path.isfile(os.path.join(source, f"{CELL}.spice")):
        raise SystemExit("track_orders: build/netlist is missing (make netlist)")
    shutil.copytree(source, os.path.join(SCRATCH, "build", "netlist"))
    config = open(os.path.join(ROOT, "signoff", f"{CELL}.toml")).read()
    lines = [line for line in config.splitlines() if not line.startswith("extracted = ")]
    with open(os.path.join(SCRATCH, "magic.toml"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def coupling(orders):
    """(D, total RF-to-LO coupling) in fF of the stage drawn with these track orders."""
    drawing.ROOT = SCRATCH
    drawn = summing_stage.draw_stage

    def with_orders(*args, **keys):
        keys["track_orders"] = orders
        return drawn(*args, **keys)

    summing_stage.draw_stage = with_orders
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            summing_stage.summing_stage()
    finally:
        summing_stage.draw_stage = drawn
    result = subprocess.run(["signoff", "extract", "magic.toml", CELL], cwd=SCRATCH, capture_output=True, text=True)
    netlist = os.path.join(SCRATCH, "build", "extracted", f"{CELL}.spice")
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise SystemExit(f"track_orders: extraction failed for {orders}:\n{result.stdout}{result.stderr}")
    pair = collections.defaultdict(float)
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0] in "Cc":
                pair[frozenset(words[1:3])] += float(words[3]) * 1e15
    os.remove(netlist)

    def c(a, b):
        return pair[frozenset((a, b))]

    d = c("x_p", "y_p") - c("x_p", "y_n") - c("x_n", "y_p") + c("x_n", "y_n")
    total = sum(c(a, b) for a in ("x_p", "x_n") for b in ("y_p", "y_n"))
    return d, total


def main():
    prepare()
    drawn = summing_stage.SUMMING_TRACKS
    parts = {}
    for row in (0, 1):
        for order in itertools.permutations(NETS):
            orders = list(drawn)
            orders[row] = list(order)
            parts[(row, order)] = coupling(tuple(orders))
            print(f"row {row + 1} {' '.join(order):<15} D {parts[(row, order)][0]:+.3f} fF  "
                  f"total {parts[(row, order)][1]:.3f} fF", flush=True)
    base = coupling(tuple(drawn))
    ranked = []
    for first in itertools.permutations(NETS):
        for second in itertools.permutations(NETS):
            d = parts[(0, first)][0] + parts[(1, second)][0] - base[0]
            total = parts[(0, first)][1] + parts[(1, second)][1] - base[1]
            ranked.append((abs(d), total, first, second, d))
    ranked.sort()
    print()
    print("best pairs of orders, nearest the row first (D is the sum of the rows' parts)")
    for _, total, first, second, d in ranked[:10]:
        print(f"row 1 {' '.join(first):<15} row 2 {' '.join(second):<15} D {d:+.3f} fF  total {total:.3f} fF")
    print(f"drawn: D {base[0]:+.3f} fF, total {base[1]:.3f} fF")


if __name__ == "__main__":
    main()
