"""Draws a GDS to a PNG with KLayout and the kit's layer colours (run with $PYTHON_EXE: it needs klayout)."""

import os
import sys

import klayout.lay as lay

# drawing layers shown, as GDS layer/datatype
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 13),  # res_high_po body
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # capm
}

WIDTH = 1600
HEIGHT = 880


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
