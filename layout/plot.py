#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STYLE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (128, 0)}


def plot(cell, longest=900):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(STYLE)
    view.add_missing_layers()

    # marker and heat layers only clutter the picture
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    # the longer side of the picture is longest pixels, which keeps it small
    scale = longest / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"{cell} -> {os.path.relpath(png, ROOT)}  {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["input_port", "summing_stage", "interstage", "squaring_stage", "bias", "if_buffer"]:
        plot(name)
