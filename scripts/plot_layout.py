#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  -  generates doc/hv_core_layout.png from the built GDS
# ============================================================================
"""Render the hv_core layout to a PNG with the kit's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        print(f"plot_layout: no layout at {args.gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        print(f"plot_layout: {args.gds} holds no drawn top cell", file=sys.stderr)
        return 1

    # image height follows the cell's aspect ratio
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    layers = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
