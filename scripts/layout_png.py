"""Picture of the drawn LO core for the documents: tripler above lo_amp, in the kit's layer
colours, from the GDS that `make layout` writes."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="one GDS file a cell, top to bottom")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()

    # Both files hold the kit's npn13G2 and generated cells of the same names and contents.
    layout = db.Layout()
    for path in args.gds:
        layout.read(path)
    top = layout.create_cell("lo_core")
    y = 0.0
    for path in args.gds:
        cell = layout.cell(os.path.splitext(os.path.basename(path))[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.top)))
        y -= box.height() + 10.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, args.width, args.height)


if __name__ == "__main__":
    main()
