# dvcc_filter core layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
SHOWN = {"Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "MIM",
         "TopMetal1", "PolyRes"}

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

# load the layout with the kit's colours
print(f"plot_core.py: reading {gds}", flush=True)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(str(KIT / "sg13g2.lyp"))
view.max_hier()

# show the drawing layers of the devices and wiring only
for layer in view.each_layer():
    layer.visible = layer.source_layer >= 0 and layer.name.split(".")[0] in SHOWN and layer.source_datatype == 0

# write a small picture of the whole cell
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 700, 880)
print(f"plot_core.py: wrote {png}, {Path(png).stat().st_size // 1024} kB")
