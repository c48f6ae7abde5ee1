"""Make doc/core.png, the datasheet picture of the drawn core: run make layout, then $PYTHON_EXE doc/plot_core.py."""

import os
import pathlib
import sys

import pya

WIDTH = 900


def main(gds, output):
    if not pathlib.Path(gds).exists():
        raise SystemExit(f"{gds} is missing: run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set, so the kit's layer colours cannot be read")
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.exists():
        raise SystemExit(f"{layers} is missing")
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(output, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/core.gds", "doc/core.png")))
