# ----------------------------------------------------------------------------
# draw.py  -  GDS of the drawn blocks of sullcvco
# ----------------------------------------------------------------------------
import importlib
import sys
from pathlib import Path

import klayout.db as db

# cell: module and function that draw it
BLOCKS = {
    "sullcvco_core":     ("layout.core", "core"),
    "sullcvco_bank":     ("layout.bank", "bank"),
    "sullcvco_tail":     ("layout.tail", "tail"),
    "sullcvco_detector": ("layout.detector", "detector"),
    "sullcvco_tspc":     ("layout.divider", "tspc"),
    "sullcvco_divider":  ("layout.divider", "divider"),
    "sullcvco_buffer":   ("layout.buffer", "buffer"),
    "sullcvco_test":     ("layout.test", "test"),
    "sullcvco_restart":  ("layout.restart", "restart"),
    "sullcvco_macro":    ("layout.macro", "macro"),
}


def write(name, folder):
    module, function = BLOCKS[name]
    block = getattr(importlib.import_module(module), function)
    layout = db.Layout()
    layout.dbu = 0.001
    top = block(layout)
    path = Path(folder) / f"{top.cell.name}.gds"
    layout.write(str(path))
    if name == "sullcvco_macro":
        from layout.macro import tracks_netlist
        (Path(folder) / "sullcvco_tracks.spice").write_text(tracks_netlist())
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:] or BLOCKS:
        print(write(name, folder))
