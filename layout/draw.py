# ----------------------------------------------------------------------------
# draw.py  -  GDS of the drawn blocks of sullcvco
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from layout.bank import bank
from layout.core import core
from layout.tail import tail

BLOCKS = {"sullcvco_core": core, "sullcvco_bank": bank, "sullcvco_tail": tail}


def write(block, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = block(layout)
    path = Path(folder) / f"{top.cell.name}.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[2:] or BLOCKS:
        print(write(BLOCKS[name], folder))
