"""Layout pictures for the datasheet."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(args.gds) or not os.path.exists(layers):
        sys.exit(f"error: missing {args.gds} or {layers}")

    # Load the layout with the kit's layer colours
    print(f"drawing {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the cell's aspect, at most width pixels on the long side
    box = view.active_cellview().cell.dbbox()
    scale = args.width / max(box.width(), box.height())
    width = max(int(box.width() * scale), 100)
    height = max(int(box.height() * scale), 100)
    view.save_image(args.png, width, height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
