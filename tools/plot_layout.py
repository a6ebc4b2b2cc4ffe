"""Draws the pixel and its row of eight from build/layout to PNGs in doc/, in the kit's KLayout colours.

Run with the Python that has the klayout module: $PYTHON_EXE tools/plot_layout.py
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# GDS, PNG and image size in pixels, kept near the cells' aspect ratios
PLOTS = [
    ("pixel.gds", "pixel_layout.png", 760, 1213),
    ("pixel_row.gds", "pixel_row_layout.png", 1600, 272),
]


def plot(gds, png, width, height, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), width, height)


def main():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for gds_name, png_name, width, height in PLOTS:
        gds = ROOT / "build" / "layout" / gds_name
        if not gds.is_file():
            sys.exit(f"plot_layout: {gds} is missing, run make layout first")
        plot(gds, ROOT / "doc" / png_name, width, height, properties)


if __name__ == "__main__":
    main()
