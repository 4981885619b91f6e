"""A small PNG of a drawn block, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX = 800
HEIGHT_PX = 600


def render(gds, png):
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such GDS file; run 'make layout' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), str(properties), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m layout.png GDS PNG")
    render(sys.argv[1], sys.argv[2])
