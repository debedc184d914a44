#!/usr/bin/env python3
"""Picture of the four drawn integrators from build/layout/ldi1.gds to ldi4.gds."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["ldi1", "ldi2", "ldi3", "ldi4"]
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
GAP_UM = 40.0


def combined(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldi")
    y = 0.0
    for name in CELLS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"{path} is missing; run make layout")
        part = db.Layout()
        part.read(path)
        source = part.cell(name)
        if source is None:
            raise SystemExit(f"{path} has no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.top)))
        y -= box.height() + GAP_UM
    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "ldi_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = combined(args.gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    shown = view.begin_layers()
    while not shown.at_end():
        node = shown.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        shown.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
