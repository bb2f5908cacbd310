#!/usr/bin/env python3
"""VCO core layout picture."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 100_000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/vco_core.gds")
    parser.add_argument("--out", default="doc/vco_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # Check the inputs
    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"layout_png: {gds} is missing, run make layout first")
    layer_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_file.is_file():
        sys.exit(f"layout_png: layer properties {layer_file} are missing")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(args.width * box.height() / box.width()))

    # Shrink the picture until it fits the size limit
    width = args.width
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    while True:
        view.save_image_with_options(str(out), width, height, 1, 2, 0, db.DBox(), False)
        size = out.stat().st_size
        print(f"layout_png: {out} {width} x {height} px, {size} bytes")
        if size < MAX_BYTES:
            break
        if width < 200:
            sys.exit(f"layout_png: {out} stays over {MAX_BYTES} bytes")
        width = int(width * 0.8)
        height = int(height * 0.8)


if __name__ == "__main__":
    main()
