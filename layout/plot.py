"""Writes doc/CELL_layout.png (make layout-plot) from build/gds/CELL.gds, the block as
layout/CELL.tcl and layout/leg.tcl draw it (make layout): the whole block in the kit's layer
colours, with its port labels. CELL is sst_out unless given."""
import os
import sys
import klayout.db as db
import klayout.lay as lay

CELL = sys.argv[1] if len(sys.argv) > 1 else "sst_out"
GDS = f"build/gds/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout")
v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.load_layout(GDS, 0)
v.load_layer_props(LYP)
v.max_hier()
ly = v.cellview(0).layout()
box = ly.top_cell().dbbox().enlarged(1.0, 1.0)
width_px = 1800
v.zoom_box(box)
v.save_image(PNG, width_px, int(width_px * box.height() / box.width()))
print(f"wrote {PNG}")
