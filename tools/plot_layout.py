"""Renders build/layout/vco_core.gds to doc/layout.png with the kit's KLayout layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/vco_core.gds"
PNG = ROOT / "doc/layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1200

# drawing layers only: wells, diffusion, poly, metals and MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44), (66, 13)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    PNG.parent.mkdir(exist_ok=True)
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(str(PNG), WIDTH, height)
    print(f"wrote {PNG.relative_to(ROOT)} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
