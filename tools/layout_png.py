#!/usr/bin/env python3
"""Draw a GDS to a small PNG for the block notes (make layout-png; needs KLayout's Python module).

    python3 tools/layout_png.py build/layout/CELL.gds doc/CELL_layout.png

The kit's layer properties colour the layers when they are found under $PDK_ROOT."""

import os
import sys

import klayout.lay as lay


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no {gds} (run make layout first)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                         "tech", "sg13g2.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 800)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
