#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    source, image = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"Error: no layout at {source}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(str(source), 0)
    except RuntimeError as error:
        sys.exit(f"Error: {source} can't be read: {error}")
    tops = view.cellview(0).layout().top_cells()
    if len(tops) != 1:
        sys.exit(f"Error: {source} holds {len(tops)} top cells, not one")
    top = tops[0]

    # the kit's colours and stipples where the kit is installed
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if "PDK_ROOT" in os.environ and properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()

    box = top.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(db.DVector(margin, margin))
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), WIDTH, height)


if __name__ == "__main__":
    main(sys.argv)
