"""Draw the bit slice's GDS as a PNG for the documentation, in the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1400)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot: there is no file {args.gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot: there is no layer file {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(layers)
    view.max_hier()

    # the slice is tall and narrow, so the image takes its proportions
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    width = int(args.height * box.width() / box.height())
    view.save_image_with_options(args.png, width, args.height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
