#!/usr/bin/env python3
"""A PNG of a drawn cell from its GDS, through KLayout's Python module (run with $PYTHON_EXE)."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Wells, implants and markers hide the devices at this scale
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (75, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot_layout: no {args.gds}", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    if top is None:
        print(f"plot_layout: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), index)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
