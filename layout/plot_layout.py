# ----------------------------------------------------------------------------
# layout/plot_layout.py   PNG of a GDS layout with the kit's colours
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 1000
HEIGHT = 620


def plot(gds, png, layer_properties):
    """Renders every layer of the top cell, all levels, to png."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    plot(sys.argv[1], sys.argv[2], properties)
    print(f"plot_layout.py: wrote {sys.argv[2]}")
