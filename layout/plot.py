"""Plot of the drawn half bridge: wells, diffusion, poly, m1-m3 and the m4/m5 plates' outlines.

Usage: $PYTHON_EXE layout/plot.py build/layout/half_bridge.gds doc/half_bridge_layout.png
(KLayout's Python, which has klayout.db and klayout.lay).
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: (fill colour, dither pattern; 1 = hollow, outline only)
LAYERS = {
    (64, 20): (0x8c8c00, 1),    # n-well
    (65, 20): (0x00a000, 0),    # diffusion
    (65, 44): (0x009090, 0),    # tap
    (66, 20): (0xd00000, 0),    # poly
    (68, 20): (0x3050ff, 9),    # m1
    (69, 20): (0xd000d0, 9),    # m2
    (70, 20): (0x00c8c8, 13),   # m3
    (71, 20): (0xff8c00, 1),    # m4 plates
    (72, 20): (0xffffff, 1),    # m5 plates
}


def plot(gds, png, width=520, height=2000):
    """Render gds's top cell, all levels, to png at width x height pixels."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#000000")
    for (layer, datatype), (colour, dither) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])
