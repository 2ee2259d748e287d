import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "lane_ctrl", "base")

# The routing layers. GDS layer, datatype and colour.
LAYERS = [
    ((10, 0), 0xffd04040, "Metal2"),
    ((30, 0), 0xff30a030, "Metal3"),
    ((50, 0), 0xff3060e0, "Metal4"),
    ((67, 0), 0xffd0a000, "Metal5"),
]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", default=os.path.join(RESULTS, "6_final.gds"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "plots", "lane_ctrl_routed.png"))
    ap.add_argument("--pixels", type=int, default=520)
    args = ap.parse_args()
    if not os.path.exists(args.gds):
        sys.exit(f"plot: {args.gds} missing: run `make flow` first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image_with_options(args.out, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    print(f"{args.out}: {os.path.getsize(args.out) // 1024} kB")


if __name__ == "__main__":
    main()
