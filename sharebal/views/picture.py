"""PNG pictures of a GDS, drawn with KLayout's layout view and the kit's layer colours.

    python -m sharebal.views.picture CELL.gds OUT.png [--width 800]

Used for the pictures of each primitive's default in docs/primitives/.
"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from .. import tech


def picture(gds, png, width_px=800):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    props = tech.kit_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if props.is_file():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, width_px)
    return png


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sharebal.views.picture")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=800)
    a = ap.parse_args(argv)
    print(f"wrote {picture(a.gds, a.png, a.width)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
