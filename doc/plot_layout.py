#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn core from its GDS
# ---------------------------------------------------------------------------
# Generates doc/vco_core_layout.png from build/layout/vco_core.gds (make
# layout). Run with the klayout-enabled Python: $PYTHON_EXE doc/plot_layout.py
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "vco_core.gds"
PNG = ROOT / "doc" / "vco_core_layout.png"
PIXELS = 900


def main():
    if not GDS.exists():
        print(f"plot_layout: {GDS} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), PIXELS, PIXELS)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
