#!/usr/bin/env python3
"""Picture of the routed controller"""

import argparse
import os
import sys

import klayout.lay as lay

# Fill shapes (datatype 22) hide the routing, so they are left out of the picture.
FILL_DATATYPE = 22


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of the controller's final GDS.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"layout_png: {args.gds}: no such file", file=sys.stderr)
        return 1

    # Load with the platform's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["FLOW_HOME"], "platforms/ihp-sg13g2/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # Hide fill
    for layer in view.each_layer():
        if layer.source_datatype == FILL_DATATYPE:
            layer.visible = False

    # Write
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    print(f"layout_png: wrote {args.png}, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
