"""Layout picture and area"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        sys.exit(f"png: no layer properties at {path} (is PDK_ROOT set?)")
    return path


def main():
    parser = argparse.ArgumentParser(description="Draw a cell of a GDS file into a PNG and print its area")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    parser.add_argument("--height", type=int, default=480)
    parser.add_argument("--no-image", action="store_true", help="print the area only")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"png: no layout at {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"png: {args.gds} has no cell {args.cell}")
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"png: cell {args.cell} is empty")
    print(f"{args.cell}: {box.width():.2f} um x {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    if args.no_image:
        return

    # Draw every level of the hierarchy on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, 0)
    view.load_layer_props(layer_properties())
    view.select_cell(view.cellview(0).layout().cell(args.cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.png, args.width, args.height, 0, 0, 0, db.DBox(), False)
    print(f"png: wrote {args.png}")


if __name__ == "__main__":
    main()
