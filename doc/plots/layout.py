import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LONGER_SIDE = 800
MARGIN = 2.0


def picture(cell, layout_folder, image_folder):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#ffffff")
    view.set_config("text-font", "2")
    view.set_config("text-lazy-rendering", "false")
    view.load_layout(str(Path(layout_folder) / f"{cell}.gds"), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Magic centres each port label on its point, so a label on the cell's edge needs a
    # margin of about its own width.
    box = view.active_cellview().cell.dbbox().enlarged(MARGIN)
    scale = LONGER_SIDE / max(box.width(), box.height())
    width, height = round(scale * box.width()), round(scale * box.height())
    image = Path(image_folder) / f"{cell}.png"
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(image), width, height, 0, 1, 0, box, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--layouts", default="build/gds")
    parser.add_argument("--images", default="doc/images")
    arguments = parser.parse_args()
    for cell in arguments.cells:
        picture(cell, arguments.layouts, arguments.images)


if __name__ == "__main__":
    main()
