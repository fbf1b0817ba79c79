"""Picture of the routed loop logic from the flow's GDS"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUTPUT.png [LAYERS.lyp]")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.exists(gds):
        raise SystemExit(f"plot_layout: {gds} missing")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if len(sys.argv) == 4:
        view.load_layer_props(sys.argv[3])
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    # Draw a small image
    print(f"plot_layout: drawing {gds} into {png}", flush=True)
    view.save_image_with_options(png, 900, 900, 0, 0, 0, None, False)
    print(f"plot_layout: {os.path.getsize(png)} bytes", flush=True)


if __name__ == "__main__":
    main()
