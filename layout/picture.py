"""Picture of a drawn cell for the datasheet: python3 layout/picture.py GDS PNG."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 640


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout/picture.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"error: no {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
