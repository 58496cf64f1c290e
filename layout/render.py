# ------------------------------------------------------------------------------------------------
# render.py : draws the PNG of the dac_core layout
# ------------------------------------------------------------------------------------------------
# Run with the PDK's KLayout Python after `make layout`:
#   $PYTHON_EXE layout/render.py build/gds/dac_core.gds doc/img/dac_core_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour; drawn from the bottom up, wells and implants left out
LAYERS = [
    (1, 0, "#3cb043"),    # Activ
    (5, 0, "#d62728"),    # GatPoly
    (8, 0, "#1f77b4"),    # Metal1
    (10, 0, "#9467bd"),   # Metal2
    (30, 0, "#17becf"),   # Metal3
    (50, 0, "#e377c2"),   # Metal4
    (67, 0, "#8c564b"),   # Metal5
    (36, 0, "#bcbd22"),   # MIM
    (126, 0, "#ff7f0e"),  # TopMetal1
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = "%d/%d@%d" % (layer, datatype, index + 1)
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 1600, 640)
