# ---------------------------------------------------------------------------
# layout/plot.py  PNG views of the drawn cells and column
# ---------------------------------------------------------------------------
"""Run with the klayout module: ``$PYTHON_EXE layout/plot.py GDS_FOLDER OUT_FOLDER``."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

VIEWS = [("ns_cell", "layout_cell.png", 420), ("ns_conv6t", "layout_conv6t.png", 420),
         ("ns_column", "layout_column.png", 1100)]
CELL_LAYERS = {(1, 0), (5, 0), (6, 0), (31, 0), (8, 0), (10, 0), (189, 4)}
COLUMN_LAYERS = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (36, 0), (189, 4)}


def draw(gds, name, target, height):
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(name).cell_index(), 0)
    view.max_hier()
    shown = COLUMN_LAYERS if name == "ns_column" else CELL_LAYERS
    for item in view.each_layer():
        item.visible = (item.source_layer, item.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.cell(name).dbbox()
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(str(target), width, height)


def main(argv):
    gds_folder, out_folder = Path(argv[1]), Path(argv[2])
    out_folder.mkdir(parents=True, exist_ok=True)
    for name, file, height in VIEWS:
        gds = gds_folder / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"{gds} is missing; run make layout first")
        draw(gds, name, out_folder / file, height)


if __name__ == "__main__":
    main(sys.argv)
