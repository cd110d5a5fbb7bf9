"""Etaq channel layout picture

Generates doc/layout.png from build/gds/etaq.gds (make layout-png).
"""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SOURCE, IMAGE, WIDTH = "build/gds/etaq.gds", "doc/layout.png", 600

view = lay.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
Path(IMAGE).parent.mkdir(parents=True, exist_ok=True)
view.save_image(IMAGE, WIDTH, round(WIDTH * box.height() / box.width()))
print(f"plot_layout: wrote {IMAGE}, {Path(IMAGE).stat().st_size // 1024} kB")
