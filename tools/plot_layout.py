# ============================================================================
# plot_layout.py          Generates doc/fuksa_dac_array.png from the GDS
# ============================================================================
"""Usage: $PYTHON_EXE tools/plot_layout.py GDS PNG  (make layout-png)"""

import os
import sys

import klayout.lay as lay

from png_text import add_text

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers shown, as GDS layer and datatype
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20)}
HEIGHT = 1200


def main(gds, png):
    if not os.environ.get("PDK_ROOT"):
        sys.exit("plot_layout: PDK_ROOT is not set")
    properties = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if not os.path.isfile(gds):
        sys.exit("plot_layout: no GDS at " + gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
        view.set_layer_properties(layers, node)
        layers.next()
    if shown == 0:
        sys.exit("plot_layout: none of the drawing layers is in " + properties)

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    width = int(HEIGHT * box.width() / box.height())
    view.save_image_with_options(png, width, HEIGHT, 0, 1, 0, box, False)
    add_text(png, "Description",
             "The DAC array as drawn by layout/fuksa_dac_array.tcl (make layout), "
             "pictured from its GDS by tools/plot_layout.py (make layout-png)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
