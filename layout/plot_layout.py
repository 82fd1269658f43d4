# Generator of doc/mongmrc_ota_layout.png: draws the built GDS with the PDK's KLayout layer colours.
import os
import sys

import klayout.lay as lay

SHOWN = {"nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing", "met1.drawing",
         "met2.drawing", "met3.drawing", "rpm.drawing"}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.name.split(" ")[0] in SHOWN or props.source_name in SHOWN
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 900, 1000)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
