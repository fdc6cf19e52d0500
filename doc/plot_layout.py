#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay


def plot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.zoom_box(db.DBox(box))
    view.save_image(png, width, height)


if __name__ == "__main__":
    args = sys.argv[1:]
    plot(args[0] if args else "build/layout/sar_dac.gds", args[1] if len(args) > 1 else "doc/sar_dac_layout.png",
         int(args[2]) if len(args) > 2 else 1600)
