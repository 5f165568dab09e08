#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_png.py: PNG picture of a drawn cell from its GDS
# -----------------------------------------------------------------------------
"""Usage: layout_png.py GDS --out PNG [--width PIXELS] [--layers LYP]"""

import argparse
import os
import sys

import klayout.lay as lay

# drawing layers shown; cuts and implants would only hide the wiring
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=720)
    parser.add_argument("--layers", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")
    if not os.path.isfile(args.layers):
        sys.exit(f"layout_png: no layer properties at {args.layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()

    # only the listed layers, each drawn from its own source
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    view.zoom_fit()
    box = view.box()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
