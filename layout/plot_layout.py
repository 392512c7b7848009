"""Draw the core's layout from its GDS into a small PNG"""

import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, pdk_root):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(f"{pdk_root}/{LAYER_PROPERTIES}")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS PNG PDK_ROOT")
    main(*sys.argv[1:])
