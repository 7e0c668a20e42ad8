# Layout picture
#
# Writes the PNG of a drawn or routed cell for its document. The cell and the
# picture size default to the window block.
# Run: klayout -zz -rd gds=build/layout/window.gds -rd out=doc/window_layout.png -r layout/render.py
# For the routed controller add -rd cell=controller -rd width=600 -rd height=600.

import os

import pya

top = globals().get("cell", "window")
width = int(globals().get("width", 1400))
height = int(globals().get("height", 560))

# load the cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    raise SystemExit(f"render: no layer properties at {properties}")
view.load_layer_props(properties)
layout = view.active_cellview().layout()
if not layout.has_cell(top):
    raise SystemExit(f"render: {gds} has no cell {top}")

# draw the whole hierarchy and save
view.active_cellview().cell = layout.cell(top)
view.max_hier()
view.zoom_fit()
view.save_image(out, width, height)
print(f"render: wrote {out}")
