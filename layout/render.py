# Window layout picture
#
# Writes the PNG of the drawn window that doc/window_layout.md shows.
# Run: klayout -zz -rd gds=build/layout/window.gds -rd out=doc/window_layout.png -r layout/render.py

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    raise SystemExit(f"render: no layer properties at {properties}")
view.load_layer_props(properties)
layout = view.active_cellview().layout()
if not layout.has_cell("window"):
    raise SystemExit(f"render: {gds} has no cell window")
view.active_cellview().cell = layout.cell("window")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 560)
print(f"render: wrote {out}")
