# ============================================================================
# plot.py - PNG of the drawn section for the datasheet
# ============================================================================

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "layout", "section.gds")
IMAGE = os.path.join(ROOT, "doc", "section_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(LAYOUT):
    sys.exit(f"{LAYOUT} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(LAYOUT)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(IMAGE, 700, 1000)
print(f"wrote {IMAGE}")
