import os
import sys

import klayout.lay as lay

# Activ to Metal5 and the rppd, each (layer, datatype, fill colour, stipple); Metal4 and Metal5 as outlines
LAYERS = [
    ((1, 0), 0x2ca02c, 1),      # Activ
    ((14, 0), 0xbcbd22, 5),     # pSD
    ((5, 0), 0xd62728, 1),      # GatPoly
    ((128, 0), 0x8c564b, 1),    # PolyRes
    ((8, 0), 0x1f77b4, 2),      # Metal1
    ((10, 0), 0x9467bd, 3),     # Metal2
    ((30, 0), 0xff7f0e, 4),     # Metal3
    ((50, 0), 0x17becf, 1),     # Metal4
    ((67, 0), 0x7f7f7f, 1),     # Metal5
]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]
WIDTH_PX = 1100


def plot(gds, png):
    """Draw the layout's devices and wiring up to Metal5, with its port labels, as a PNG."""
    if not os.path.exists(gds):
        raise SystemExit(f"plot: {gds} is missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABELS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0, box, False)
    print(f"plot: {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
