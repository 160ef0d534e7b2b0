#!/usr/bin/env python3
"""Draws a small PNG of a drawn cell from its GDS, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=480)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png: no {args.gds}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"layout_png: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the cell's own aspect ratio
    box = view.active_cellview().cell.dbbox()
    aspect = box.height() / box.width() if box.width() else 1
    width = args.size if aspect <= 1 else round(args.size / aspect)
    height = round(width * aspect)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), width, height)


if __name__ == "__main__":
    main()
