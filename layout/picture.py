#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py  small PNG of a drawn cell
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 480


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"picture: {png}, {WIDTH} x {height} pixels of {box.width():.0f} x {box.height():.0f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: picture.py CELL.gds CELL.png", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
