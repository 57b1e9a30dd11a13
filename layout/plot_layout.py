#!/usr/bin/env python3
"""A PNG of drawn cells from their GDS, side by side, through KLayout's Python module (run with $PYTHON_EXE)."""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# Wells, implants and markers hide the devices at this scale
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (75, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


GAP_UM = 10.0


def side_by_side(pairs, path):
    """Copies each GDS's cell into one layout, left to right with a gap; returns the top's name."""
    target = db.Layout()
    top = target.create_cell("cells")
    x = 0.0
    for gds, name in pairs:
        source = db.Layout()
        source.read(gds)
        cell = source.cell(name)
        if cell is None:
            raise ValueError(f"no cell {name} in {gds}")
        copy = target.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    target.write(path)
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("cells", nargs="+", metavar="GDS:CELL")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    pairs = []
    for item in args.cells:
        gds, _, name = item.rpartition(":")
        if not gds or not name or not os.path.isfile(gds):
            print(f"plot_layout: no cell {item} (give GDS:CELL of a GDS that exists)", file=sys.stderr)
            return 1
        pairs.append((gds, name))
    if len(pairs) == 1:
        gds, cell = pairs[0]
    else:
        gds = os.path.join(tempfile.mkdtemp(), "cells.gds")
        try:
            cell = side_by_side(pairs, gds)
        except (ValueError, RuntimeError) as error:
            print(f"plot_layout: {error}", file=sys.stderr)
            return 1
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        print(f"plot_layout: no cell {cell} in {gds}", file=sys.stderr)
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
