#!/usr/bin/env python3
"""Usage: $PYTHON_EXE doc/plots/flow_layout_png.py FINAL_GDS [PNG], PNG by default doc/plots/logic_layout.png"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"
SIZE_PX = 600
# M1 to M9 drawing layers and their colours
METALS = {(19, 0): 0x4060ff, (20, 0): 0xff4040, (30, 0): 0x40d040, (40, 0): 0xffa020, (50, 0): 0xc060ff,
          (60, 0): 0x40e0e0, (70, 0): 0xffff60, (80, 0): 0xff80c0, (90, 0): 0xc0c0c0}


def layer_properties():
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set, so the ASAP7 layer properties cannot be found")
    path = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        raise SystemExit(f"missing layer properties {path}")
    return path


def render(gds, png, size=SIZE_PX):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.add_missing_layers()

    # metals only, the cells' own layers would hide the routing at this size
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        colour = METALS.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
        layer.next()

    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), size, size, 0, 1, 0, db.DBox(), False)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    gds = Path(argv[1])
    if not gds.is_file():
        raise SystemExit(f"missing layout {gds}")
    png = Path(argv[2]) if len(argv) == 3 else OUTPUT
    render(gds, png)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"no picture written to {png}")
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
