"""PNG of a drawn block with the kit's layer colours: picture.py GDS PNG [width height]."""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (2, 4):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = argv[:2]
    width, height = (int(argv[2]), int(argv[3])) if len(argv) == 4 else (900, 520)
    if not os.path.isfile(gds):
        print(f"picture: {gds}: no such file", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
