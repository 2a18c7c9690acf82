"""Render a GDS layout to a PNG with the kit's KLayout layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 2, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
