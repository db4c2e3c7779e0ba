"""PNG pictures of the drawn blocks, from the GDS that make layout builds."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ("comparator", "divider", "sink_loop")


def picture(gds, png, size):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} not found; run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args(argv)
    for cell in CELLS:
        try:
            picture(Path(args.gds) / f"{cell}.gds", Path(args.out) / f"layout_{cell}.png", args.size)
        except (FileNotFoundError, RuntimeError) as error:
            print(f"plot_layouts: {error}", file=sys.stderr)
            return 1
        print(f"layout_{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
