"""Draws the core's four drawn leaves side by side into doc/core_layout.png.

Run with the klayout module ($PYTHON_EXE doc/plot_layout.py) after make layout.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias_filter", "tia_core", "feedback", "cmfb"]
GAP = 10.0


def main():
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        gds = ROOT / "build" / "layout" / f"{name}.gds"
        if not gds.exists():
            print(f"missing {gds}; run make layout first", file=sys.stderr)
            return 1
        part = db.Layout()
        part.read(str(gds))
        source = part.cell(name)
        cell = layout.create_cell(name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    combined = ROOT / "build" / "layout" / "core_view.gds"
    layout.write(str(combined))
    view = lay.LayoutView()
    view.load_layout(str(combined))
    if layers.exists():
        view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc" / "core_layout.png"
    view.save_image(str(out), 1400, 600)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
