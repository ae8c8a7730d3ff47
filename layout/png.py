# ==============================================================================
# png.py               picture of a drawn cell from its GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

# Drawing layers shown, GDS layer/datatype
SHOWN = {
    "64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20",
    "89/44", "66/13", "64/18",
}


def render(gds, png, width):
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layer_props = os.path.join(os.environ["PDK_ROOT"],
                               "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layer_props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Hide markers, implants and labels so that wells, diffusion and metals stay legible
    for node in view.each_layer():
        source = node.source.split("@")[0]
        node.visible = source in SHOWN

    bbox = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, int(width * bbox.height() / bbox.width()))
    view.resize(width, height)
    view.zoom_box(bbox)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: png.py CELL.gds CELL.png WIDTH")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]))
