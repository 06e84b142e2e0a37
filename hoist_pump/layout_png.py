"""Picture of a drawn block: python layout_png.py GDS PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    # the kit's colours where the kit is installed, else KLayout's own
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              os.environ.get("PDK", "sky130A"),
                              "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()

    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    view.zoom_box(box)
    height = max(1, round(WIDTH * box.height() / box.width()))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv)
