"""Draws build/layout/pixel.gds to doc/pixel_layout.png with the kit's KLayout layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE tools/plot_layout.py
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]


def main():
    gds = ROOT / "build" / "layout" / "pixel.gds"
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} is missing, run make layout first")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(ROOT / "doc" / "pixel_layout.png"), 760, 942)


if __name__ == "__main__":
    main()
