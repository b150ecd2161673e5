# ----------------------------------------------------------------------------
# primitives.py  -  shared drawing primitives on the sky130A layers
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype) and rules used
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20),  "tap": (65, 44),   "psdm": (94, 20),
    "nsdm":  (93, 44), "lvtn": (125, 44), "poly": (66, 20),  "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20),    "mcon": (67, 44),  "m1": (68, 20),
    "via1":  (68, 44), "m2": (69, 20),    "via2": (69, 44),  "m3": (70, 20),
    "via3":  (70, 44), "m4": (71, 20),    "via4": (71, 44),  "m5": (72, 20),
    "capm":  (89, 44), "rpm": (86, 20),   "polyres": (66, 13),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# cut between METALS[i] and METALS[i + 1]: name, size, space, lower and upper enclosure
CUTS = [
    ("mcon", 0.17, 0.19, 0.00,  0.06),
    ("via1", 0.15, 0.17, 0.085, 0.085),
    ("via2", 0.20, 0.20, 0.085, 0.085),
    ("via3", 0.20, 0.20, 0.09,  0.09),
    ("via4", 0.80, 0.80, 0.19,  0.31),
]

GRID      = 0.005
LICON     = 0.17
SD        = 0.34   # source/drain stripe between gates
ENDCAP    = 0.15   # poly past the diffusion where no contact is made
TAP       = 0.41   # tap stripe with one licon column
IMPLANT   = 0.125  # select implant around diffusion and tap
NPC       = 0.1    # nitride cut past a poly licon (licon.15)
NPC_REACH = NPC - 0.09  # cut past a row's ends: the end dummies' licons lie 0.09 um in
RING_GAP  = 1.0    # diffusion to the inner edge of its tap ring, in x
RING_HEAD = 1.3    # the same in y, past the gate strips


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        """Centred array of square cuts that fits inside the box."""
        pitch = size + space
        columns = max(int((x2 - x1 + space) / pitch + 1e-6), 0)
        rows = max(int((y2 - y1 + space) / pitch + 1e-6), 0)
        left = snap((x1 + x2 - columns * pitch + space) / 2)
        bottom = snap((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(name, x, y, x + size, y + size)
        return columns * rows

    def stack(self, x1, y1, x2, y2, lower, upper, cut_box=None):
        """Metal on every level from lower to upper, cuts between them."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        bx1, by1, bx2, by2 = cut_box or (x1, y1, x2, y2)
        for level in range(first, last):
            name, size, space, below, above = CUTS[level]
            margin = max(below, above)
            self.cuts(name, bx1 + margin, by1 + margin, bx2 - margin, by2 - margin, size, space)

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(snap(x), snap(y))))


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
def implant_round(sheet, x1, y1, x2, y2, implant):
    """Implant IMPLANT round a box, from the box as put on the grid: a box
    given off the grid and the implant snapped apart could leave the implant
    a grid step short on one side (psd.5a)."""
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    sheet.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)


def tap_bar(sheet, x1, y1, x2, y2, kind):
    """Tap stripe with licons, li and m1; kind "n" in an n-well, "p" on the substrate."""
    sheet.box("tap", x1, y1, x2, y2)
    implant_round(sheet, x1, y1, x2, y2, "nsdm" if kind == "n" else "psdm")
    sheet.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, LICON, 0.17)
    sheet.box("li", x1, y1, x2, y2)
    sheet.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.19)
    sheet.box("m1", x1, y1, x2, y2)


def tap_ring(sheet, x1, y1, x2, y2, kind, width=TAP):
    """Closed ring whose outer edge is the box."""
    tap_bar(sheet, x1, y1, x2, y1 + width, kind)
    tap_bar(sheet, x1, y2 - width, x2, y2, kind)
    tap_bar(sheet, x1, y1 + width, x1 + width, y2 - width, kind)
    tap_bar(sheet, x2 - width, y1 + width, x2, y2 - width, kind)


# ----------------------------------------------------------------------------
# Multi-finger MOS row
# ----------------------------------------------------------------------------
# Two fingers per letter of the pattern around a drain of their own, sources
# shared between neighbouring pairs, and a dummy at each end if asked. Upper
# case letters take their gate contact above the diffusion, lower case below.
# D is a dummy pair whose gate pad is joined on li to its own drain.
DUMMY = "D"


class Row:
    def __init__(self, sheet, x0, y0, width, length, pattern, kind, lvt=False, dummies=True):
        self.sheet, self.x0, self.y0, self.width, self.length = sheet, x0, y0, width, length
        self.pattern, self.kind, self.dummies = pattern, kind, dummies
        self.pitch = length + SD
        self.first = 1 if dummies else 0
        self.fingers = 2 * len(pattern) + 2 * self.first
        self.x1 = x0 + self.fingers * self.pitch + SD
        self.y1 = y0 + width
        self.draw_devices(lvt)

    def gate_left(self, finger):
        return self.x0 + SD + finger * self.pitch

    def sd_centre(self, index):
        return self.x0 + index * self.pitch + SD / 2

    def drain(self, pair):
        return self.first + 2 * pair + 1

    def sd_net(self, index):
        """'s' for a source, else the letter of the pair whose drain it is."""
        pair, odd = divmod(index - self.first - 1, 2)
        return self.pattern[pair] if not odd and 0 <= pair < len(self.pattern) else "s"

    def contacts(self, upper):
        return [self.sd_centre(self.drain(pair)) for pair, letter in enumerate(self.pattern)
                if letter.isupper() == upper and letter != DUMMY]

    def draw_devices(self, lvt):
        s, x0, y0, x1, y1 = self.sheet, self.x0, self.y0, self.x1, self.y1
        s.box("diff", x0, y0, x1, y1)
        implant_round(s, x0, y0, x1, y1, "nsdm" if self.kind == "n" else "psdm")
        if lvt:
            s.box("lvtn", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

        # source and drain stripes
        for index in range(self.fingers + 1):
            centre = self.sd_centre(index)
            s.cuts("licon", centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1, LICON, 0.17)
            s.box("li", centre - 0.085, y0 + 0.02, centre + 0.085, y1 - 0.02)
            s.cuts("mcon", centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1, 0.17, 0.19)
            s.box("m1", centre - 0.145, y0 + 0.04, centre + 0.145, y1 - 0.04)

        # gate fingers, joined in pairs over or under the diffusion
        top = [True] + [letter.isupper() for letter in self.pattern for _ in "ab"] + [False]
        top = top if self.dummies else top[1:-1]
        for finger in range(self.fingers):
            left = self.gate_left(finger)
            upper = y1 + (0.58 if top[finger] else ENDCAP)
            lower = y0 - (ENDCAP if top[finger] else 0.58)
            s.box("poly", left, lower, left + self.length, upper)
        for pair, letter in enumerate(self.pattern):
            first = self.gate_left(self.drain(pair) - 1)
            centre = self.sd_centre(self.drain(pair))
            self.gate_contact(first, first + 2 * self.pitch - SD, centre, letter.isupper(), metal=letter != DUMMY)
            if letter == DUMMY:
                s.box("li", centre - 0.085, y1 - 0.1, centre + 0.085, y1 + 0.58)

        # dummies: gate pad over the outer stripe, joined to it on li
        if self.dummies:
            left = self.gate_left(0)
            self.gate_contact(left - 0.33, left + self.length, left - 0.165, True, metal=False)
            s.box("li", self.sd_centre(0) - 0.085, y1 - 0.1, self.sd_centre(0) + 0.085, y1 + 0.58)
            right = self.gate_left(self.fingers - 1)
            self.gate_contact(right, right + self.length + 0.33, right + self.length + 0.165, False, metal=False)
            s.box("li", self.sd_centre(self.fingers) - 0.085, y0 - 0.58, self.sd_centre(self.fingers) + 0.085, y0 + 0.1)

        # gate strips on m1 and the nitride cut over the poly contacts, past
        # the row's ends to keep NPC round the end dummies' licons
        for upper in (True, False):
            centres = self.contacts(upper)
            if centres:
                s.box("m1", centres[0] - 0.145, self.strip(upper)[0], centres[-1] + 0.145, self.strip(upper)[1])
            if centres or self.dummies:
                edge = y1 + 0.23 if upper else y0 - 0.6
                s.box("npc", x0 - NPC_REACH, edge, x1 + NPC_REACH, edge + 0.37)

    def strip(self, upper):
        """Extent in y of the m1 gate strip."""
        return (self.y1 + 0.27, self.y1 + 0.77) if upper else (self.y0 - 0.77, self.y0 - 0.27)

    def gate_contact(self, x1, x2, centre, upper, metal=True):
        s = self.sheet
        y1, y2 = (self.y1 + 0.25, self.y1 + 0.58) if upper else (self.y0 - 0.58, self.y0 - 0.25)
        s.box("poly", x1, y1, x2, y2)
        s.box("licon", centre - 0.085, y1 + 0.08, centre + 0.085, y2 - 0.08)
        s.box("li", centre - 0.165, y1, centre + 0.165, y2)
        if metal:
            s.box("mcon", centre - 0.085, y1 + 0.08, centre + 0.085, y2 - 0.08)

    def via_column(self, index, y1, y2):
        centre = self.sd_centre(index)
        low = max(y1, self.y0 + 0.04)
        high = min(y2, self.y1 - 0.04)
        self.sheet.cuts("via1", centre - 0.075, low + 0.085, centre + 0.075, high - 0.085, 0.15, 0.17)


def bus_rows(row, top, middle, bottom, reach, drains, gates_only=False):
    """m2 buses across a row: the upper gates' net on top, sources in the
    middle, the lower gates' net below. reach gives each bus's x extent, and
    drains maps a pattern letter to the bus that its drains join. With
    gates_only the gate buses stay over their strips, off the fingers."""
    s, third = row.sheet, row.width / 3
    buses = {
        top:    (row.y0 + 2 * third + 0.15, row.strip(True)[1]),
        middle: (row.y0 + third + 0.15, row.y0 + 2 * third - 0.15),
        bottom: (row.strip(False)[0], row.y0 + third - 0.15),
    }
    if gates_only:
        buses[top], buses[bottom] = row.strip(True), row.strip(False)
    for net, (low, high) in buses.items():
        s.box("m2", *reach[net][:1], low, *reach[net][1:], high)

    # drains and sources
    for index in range(row.fingers + 1):
        letter = row.sd_net(index)
        row.via_column(index, *buses[middle if letter == "s" else drains[letter]])

    # gate strips
    for upper in (True, False):
        low, high = row.strip(upper)
        centres = row.contacts(upper)
        s.cuts("via1", centres[0] - 0.06, low + 0.085, centres[-1] + 0.06, high - 0.085, 0.15, 0.17)
    return buses



# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
def mim(sheet, x, y, width, height, tabs=()):
    """cap_mim_m3_1 with its capm corner at (x, y): m3 bottom plate, with extra
    m3 boxes in tabs, and an m4 top plate on a via3 array."""
    sheet.box("capm", x, y, x + width, y + height)
    sheet.box("m3", x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
    for tab in tabs:
        sheet.box("m3", *tab)
    sheet.box("m4", x + 0.2, y + 0.2, x + width - 0.2, y + height - 0.2)
    sheet.cuts("via3", x + 0.3, y + 0.3, x + width - 0.3, y + height - 0.3, 0.2, 0.2)
    return x + 0.2, y + 0.2, x + width - 0.2, y + height - 0.2


def mim_via4(sheet, plate):
    """One column of via4 down the middle of a MIM's top plate, under a
    narrow m5 strip. Magic merges a via4 array into one contact, and where
    that covers all of the via3 under it the top plate is lost, so the column
    stops 0.8 um short of the plate's ends."""
    x1, y1, x2, y2 = plate
    centre = (x1 + x2) / 2
    sheet.cuts("via4", centre - 0.4, y1 + 0.8, centre + 0.4, y2 - 0.8, 0.8, 0.8)


RES_WIDTH = 0.35
RES_HEAD  = 2.08   # poly past the body for the 0.19 x 2.0 licon


LICON_PAIR = 0.18   # slot centre off the leg's axis: 0.19 slots 0.17 apart (licon.2)


def res_head(sheet, x, y, upward, width=RES_WIDTH, slot=None):
    """Contact end of a res_high_po leg at x, starting at the body's end y.
    A leg of 1 um or more takes two licon slots, slot off its axis (by
    default 0.35 um in from the leg's edges, and never closer than
    licon.2 allows)."""
    y2 = y + RES_HEAD if upward else y - RES_HEAD
    inner = y + 2.0 if upward else y - 2.0
    half = width / 2
    if slot is None:
        slot = max(half - 0.35, LICON_PAIR)
    slots = [0.0] if width < 1.0 else [-slot, slot]
    sheet.box("poly", x - half, y, x + half, y2)
    for offset in slots:
        sheet.box("licon", x + offset - 0.095, y, x + offset + 0.095, inner)
    sheet.box("li", x - half, y, x + half, y2)
    sheet.cuts("mcon", x - half + 0.08, min(y, inner) + 0.06, x + half - 0.08, max(y, inner) - 0.06, 0.17, 0.19)
    metal = max(0.145, half - 0.05)
    sheet.box("m1", x - metal, y, x + metal, inner)


def resistor(sheet, x, bottom, leg, legs=1, pitch=0.7, width=RES_WIDTH, slot=None):
    """res_high_po of legs vertical legs from x rightwards. Magic takes its
    length as legs times leg. Both heads point up for an even number of legs;
    a single leg has one at each end; slot as res_head's. Returns the heads'
    x."""
    half, top = width / 2, bottom + leg
    centres = [x + pitch * index for index in range(legs)]
    for index, centre in enumerate(centres):
        body = [(centre - half, bottom, centre + half, top)]
        if index + 1 < legs:
            y = bottom if index % 2 == 0 else top - width
            body.append((centre - half, y, centres[index + 1] + half, y + width))
        for box in body:
            sheet.box("poly", *box)
            sheet.box("polyres", *box)
    res_head(sheet, centres[0], top, True, width, slot)
    if legs == 1:
        res_head(sheet, x, bottom, False, width, slot)
        low, high = bottom - RES_HEAD, top + RES_HEAD
    else:
        res_head(sheet, centres[-1], top, True, width, slot)
        low, high = bottom, top + RES_HEAD
    for name, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
        side = max(margin, (1.27 - width) / 2) if name == "rpm" else margin
        sheet.box(name, centres[0] - half - side, low - margin, centres[-1] + half + side, high + margin)
    return centres[0], centres[-1]



# ----------------------------------------------------------------------------
# Inverter with its taps
# ----------------------------------------------------------------------------
# NMOS 1/0.15 over a substrate tap on vss, PMOS 2/0.15 under an n-well tap on
# vbh, one gate with its contact on the left between them. Drains join on m1.
def inverter(sheet, x, y, tied=True):
    """Returns (x, y) of the input pad and of the output on the drains. The
    PMOS source stays off the n-well tap unless tied."""
    gate = x + SD
    for bottom, width, kind in ((y + 0.75, 1.0, "n"), (y + 2.7, 2.0, "p")):
        sheet.box("diff", x, bottom, x + 2 * SD + 0.15, bottom + width)
        implant = "nsdm" if kind == "n" else "psdm"
        implant_round(sheet, x, bottom, x + 2 * SD + 0.15, bottom + width, implant)
        for centre in (x + SD / 2, x + 1.5 * SD + 0.15):
            sheet.cuts("licon", centre - 0.085, bottom + 0.1, centre + 0.085, bottom + width - 0.1, LICON, 0.17)
            sheet.box("li", centre - 0.085, bottom, centre + 0.085, bottom + width)
            sheet.cuts("mcon", centre - 0.085, bottom + 0.1, centre + 0.085, bottom + width - 0.1, 0.17, 0.19)
    sheet.box("poly", gate, y + 0.6, gate + 0.15, y + 4.85)

    # gate contact
    sheet.box("poly", x, y + 2.05, gate + 0.15, y + 2.38)
    sheet.box("licon", x + 0.1, y + 2.13, x + 0.27, y + 2.30)
    sheet.box("npc", x, y + 2.03, gate + 0.15, y + 2.40)
    sheet.box("li", x + 0.02, y + 2.05, x + 0.35, y + 2.38)
    sheet.box("mcon", x + 0.1, y + 2.13, x + 0.27, y + 2.30)
    sheet.box("m1", x, y + 2.03, x + 0.37, y + 2.40)

    # sources to the taps, drains joined
    source, drain = x + SD / 2, x + 1.5 * SD + 0.15
    sheet.box("m1", source - 0.145, y, source + 0.145, y + 1.71)
    sheet.box("m1", source - 0.145, y + 2.74, source + 0.145, y + (5.41 if tied else 4.66))
    sheet.box("m1", drain - 0.145, y + 0.79, drain + 0.145, y + 4.66)
    tap_bar(sheet, x - 0.4, y + 5.0, x + 2.6, y + 5.41, "n")
    sheet.box("nwell", x - 0.6, y + 2.45, x + 2.8, y + 5.6)
    return (x + 0.185, y + 2.215), (drain, y + 3.7)



# ----------------------------------------------------------------------------
# Single devices, buses and straps
# ----------------------------------------------------------------------------
def single(sheet, x, y, width, length, kind, flip=False, diode=False):
    """One-finger MOS with its diffusion corner at (x, y) and its gate contact
    above. The source is on the left, or on the right if flipped; a diode
    joins its drain to the gate pad on m1. Returns the x of source, drain and
    gate."""
    x1, y1 = x + 2 * SD + length, y + width
    sheet.box("diff", x, y, x1, y1)
    implant_round(sheet, x, y, x1, y1, "nsdm" if kind == "n" else "psdm")
    left, right = x + SD / 2, x1 - SD / 2
    for centre in (left, right):
        sheet.cuts("licon", centre - 0.085, y + 0.1, centre + 0.085, y1 - 0.1, LICON, 0.17)
        sheet.box("li", centre - 0.085, y + 0.02, centre + 0.085, y1 - 0.02)
        sheet.cuts("mcon", centre - 0.085, y + 0.1, centre + 0.085, y1 - 0.1, 0.17, 0.19)
        sheet.box("m1", centre - 0.145, y + 0.04, centre + 0.145, y1 - 0.04)

    # gate and its contact
    gate = x + SD + length / 2
    half = max(length, 0.33) / 2
    sheet.box("poly", x + SD, y - ENDCAP, x + SD + length, y1 + 0.58)
    sheet.box("poly", gate - half, y1 + 0.25, gate + half, y1 + 0.58)
    sheet.box("licon", gate - 0.085, y1 + 0.33, gate + 0.085, y1 + 0.5)
    sheet.box("npc", gate - 0.185, y1 + 0.23, gate + 0.185, y1 + 0.6)
    sheet.box("li", gate - 0.165, y1 + 0.25, gate + 0.165, y1 + 0.58)
    sheet.box("mcon", gate - 0.085, y1 + 0.33, gate + 0.085, y1 + 0.5)
    sheet.box("m1", gate - 0.145, y1 + 0.27, gate + 0.145, y1 + 0.77)

    source, drain = (right, left) if flip else (left, right)
    if diode:
        sheet.box("m1", drain - 0.145, y1 - 0.3, drain + 0.145, y1 + 0.77)
        sheet.box("m1", min(gate, drain) - 0.145, y1 + 0.27, max(gate, drain) + 0.145, y1 + 0.77)
    return source, drain, gate


def level_buses(row, levels, nets, reach=None):
    """m2 buses over a row. levels gives each net's (low, high) above the
    row's bottom, nets the net of the sources ("s") and of each letter's
    drains, and reach the x extent of any bus that leaves the row."""
    reach = reach or {}
    boxes = {}
    for net, (low, high) in levels.items():
        x1, x2 = reach.get(net, (row.x0, row.x1))
        boxes[net] = (x1, row.y0 + low, x2, row.y0 + high)
        row.sheet.box("m2", *boxes[net])
    for index in range(row.fingers + 1):
        _, low, _, high = boxes[nets[row.sd_net(index)]]
        row.via_column(index, low, high)
    return boxes


def gate_bus(row, upper, x1, x2):
    """m2 over a row's gate strip, joined to it along its length."""
    low, high = row.strip(upper)
    centres = row.contacts(upper)
    row.sheet.box("m2", x1, low, x2, high)
    row.sheet.cuts("via1", centres[0] - 0.075, low + 0.085, centres[-1] + 0.075, high - 0.085, 0.15, 0.17)
    return low, high


def strap(sheet, x1, x2, y1, y2, joins):
    """m3 from y1 to y2, joined by via2 to the m2 at each (low, high)."""
    sheet.box("m3", x1, y1, x2, y2)
    for low, high in joins:
        sheet.cuts("via2", x1 + 0.085, low + 0.085, x2 - 0.085, high - 0.085, 0.2, 0.2)


def span(box):
    return box[1], box[3]


def well(sheet, row_box, kind="n"):
    """Tap ring RING_GAP and RING_HEAD off a device's diffusion, and the
    n-well round it for kind n. Returns the ring's outer box."""
    x0, y0, x1, y1 = row_box
    ring = (x0 - RING_GAP - TAP, y0 - RING_HEAD - TAP, x1 + RING_GAP + TAP, y1 + RING_HEAD + TAP)
    tap_ring(sheet, *ring, kind)
    if kind == "n":
        sheet.box("nwell", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    return ring


def tap_join(sheet, x1, y1, x2, y2, kind="p"):
    """Tap, li and m1 with no contacts, to join two tap stripes whose own
    contacts would clash."""
    sheet.box("tap", x1, y1, x2, y2)
    implant_round(sheet, x1, y1, x2, y2, "psdm" if kind == "p" else "nsdm")
    sheet.box("li", x1, y1, x2, y2)
    sheet.box("m1", x1, y1, x2, y2)


def into_ring(sheet, ring, low, high):
    """via1 from an m2 bus at (low, high) into both sides of a tap ring."""
    for x1 in (ring[0], ring[2] - TAP):
        sheet.cuts("via1", x1 + 0.06, low + 0.085, x1 + TAP - 0.06, high - 0.085, 0.15, 0.17)
