"""Renders each drawn block's GDS in build/layout to a small PNG in doc/layout."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 640


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(160, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, min(height, 2 * WIDTH))


def main():
    blocks = sys.argv[1:] or sorted(path.stem for path in (ROOT / "layout").glob("*.tcl"))
    for block in blocks:
        gds = ROOT / "build" / "layout" / f"{block}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds} is missing: run make layout first")
        render(gds, ROOT / "doc" / "layout" / f"{block}.png")


if __name__ == "__main__":
    main()
