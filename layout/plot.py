"""A picture of the drawn core from its GDS, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}  # GDS layer, datatype
WIDTH = 1400


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(LAYERS), True)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)
    size = Path(png).stat().st_size
    print(f"{png}: {WIDTH} by {height} pixels, {size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py CORE.gds CORE.png")
    plot(Path(sys.argv[1]), Path(sys.argv[2]))
