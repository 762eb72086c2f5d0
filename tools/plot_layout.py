"""Renders the drawn blocks in build/layout/ side by side, at one scale, to doc/layout.png (generated)."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["vco_core", "charge_pump", "cml_div2"]
PNG = ROOT / "doc/layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PIXELS_PER_UM = 3.0
GAP_UM = 20.0
TITLE_PX = 40
PANEL_MIN_PX = 300

# drawing layers only: wells, diffusion, poly, metals and MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44), (66, 13)}


def render(gds, png):
    """One block at PIXELS_PER_UM, returning its size in um."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    width, height = round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    return box.width(), box.height()


def main():
    missing = [block for block in BLOCKS if not (ROOT / f"build/layout/{block}.gds").is_file()]
    if missing:
        sys.exit(f"no layout of {', '.join(missing)} in build/layout: run make layout first")
    with tempfile.TemporaryDirectory() as folder:
        panels = []
        for block in BLOCKS:
            png = Path(folder) / f"{block}.png"
            size = render(ROOT / f"build/layout/{block}.gds", png)
            panels.append((block, size, image.imread(str(png))))

        gap = GAP_UM * PIXELS_PER_UM
        slots = [max(picture.shape[1], PANEL_MIN_PX) for *_, picture in panels]
        width = sum(slots) + gap * (len(panels) + 1)
        height = max(picture.shape[0] for *_, picture in panels) + TITLE_PX + gap
        figure = plt.figure(figsize=(width / 100, height / 100), dpi=100)
        left = gap
        for (block, (w_um, h_um), picture), slot in zip(panels, slots):
            rows, columns = picture.shape[:2]
            start = left + (slot - columns) / 2
            axes = figure.add_axes([start / width, gap / 2 / height, columns / width, rows / height])
            axes.imshow(picture, interpolation="nearest")
            axes.set_axis_off()
            figure.text((left + slot / 2) / width, (gap / 2 + rows + 8) / height,
                        f"{block}  {w_um:.1f} x {h_um:.1f} um", ha="center", va="bottom", fontsize=13)
            left += slot + gap
        PNG.parent.mkdir(exist_ok=True)
        figure.savefig(PNG, dpi=100, facecolor="white")
    print(f"wrote {PNG.relative_to(ROOT)} ({round(width)} x {round(height)}), {PIXELS_PER_UM:g} pixels a um")


if __name__ == "__main__":
    main()
