#!/usr/bin/env python3
"""Picture of the drawn DAC for the documents."""
import os
import sys

import klayout.lay as lay

# capacitor, top-plate metal, control lines and the front end, from the top down
SHOWN = {(89, 44), (71, 20), (72, 20), (70, 20), (69, 20), (68, 20), (66, 20), (65, 20), (125, 44), (64, 20)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/therm_dac.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/therm_dac_layout.png"
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main()
