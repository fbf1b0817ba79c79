"""Picture of the routed loop logic from the flow's GDS"""

import os
import sys

import klayout.lay as lay

ROUTING = ("M2", "M3", "M4", "M5", "M6", "M7")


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

    # Show the routing metals only, solid
    # The kit's layer table hatches every front-end layer, which hides the
    # routes at this size.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        words = node.name.split()
        node.visible = len(words) >= 2 and words[-1] == "drawing" and words[-2] in ROUTING
        node.dither_pattern = 0
        layers.next()

    # Draw a small image
    print(f"plot_layout: drawing {gds} into {png}", flush=True)
    view.save_image_with_options(png, 900, 900, 0, 0, 0, view.box(), False)
    print(f"plot_layout: {os.path.getsize(png)} bytes", flush=True)


if __name__ == "__main__":
    main()
