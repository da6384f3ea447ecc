#!/usr/bin/env python3
# ============================================================================
# plot_primitives.py -- pictures of the primitive demo layouts
# ============================================================================
"""Renders the built GDS of demo cells to PNG with KLayout's layout view.

usage: $PYTHON_EXE doc/plot_primitives.py [GDS_DIR] [OUT_DIR]
GDS_DIR defaults to build/gds (make views writes it) and OUT_DIR to doc/img.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ["demo_pair", "demo_mirror", "demo_mosaic"]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"{LAYER_PROPERTIES}: no layer properties")
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.zoom_fit()
    view.save_image(str(png), 1000, 640)


def main():
    gds_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds")
    out_dir = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/img")
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        gds = gds_dir / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds}: not built, run make views first")
        render(gds, out_dir / f"{cell}.png")
        print(out_dir / f"{cell}.png")


if __name__ == "__main__":
    main()
