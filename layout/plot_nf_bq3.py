"""Renders the drawn nf_bq3 (build/gds/nf_bq3.gds, written by layout/nf_bq3.py) to
docs/plots/layout_nf_bq3.png, with a caption that names what made it.

Run from the repository root after `make layout`:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_nf_bq3.py
"""
import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("NF_BQ3_GDS", "build/gds/nf_bq3.gds")
PNG = os.environ.get("NF_BQ3_PNG", "docs/plots/layout_nf_bq3.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
index = view.load_layout(GDS, True)
ly = view.cellview(index).layout()
top = ly.top_cell()
box = top.dbbox()
caption = ly.layer(63, 0)
size = box.width() / 45
side = os.path.splitext(GDS)[0] + ".txt"
source = open(side).read().split()[0:3] if os.path.exists(side) else ["(unknown schematic)"]
for k, text in enumerate([
        "nf_bq3, drawn: layout/nf_bq3.py (klayout.db, the kit's PCells) -> build/gds/nf_bq3.gds",
        "from the schematic " + " ".join(source) + " " + os.environ.get("NF_BQ3_NOTE", ""),
        "rendered by layout/plot_nf_bq3.py; top to bottom: decoder, core rows, C_D array and switches,",
        "C_O array and switches; Metal3 channel on the left"]):
    t = db.DText(text, db.DTrans(box.left, box.top + size * (6.1 - 1.6 * k)))
    t.size = size
    t.font = 0
    top.shapes(caption).insert(t)
view.load_layer_props(LYP)
view.set_config("text-font", "0")
view.set_config("apply-text-trans", "true")
view.set_config("default-text-size", str(size))
view.set_config("background-color", "#ffffff")
view.max_hier()
for layer in view.each_layer():
    info = (layer.source_layer, layer.source_datatype)
    layer.visible = info in ((36, 0), (126, 0), (67, 0), (50, 0), (30, 0), (10, 0), (8, 0),
                             (1, 0), (5, 0), (31, 0), (63, 0), (128, 0))
    if info == (63, 0):
        layer.fill_color = layer.frame_color = 0x000000
target = db.DBox(box.left - size, box.bottom - size, box.right + size, box.top + size * 7.6)
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, 900, int(900 * target.height() / target.width()), 0, 1, 0, target, False)
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
