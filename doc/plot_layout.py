"""Draws the macro with its blocks named into doc/macro_layout.png.

Run with the klayout module ($PYTHON_EXE doc/plot_layout.py) after make layout.
"""
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "devglass.gds"
OUT = ROOT / "doc" / "macro_layout.png"
NAMES = {
    "bias_filter": "bias_filter (MIM)", "amp_supply": "amp_supply\n(under the MIM)",
    "tia_core": "tia_core", "feedback": "feedback", "cmfb": "cmfb", "limiter": "limiter",
    "test_mux": "test_mux", "squarer": "squarer",
}
WIDTH = 1000


def blocks(layout, top):
    """Each placed leaf's box in the macro's um, found through the hierarchy."""
    found = {}
    for path in top.begin_instances_rec():
        cell = path.inst_cell()
        if cell.name in NAMES and cell.name not in found:
            place = path.trans() * path.inst_trans()
            found[cell.name] = (place * cell.bbox()).to_dtype(layout.dbu)
    return found


def main():
    if not GDS.exists():
        print(f"missing {GDS}; run make layout first", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("devglass")
    box = top.dbbox()
    found = blocks(layout, top)
    missing = set(NAMES) - set(found)
    if missing:
        print(f"blocks not found in {GDS}: {', '.join(sorted(missing))}", file=sys.stderr)
        return 1

    height = round(WIDTH * box.height() / box.width())
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if layers.exists():
        view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(box)
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "macro.png"
        view.save_image(str(raw), WIDTH, height)
        image = plt.imread(str(raw))

    figure, axes = plt.subplots(figsize=(WIDTH / 100, height / 100), dpi=100)
    axes.imshow(image, extent=[box.left, box.right, box.bottom, box.top], alpha=0.55)
    for name, part in found.items():
        axes.add_patch(plt.Rectangle((part.left, part.bottom), part.width(), part.height(),
                                     fill=False, edgecolor="black", linewidth=1.2))
        size = 13 if part.width() > 40 else 9
        axes.text(part.center().x, part.center().y, NAMES[name], ha="center", va="center",
                  fontsize=size, weight="bold", rotation=90 if part.width() < 15 else 0)
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"devglass macro, {box.width():.1f} um by {box.height():.1f} um "
                   f"({box.width() * box.height() / 1e6:.4f} mm2)\ndisk pins on the bottom edge, "
                   "control, test and clock pins on the top", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT)
    # A 64-colour palette keeps the file small enough to commit
    from PIL import Image
    Image.open(OUT).convert("RGB").quantize(colors=64).save(OUT, optimize=True)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
