# mixer_core layout picture
"""Render the mixer_core GDS with the PDK layer colours (run it with $PYTHON_EXE)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/mixer_core.gds")
    parser.add_argument("--output", default="doc/mixer_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_properties = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    # load the cell with the PDK colours
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layer_properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.output, args.width, height)
    size = Path(args.output).stat().st_size
    print(f"wrote {args.output}, {args.width} x {height} pixels, {size // 1024} kB")


if __name__ == "__main__":
    main()
