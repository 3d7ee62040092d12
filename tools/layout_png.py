"""Draw a GDS cell with the kit's layer colours into a small PNG for the README and datasheet."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=960)
    args = parser.parse_args()

    layers = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, layers, True)
    layout = view.cellview(0).layout()
    top = layout.cell(args.cell)
    if top is None:
        raise SystemExit(f"no cell {args.cell} in {args.gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = int(args.width * box.height() / box.width()) + 40
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
