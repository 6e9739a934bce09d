#!/usr/bin/env python3
# =============================================================================
# layout_png.py  PNG of a GDS drawn with KLayout's LayoutView
# =============================================================================
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from cerloom import tech

HIDDEN = ("nsdm", "psdm", "lvtn", "npc", "prBoundary", "text")


def render(gds, png, width=1600, height=1600):
    view = lay.LayoutView()
    view.load_layout(str(gds), str(tech.layer_file()), True)
    view.max_hier()
    for layer in view.each_layer():
        if any(layer.name.startswith(name) or name in layer.source for name in HIDDEN):
            layer.visible = False
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS as a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=1600, help="width and height in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"error: {args.gds}: no such GDS", file=sys.stderr)
        return 1
    render(args.gds, args.png, args.size, args.size)
    print(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
