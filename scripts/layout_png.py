"""Render the drawn core to a PNG with the kit's layer colours, turned on its side to fit a page."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=150)
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    core = layout.top_cell()
    turned = layout.create_cell("core_turned")
    turned.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Trans.R90)))
    view.select_cell(turned.cell_index(), index)
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
