"""Draws a GDS with the kit's layer colours to a PNG (run in KLayout's Python)."""
import os
import sys

import klayout.lay as lay


def main(gds, png, longest=1200):
    if not os.path.isfile(gds):
        sys.exit(f"Error: no GDS at {gds}")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"Error: no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
    scale = longest / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
