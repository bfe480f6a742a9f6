import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900    # pixels; the height follows the cell's aspect


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a built layout with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()

    properties = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not properties.is_file():
        sys.exit(f"missing layer properties: {properties}")
    if not Path(arguments.gds).is_file():
        sys.exit(f"missing layout: {arguments.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(arguments.png, WIDTH, height)
    print(f"wrote {arguments.png}, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main()
