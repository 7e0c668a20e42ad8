# Routed controller picture
# Run: klayout -zz -rd gds=GDS -rd out=PNG -r flow/controller/render.py

import os

import pya

# load the routed controller with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    raise SystemExit(f"render: no layer properties at {properties}")
view.load_layer_props(properties)
layout = view.active_cellview().layout()
if not layout.has_cell("controller"):
    raise SystemExit(f"render: {gds} has no cell controller")

# draw the whole hierarchy and save
view.active_cellview().cell = layout.cell("controller")
view.max_hier()
view.zoom_fit()
view.save_image(out, 600, 600)
print(f"render: wrote {out}")
