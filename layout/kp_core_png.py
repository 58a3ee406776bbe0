"""Plot of a drawn block for the docs: docs/kp_core_layout.png, docs/kp_buf_layout.png.

Usage: $PYTHON_EXE layout/kp_core_png.py [GDS [PNG [CELL [WIDTH]]]]
       (default build/layout/kp_core.gds, docs/kp_core_layout.png, the GDS's top cell, 1400 px;
       the loop's routed block, docs/kp_tune_layout.png, is drawn 600 px wide: standard cells at
       full width make a large file)
The kit's layer colours (sg13g2.lyp), every level of the hierarchy; the only text is
the cell's port labels, which are in the GDS.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")


def main(gds, png, cell=None, width=1400):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        sys.exit(f"kp_core_png: no cell {cell} in {gds}")
    # the kit's PCells carry their own device texts: keep only the top cell's port labels
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for li in layout.layer_indexes():
            shapes = cell.shapes(li)
            for sh in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(sh)
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.select_cell(top.cell_index(), 0)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    bbox = top.dbbox()
    bbox = bbox.enlarged(0.05 * bbox.width(), 0.05 * bbox.height())   # room for edge labels
    view.zoom_box(bbox)
    height = int(width * bbox.height() / bbox.width()) if bbox.width() > 0 else width
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "kp_core.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "docs", "kp_core_layout.png")
    main(gds, png, sys.argv[3] if len(sys.argv) > 3 else None, int(sys.argv[4]) if len(sys.argv) > 4 else 1400)
