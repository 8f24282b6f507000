# =============================================================================
# plot.py  Picture of a drawn layout through KLayout
# =============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, colour
LAYERS = [
    ((64, 20), 0xb0d0b0),   # nwell
    ((65, 20), 0x40a040),   # diffusion
    ((65, 44), 0x60c060),   # tap
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0x9070c0),   # li
    ((68, 20), 0x4060e0),   # metal 1
    ((69, 20), 0xe0a020),   # metal 2
    ((70, 20), 0x20b0b0),   # metal 3
]


def plot(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    plot(sys.argv[1], sys.argv[2], 1600)
