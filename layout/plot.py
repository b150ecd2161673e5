# ----------------------------------------------------------------------------
# plot.py  -  pictures of the drawn blocks for the datasheet
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

PICTURES = {"sullcvco_core": "layout_core.png", "sullcvco_bank": "layout_bank.png",
            "sullcvco_macro": "layout_macro.png",
            "sullcvco_tail": "layout_tail.png"}
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SIZE = 800        # pixels along the longer side


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    scale = SIZE / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(str(png), round(scale * box.width()), round(scale * box.height()))


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    for cell, name in PICTURES.items():
        picture(source / f"{cell}.gds", target / name)
        print(target / name)
