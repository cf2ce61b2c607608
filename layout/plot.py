#!/usr/bin/env python3
import os
import sys

import klayout.db as db
import klayout.lay as lay

# plot.py [GDS PNG [WIDTH HEIGHT [X0 Y0 X1 Y1]]]
GDS, PNG = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/sw_core.gds", "doc/sw_core_layout.png")
WIDTH, HEIGHT = (int(v) for v in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 680)
BOX = [float(v) for v in sys.argv[5:9]] if len(sys.argv) > 8 else None
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# drawn layers shown; cuts and implants would only cover the wiring at this scale
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (86, 20)}
CUTS = {(66, 44), (67, 44), (68, 44)}          # licon, mcon and via1, shown in a close-up

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in (SHOWN | CUTS if BOX else SHOWN)
    it.next()
view.max_hier()
if BOX:
    view.zoom_box(db.DBox(*BOX))
else:
    view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
