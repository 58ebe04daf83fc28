"""Routed layout picture"""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

# Colours of the GDS layers drawn: the routing metals M2 to M7 and the cell boundary
SHOWN = {
    (20, 0): 0x4060d0,
    (30, 0): 0xd04040,
    (40, 0): 0x30a050,
    (50, 0): 0xe09020,
    (60, 0): 0x9040c0,
    (70, 0): 0x20a0c0,
    (100, 0): 0x808080,
}


def main():
    parser = argparse.ArgumentParser(description="Draw a routed GDS to a PNG with the kit's layer colours")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args()

    # Find the kit's layer properties
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    properties = pathlib.Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (args.gds, properties):
        if not path.is_file():
            sys.exit(f"layout_plot: cannot read {path}")

    # Draw every level of the hierarchy, fitted to the picture
    print(f"layout_plot: drawing {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        colour = SHOWN.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0 if colour != 0x808080 else 1
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.size, args.size)
    print(f"layout_plot: wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
