#!/usr/bin/env python3
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 520


# The kit's layer colours, every level of the hierarchy, no cell frames.
def main():
    if len(sys.argv) != 4:
        print("usage: plot.py LAYOUT.gds LAYERS.lyp OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], True)
    view.load_layer_props(sys.argv[2])
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.zoom_fit()
    view.save_image(sys.argv[3], WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
