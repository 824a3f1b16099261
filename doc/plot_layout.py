#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  PNG of a built GDS, drawn layers only
# ----------------------------------------------------------------------------
"""Usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]

Needs the klayout Python module ($PYTHON_EXE on the design machines).
"""
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, datatype, colour and fill of each layer drawn
LAYERS = [
    ((64, 20), 0x8c8c8c, 0x40, "nwell"),
    ((65, 20), 0x2e8b2e, 0x80, "diffusion"),
    ((66, 20), 0xd02020, 0x80, "poly"),
    ((67, 20), 0x9060c0, 0x60, "local interconnect"),
    ((68, 20), 0x3060e0, 0x50, "metal 1"),
    ((69, 20), 0xe060c0, 0x40, "metal 2"),
    ((70, 20), 0x20b0b0, 0x40, "metal 3"),
    ((89, 44), 0xe0a000, 0x40, "MIM top plate"),
    ((71, 20), 0xb08040, 0x30, "metal 4"),
    ((72, 20), 0x808000, 0x20, "metal 5"),
]


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    width = int(argv[3]) if len(argv) > 3 else 1200
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        print(f"plot_layout: {argv[1]}: no drawn top cell", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(argv[1], True)
    view.max_hier()
    for (layer, datatype), colour, transparency, _name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = transparency > 0x40
        view.insert_layer(view.end_layers(), props)
    view.remove_unused_layers()
    view.zoom_fit()

    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(argv[2], width, height)
    print(f"plot_layout: {top.name} {box.width():.1f} x {box.height():.1f} um -> {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
