#!/usr/bin/env python3
# ==========================================================================
# layout_png.py: picture of the drawn DAC array and drivers
# ==========================================================================
"""Write doc/cdac_layout.png from build/gds/cdac_side.gds with KLayout's
layer colours. Runs under KLayout's Python ($PYTHON_EXE)."""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/cdac_side.gds")
    parser.add_argument("--out", default="doc/cdac_layout.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
