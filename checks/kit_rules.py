# ----------------------------------------------------------------------------
# kit_rules.py  -  periphery rules of the kit that the drawn blocks must keep
# ----------------------------------------------------------------------------
# The kit's periphery rules (SkyWater SKY130 design rules, "Periphery rules")
# ask for
#   licon.15  npc enclosing every licon on poly by 0.1 um,
#   psd.5a    psdm enclosing diffusion and tap by 0.125 um,
#   nsd.5a    nsdm enclosing diffusion and tap by 0.125 um (the same rule).
# A break of licon.15 or psd.5a in these blocks does not fail the sign-off's
# drc, so this script checks the three on each block's flattened GDS. Any
# error, and any file or cell it cannot read, fails the run.
#
#   python -m checks.kit_rules build/gds sullcvco_core sullcvco_bank ...
import sys
from pathlib import Path

import klayout.db as db

from layout.primitives import LAYERS

DIFF, TAP, POLY, LICON, NPC, PSDM, NSDM = (
    LAYERS[name] for name in ("diff", "tap", "poly", "licon", "npc", "psdm", "nsdm"))

# rule: (outer layer, what it must enclose, distance in um, what the rule asks)
RULES = {
    "licon.15": (NPC, "poly_licon", 0.1, "min. enclosure of a licon on poly by npc: 0.1 um"),
    "psd.5a":   (PSDM, "difftap", 0.125, "min. enclosure of diffusion or tap by psdm: 0.125 um"),
    "nsd.5a":   (NSDM, "difftap", 0.125, "min. enclosure of diffusion or tap by nsdm: 0.125 um"),
}
PLACES = 3   # places printed for each rule that fails


def regions(layout, top):
    def flat(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))
    shapes = {layer: flat(layer) for layer in (DIFF, TAP, POLY, LICON, NPC, PSDM, NSDM)}
    shapes["poly_licon"] = shapes[LICON] & shapes[POLY]
    shapes["difftap"] = shapes[DIFF] + shapes[TAP]
    return shapes


def errors(shapes, rule, dbu):
    """Places (x, y) in um where the rule is broken."""
    outer_layer, inner_name, distance, _ = RULES[rule]
    outer = shapes[outer_layer]
    inner = shapes[inner_name]
    if outer_layer != NPC:
        inner = inner & outer            # the implant's own diffusion and tap
    pairs = outer.enclosing_check(inner, round(distance / dbu), False, db.Metrics.Euclidian)
    places = [pair.bbox().center() for pair in pairs.each()]
    if outer_layer == NPC:               # a poly licon with no npc over it at all
        places += [polygon.bbox().center() for polygon in (inner - outer).each()]
    return [(point.x * dbu, point.y * dbu) for point in places]


def check(path, cell):
    """Lines of the report for one cell, and the number of errors."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise LookupError(f"{path} holds no cell {cell}")
    shapes = regions(layout, top)
    if shapes[LICON].is_empty() or shapes["difftap"].is_empty():
        raise LookupError(f"{cell} in {path} has no licon or no diffusion: not a drawn block")
    lines, total = [], 0
    for rule, (_, _, _, text) in RULES.items():
        places = sorted(errors(shapes, rule, layout.dbu))
        total += len(places)
        if places:
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:PLACES])
            more = f" and {len(places) - PLACES} more" if len(places) > PLACES else ""
            lines.append(f"FAIL  {cell} {rule}: {len(places)} of '{text}' at {shown}{more}")
        else:
            lines.append(f"PASS  {cell} {rule}")
    return lines, total


def main(argv):
    if len(argv) < 2:
        print("usage: python -m checks.kit_rules GDS_FOLDER CELL [CELL ...]", file=sys.stderr)
        return 2
    folder, cells = Path(argv[0]), argv[1:]
    failed = 0
    for cell in cells:
        path = folder / f"{cell}.gds"
        try:
            lines, total = check(path, cell)
        except (OSError, RuntimeError, LookupError) as error:
            lines, total = [f"FAIL  {cell}: could not be checked: {error}"], 1
        print("\n".join(lines))
        failed += total > 0
    print(f"kit rules: {len(cells) - failed} of {len(cells)} cells pass licon.15, psd.5a and nsd.5a")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
