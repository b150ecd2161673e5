# ----------------------------------------------------------------------------
# draw.py  -  drawn core, bank and tail of sullcvco
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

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

GRID   = 0.005
LICON  = 0.17
SD     = 0.34      # source/drain stripe between gates
ENDCAP = 0.15      # poly past the diffusion where no contact is made
TAP    = 0.41      # tap stripe with one licon column
IMPLANT = 0.125    # select implant around diffusion and tap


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
def tap_bar(sheet, x1, y1, x2, y2, kind):
    """Tap stripe with licons, li and m1; kind "n" in an n-well, "p" on the substrate."""
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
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
        implant = "nsdm" if self.kind == "n" else "psdm"
        s.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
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

        # gate strips on m1 and the nitride cut over the poly contacts
        for upper in (True, False):
            centres = self.contacts(upper)
            if centres:
                s.box("m1", centres[0] - 0.145, self.strip(upper)[0], centres[-1] + 0.145, self.strip(upper)[1])
            if centres or self.dummies:
                edge = y1 + 0.23 if upper else y0 - 0.6
                s.box("npc", x0, edge, x1, edge + 0.37)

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
# Core: NMOS pair under PMOS pair, tank rails either side, passives on top
# ----------------------------------------------------------------------------
# Both pairs use one pattern of 16 two-finger groups, A for the device whose
# drain is tankp and b for the one whose drain is tankn. The pattern reads the
# same turned through 180 degrees with A and b exchanged, so each row is
# common-centroid and tankp on the left is the image of tankn on the right.
# The well MIM and the divider's legs above the PMOS pair are symmetric
# about the same centre line, inside a substrate ring on vss.
CORE_PATTERN = "AbbAbAAbAbbAbAAb"
CORE_GAP     = 1.0     # row diffusion to the inner edge of its tap ring, in x
CORE_HEAD    = 1.3     # the same in y, past the gate strips
RAIL         = 2.0     # tank rail width on m3
WELL_MIM     = 15.5
DIVIDER_LEGS = (10, 8, 10)            # xrwb half, xrwt, xrwb half
DIVIDER_LEG  = (2.485, 2.5375, 2.485) # 2 x 24.85 um and 20.3 um


def core(layout):
    sheet = Sheet(layout, "sullcvco_core")

    # NMOS pair, 16 fingers of 3 um each
    nmos = Row(sheet, 0, 0, 3.0, 0.15, CORE_PATTERN, "n", lvt=True)
    ring_n = (-CORE_GAP - TAP, -CORE_HEAD - TAP, nmos.x1 + CORE_GAP + TAP, nmos.y1 + CORE_HEAD + TAP)
    tap_ring(sheet, *ring_n, "p")
    centre = (ring_n[0] + ring_n[2]) / 2

    # PMOS pair, 16 fingers of 7.5 um each, in an n-well on well
    well_bottom = ring_n[3] + 0.5
    pmos_y0 = well_bottom + 0.18 + TAP + CORE_HEAD
    pmos = Row(sheet, 0, pmos_y0, 7.5, 0.15, CORE_PATTERN, "p")
    ring_p = (ring_n[0], well_bottom + 0.18, ring_n[2], pmos.y1 + CORE_HEAD + TAP)
    tap_ring(sheet, *ring_p, "n")
    sheet.box("nwell", ring_p[0] - 0.18, ring_p[1] - 0.18, ring_p[2] + 0.18, ring_p[3] + 0.18)

    # tank rails, mirror images about the core's centre line
    left_rail = (ring_n[0] - 0.6 - RAIL, ring_n[0] - 0.6)
    right_rail = (ring_n[2] + 0.6, ring_n[2] + 0.6 + RAIL)
    reach = {"tankp": (left_rail[0], nmos.x1), "tankn": (nmos.x0, right_rail[1]),
             "vss": (ring_n[0], ring_n[2]), "tail": (ring_p[0], ring_p[2])}
    lows, highs, row_buses = [], [], {}
    for row, source in ((nmos, "vss"), (pmos, "tail")):
        buses = bus_rows(row, "tankn", source, "tankp", reach, {"A": "tankp", "b": "tankn"})
        for net, (x1, x2) in (("tankp", left_rail), ("tankn", right_rail)):
            low, high = buses[net]
            sheet.stack(x1, low, x2, high, "m2", "m3")
            lows.append(low)
            highs.append(high)
        row_buses[source] = buses
    for x1, x2 in (left_rail, right_rail):
        sheet.box("m3", x1, min(lows), x2, max(highs))

    # NMOS sources into the ring's sides
    low, high = row_buses["vss"]["vss"]
    for x1 in (reach["vss"][0], reach["vss"][1] - TAP):
        sheet.cuts("via1", x1 + 0.06, low + 0.085, x1 + TAP - 0.06, high - 0.085, 0.15, 0.17)

    # well MIM over the PMOS ring, bottom plate on tail
    mim_y = ring_p[3] + 4.0
    plate = mim(sheet, centre - WELL_MIM / 2, mim_y, WELL_MIM, WELL_MIM)

    # Tail tracks on m3 over the PMOS ring's sides, up into the bottom plate.
    # Both start under the tankp bus, so that the left track crosses tankp's
    # bus as the right one crosses tankn's and the tank nodes stay alike.
    pmos_buses = row_buses["tail"]
    track_low = pmos_buses["tankp"][0]
    tracks = [(ring_p[0] - 0.2, ring_p[0] + 0.8), (ring_p[2] - 0.8, ring_p[2] + 0.2)]
    low, high = pmos_buses["tail"]
    for x1, x2 in tracks:
        sheet.box("m3", x1, track_low, x2, mim_y)
        sheet.cuts("via2", max(x1, ring_p[0]) + 0.085, low + 0.085, min(x2, ring_p[2]) - 0.085, high - 0.085, 0.2, 0.2)

    # the plate is narrower than the ring, so the tracks turn in under it
    sheet.box("m3", tracks[0][0], mim_y - 0.14, tracks[1][1], mim_y + 0.86)

    # Top plate down onto the PMOS ring. The via stack stands on an m1 riser,
    # and the MIM 2.7 um above it where 1.2 um would do, because both couple
    # to tankn's bus at the top of the row and not to tankp's.
    riser = (ring_p[3] + 0.6, ring_p[3] + 1.2)
    sheet.box("m1", centre - 0.5, ring_p[3] - TAP, centre + 0.5, riser[1])
    sheet.stack(centre - 0.5, riser[0], centre + 0.5, riser[1], "m1", "m4")
    sheet.box("m4", centre - 0.5, riser[0], centre + 0.5, plate[1] + 0.3)

    # Well divider: xrwt in the middle, xrwb in two halves of 49.7 um either
    # side and joined over the top, all heads up
    bottom = mim_y + WELL_MIM + 1.0
    heads = []
    x = centre - 0.7 * (sum(DIVIDER_LEGS) - 1) / 2
    for legs, leg in zip(DIVIDER_LEGS, DIVIDER_LEG):
        first, last = resistor(sheet, x, bottom, leg, legs)
        heads.append((first, last))
        x += 0.7 * legs
    head = bottom + max(DIVIDER_LEG)

    # one implant box over all three, so that their steps leave no notch
    edge = (heads[0][0] - 0.7, heads[2][1] + 0.7)
    for name in ("rpm", "psdm", "npc"):
        sheet.box(name, edge[0], bottom - 0.2, edge[1], head + RES_HEAD + 0.2)
    pad = (head + 0.25, head + 0.85)

    # tail onto the left head of xrwt
    tail_x = heads[1][0]
    sheet.stack(tail_x - 0.25, pad[0], tail_x + 0.25, pad[1], "m1", "m3")
    sheet.box("m3", tail_x - 0.25, plate[3], tail_x + 0.25, pad[1])

    # well: xrwt and the right half of xrwb, up from the top plate
    well_x = (heads[1][1] + heads[2][0]) / 2
    sheet.box("m1", heads[1][1] - 0.145, pad[0], heads[2][0] + 0.145, pad[1])
    sheet.stack(well_x - 0.25, pad[0], well_x + 0.25, pad[1], "m1", "m4")
    sheet.box("m4", well_x - 0.25, plate[3] - 0.3, well_x + 0.25, pad[1])

    # the halves of xrwb joined over the top on m1
    join = (head + RES_HEAD + 0.3, head + RES_HEAD + 0.7)
    sheet.box("m1", heads[0][0] - 0.145, join[0], heads[2][1] + 0.145, join[1])
    for x in (heads[0][0], heads[2][1]):
        sheet.box("m1", x - 0.145, pad[0], x + 0.145, join[1])

    # substrate ring on vss round everything, its lower side the NMOS ring's
    ring = (left_rail[0] - 0.6 - TAP, ring_n[1], right_rail[1] + 0.6 + TAP, join[1] + 0.8 + TAP)
    tap_bar(sheet, ring[0], ring[3] - TAP, ring[2], ring[3], "p")
    for x1, x2 in ((ring[0], ring[0] + TAP), (ring[2] - TAP, ring[2])):
        tap_bar(sheet, x1, ring[1], x2, ring[3] - TAP, "p")
    for x1, x2 in ((ring[0] + TAP, ring_n[0]), (ring_n[2], ring[2] - TAP)):
        tap_join(sheet, x1, ring[1], x2, ring[1] + TAP)

    # xrwb's lower end up to the ring on m2
    vss_x = heads[0][1]
    sheet.stack(vss_x - 0.25, pad[0], vss_x + 0.25, pad[1], "m1", "m2")
    sheet.box("m2", vss_x - 0.25, pad[0], vss_x + 0.25, ring[3])
    sheet.cuts("via1", vss_x - 0.165, ring[3] - TAP + 0.06, vss_x + 0.165, ring[3] - 0.06, 0.15, 0.17)

    # ports
    sheet.label("m3", "tankp", sum(left_rail) / 2, (min(lows) + max(highs)) / 2)
    sheet.label("m3", "tankn", sum(right_rail) / 2, (min(lows) + max(highs)) / 2)
    sheet.label("m3", "tail", sum(tracks[0]) / 2, sum(pmos_buses["tail"]) / 2)
    sheet.label("m1", "vss", centre, ring_n[1] + TAP / 2)
    return sheet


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


def res_head(sheet, x, y, upward, width=RES_WIDTH):
    """Contact end of a res_high_po leg at x, starting at the body's end y.
    A leg of 1 um or more takes two licon slots."""
    y2 = y + RES_HEAD if upward else y - RES_HEAD
    inner = y + 2.0 if upward else y - 2.0
    half = width / 2
    slots = [0.0] if width < 1.0 else [0.35 - half, half - 0.35]
    sheet.box("poly", x - half, y, x + half, y2)
    for slot in slots:
        sheet.box("licon", x + slot - 0.095, y, x + slot + 0.095, inner)
    sheet.box("li", x - half, y, x + half, y2)
    sheet.cuts("mcon", x - half + 0.08, min(y, inner) + 0.06, x + half - 0.08, max(y, inner) - 0.06, 0.17, 0.19)
    metal = max(0.145, half - 0.05)
    sheet.box("m1", x - metal, y, x + metal, inner)


def resistor(sheet, x, bottom, leg, legs=1, pitch=0.7, width=RES_WIDTH):
    """res_high_po of legs vertical legs from x rightwards. Magic takes its
    length as legs times leg. Both heads point up for an even number of legs;
    a single leg has one at each end. Returns the heads' x."""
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
    res_head(sheet, centres[0], top, True, width)
    if legs == 1:
        res_head(sheet, x, bottom, False, width)
        low, high = bottom - RES_HEAD, top + RES_HEAD
    else:
        res_head(sheet, centres[-1], top, True, width)
        low, high = bottom, top + RES_HEAD
    for name, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
        side = max(margin, (1.27 - width) / 2) if name == "rpm" else margin
        sheet.box(name, centres[0] - half - side, low - margin, centres[-1] + half + side, high + margin)
    return centres[0], centres[-1]


# ----------------------------------------------------------------------------
# Bank unit
# ----------------------------------------------------------------------------
# Bottom to top: a substrate tap rail on vss, a band where the array's code and
# bias lines cross on m2, the switch between the two bias resistors, and the
# MIM pair. Every unit, dummy or not, is this cell in the same orientation.
UNIT_W   = 16.0
UNIT_H   = 16.2
LINES    = ["code0", "bias0", "code1", "bias1", "code2", "bias2", "code3", "bias3"]
LINE_Y   = 0.75      # lowest line's lower edge
LINE_PITCH = 0.6
UNIT_LEG = 12.425    # eight legs of it make 99.4 um
UNIT_MIM = 5.51
UNIT_CAPM_Y = 9.85
UNIT_CAPM_X = (1.0, UNIT_W - 1.0 - UNIT_MIM)
STUB_Y   = 0.6       # lower end of the m1 stubs that reach down to the lines
GATE_X   = UNIT_W / 2
BIAS_X   = (1.1, UNIT_W - 1.1)
SIDE_X   = (1.1 + 7 * 0.7, UNIT_W - 1.1 - 7 * 0.7)


def line_y(name):
    return LINE_Y + LINE_PITCH * LINES.index(name)


def unit_cell(layout):
    sheet = Sheet(layout, "sullcvco_bank_unit")
    tap_bar(sheet, 0, 0, UNIT_W, TAP, "p")

    # bias resistors, 8 legs each, mirror images; their implant runs into the
    # tap rails' so that no narrow gap is left between the two
    resistor(sheet, BIAS_X[0], 1.0, UNIT_LEG, 8)
    resistor(sheet, SIDE_X[1], 1.0, UNIT_LEG, 8)
    for left in (BIAS_X[0], SIDE_X[1]):
        sheet.box("psdm", left - 0.375, 0, left + 7 * 0.7 + 0.375, UNIT_H)
    head = 1.0 + UNIT_LEG

    # switch: sidep drains, siden sources, gates contacted below
    switch = Row(sheet, GATE_X - 1.15, 6.6, 5.0, 0.15, "bb", "n", dummies=False)
    sheet.box("m1", GATE_X - 0.15, STUB_Y, GATE_X + 0.15, switch.strip(False)[1])
    for x in BIAS_X:
        sheet.box("m1", x - 0.145, STUB_Y, x + 0.145, head + 2.0)

    # sidep: left inner head, switch drains, left bottom plate
    sheet.box("m1", SIDE_X[0] - 0.145, 8.5, SIDE_X[0] + 0.145, head + 2.0)
    sheet.box("m2", 4.6, 8.5, switch.x1 - 0.15, 9.5)
    sheet.cuts("via1", SIDE_X[0] - 0.075, 8.585, SIDE_X[0] + 0.075, 9.415, 0.15, 0.17)
    for index in (1, 3):
        switch.via_column(index, 8.5, 9.5)
    sheet.stack(4.6, 8.3, 5.8, 9.5, "m2", "m3", cut_box=(4.6, 8.5, 5.8, 9.5))

    # siden: right inner head, switch sources, right bottom plate
    sheet.box("m1", SIDE_X[1] - 0.145, 6.9, SIDE_X[1] + 0.145, head + 2.0)
    sheet.box("m2", switch.x0 + 0.03, 6.9, 11.4, 8.0)
    sheet.box("m2", 10.2, 6.9, 11.4, 9.5)
    sheet.cuts("via1", SIDE_X[1] - 0.075, 6.985, SIDE_X[1] + 0.075, 7.915, 0.15, 0.17)
    for index in (0, 2, 4):
        switch.via_column(index, 6.9, 8.0)
    sheet.stack(10.2, 8.3, 11.4, 9.5, "m2", "m3", cut_box=(10.2, 8.5, 11.4, 9.5))

    # MIM pair; the tabs below carry the bottom plates' via2
    tabs = [(4.6, 8.3, 6.65, 9.71)], [(9.35, 8.3, 11.4, 9.71)]
    for x, tab in zip(UNIT_CAPM_X, tabs):
        mim(sheet, x, UNIT_CAPM_Y, UNIT_MIM, UNIT_MIM, tab)
    return sheet


def dummy_cell(layout, unit):
    """A unit with every node on vss, so that LVS drops all its devices."""
    sheet = Sheet(layout, "sullcvco_bank_dummy")
    sheet.place(unit, 0, 0)
    for x in (GATE_X, *BIAS_X):
        sheet.box("m1", x - 0.145, TAP, x + 0.145, STUB_Y + 0.1)
    sheet.box("m1", SIDE_X[0] - 0.145, TAP, SIDE_X[0] + 0.145, 8.6)
    sheet.box("m1", SIDE_X[1] - 0.145, TAP, SIDE_X[1] + 0.145, 7.0)

    # top plates onto the bottom plates' tabs
    for x1, x2 in ((5.9, 6.45), (9.55, 10.1)):
        sheet.box("m4", x1, 8.35, x2, UNIT_CAPM_Y + 0.3)
        sheet.cuts("via3", x1, 8.4, x2, 9.6, 0.2, 0.2)
    return sheet


# ----------------------------------------------------------------------------
# Bias inverter on vbh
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
        sheet.box(implant, x - IMPLANT, bottom - IMPLANT, x + 2 * SD + 0.15 + IMPLANT, bottom + width + IMPLANT)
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
# Bank: unit array, lines, inverters, varactor and fixed MIMs
# ----------------------------------------------------------------------------
# The fifteen units sit in three rows of five with the LSB in the centre and
# each binary group placed symmetrically about it, inside a ring of dummies.
# tankp leaves every unit's left MIM upwards on m5, tankn the right MIM
# downwards. To the right are the line buses, the inverters and a column that
# is its own image turned through 180 degrees with tankp and tankn exchanged.
ARRAY_BITS = ["33233", "21012", "33233"]
COLUMNS, ROWS = 7, 5
BUS_X      = UNIT_W * COLUMNS + 1.0
BUS_PITCH  = 0.8
TANK_STRIP = 2.0
INVERTER_X = BUS_X + BUS_PITCH * len(LINES) + 1.6
INVERTER_Y = [21.8, 27.8, 38.0, 44.0]
COLUMN_X   = 127.0
COLUMN_W   = 30.0
VARACTOR_PATTERN = "AbbAbAAbAbbAbAAb"
COUPLING   = 23.3
CENTRING   = 4.0


def bank(layout):
    sheet = Sheet(layout, "sullcvco_bank")
    unit = unit_cell(layout)
    dummy = dummy_cell(layout, unit)
    width, height = UNIT_W * COLUMNS, UNIT_H * ROWS
    centre_y = height / 2

    # units
    bits = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            if 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1:
                bits[column, row] = int(ARRAY_BITS[row - 1][column - 1])
            sheet.place(unit if (column, row) in bits else dummy, UNIT_W * column, UNIT_H * row)

    # code and bias lines through every row, onto their buses on m3
    for row in range(ROWS):
        for index, name in enumerate(LINES):
            y = UNIT_H * row + line_y(name)
            bus = BUS_X + BUS_PITCH * index
            sheet.box("m2", 0.3, y, bus + 0.4, y + 0.3)
            sheet.box("m2", bus, y - 0.035, bus + 0.4, y + 0.335)
            sheet.box("via2", bus + 0.1, y + 0.05, bus + 0.3, y + 0.25)
    for index, name in enumerate(LINES):
        bus = BUS_X + BUS_PITCH * index
        sheet.box("m3", bus, line_y(name) - 0.035, bus + 0.4, UNIT_H * (ROWS - 1) + line_y(name) + 0.335)

    # each unit onto its bit's lines and tank strips
    for (column, row), bit in bits.items():
        x, y = UNIT_W * column, UNIT_H * row
        for stub, name in ((GATE_X, f"code{bit}"), (BIAS_X[0], f"bias{bit}"), (BIAS_X[1], f"bias{bit}")):
            low = y + line_y(name)
            sheet.box("via1", x + stub - 0.075, low + 0.075, x + stub + 0.075, low + 0.225)
        for left in UNIT_CAPM_X:
            mim_via4(sheet, (x + left + 0.2, y + UNIT_CAPM_Y + 0.2, x + left + UNIT_MIM - 0.2, y + UNIT_CAPM_Y + UNIT_MIM - 0.2))

    # Each tank bus lies over the rail and lines of a unit row, tankp's in the
    # top dummy row and tankn's in the first active row, so the teeth of the
    # two combs stay short and never cross.
    strip = TANK_STRIP
    tankp_y = UNIT_H * (ROWS - 1) + 0.3
    tankn_y = UNIT_H + 0.3
    for column in range(1, COLUMNS - 1):
        x = UNIT_W * column
        left = x + UNIT_CAPM_X[0] + UNIT_MIM / 2 - strip / 2
        right = x + UNIT_CAPM_X[1] + UNIT_MIM / 2 - strip / 2
        sheet.box("m5", left, UNIT_H + UNIT_CAPM_Y + 0.5, left + strip, tankp_y + strip)
        sheet.box("m5", right, tankn_y, right + strip, UNIT_H * (ROWS - 2) + UNIT_CAPM_Y + UNIT_MIM - 0.5)

    # vss: ring round the bank, and a tap strip down the array's right side
    span = max(COUPLING + 11.5 + CENTRING + 1.5, height / 2)
    ring = (-TAP, centre_y - span - TAP, COLUMN_X + COLUMN_W, centre_y + span + TAP)
    tap_ring(sheet, *ring, "p")
    tap_bar(sheet, width, 0, width + TAP, height, "p")

    # inverters, one per bit, between the line buses and the varactor column
    vbh_x = INVERTER_X + 2.0
    for bit, y in enumerate(INVERTER_Y):
        (x_in, y_in), (x_out, y_out) = inverter(sheet, INVERTER_X, y)
        tap_bar(sheet, width + TAP, y, INVERTER_X + 1.5, y + TAP, "p")
        for (x, y_stub), name in (((x_in, y_in), f"code{bit}"), ((x_out, y_out), f"bias{bit}")):
            bus = BUS_X + BUS_PITCH * LINES.index(name)
            sheet.box("m2", bus, y_stub - 0.2, x + 0.145, y_stub + 0.2)
            sheet.box("via1", x - 0.075, y_stub - 0.075, x + 0.075, y_stub + 0.075)
            sheet.box("via2", bus + 0.1, y_stub - 0.1, bus + 0.3, y_stub + 0.1)
        sheet.label("m2", f"code{bit}", x_in - 1.0, y_in)
        sheet.box("m1", INVERTER_X + 2.6, y + 5.0, vbh_x + 0.6, y + 5.41)
        sheet.cuts("via1", vbh_x, y + 5.0, vbh_x + 0.6, y + 5.41, 0.15, 0.17)
    sheet.box("m2", vbh_x, INVERTER_Y[0] + 5.0, vbh_x + 0.6, INVERTER_Y[-1] + 5.41)

    # varactor, two rows of the core's pattern in an n-well on vbh
    x0 = COLUMN_X + 4.01
    y0 = centre_y - 6.27
    rows = [Row(sheet, x0, y0 + 7.54 * index, 5.0, 0.15, VARACTOR_PATTERN, "p") for index in range(2)]
    x1 = rows[0].x1
    well = (x0 - 1.0 - TAP, y0 - 1.3 - TAP, x1 + 1.0 + TAP, rows[1].y1 + 1.3 + TAP)
    tap_ring(sheet, *well, "n")
    sheet.box("nwell", well[0] - 0.18, well[1] - 0.18, well[2] + 0.18, well[3] + 0.18)
    gatep_rail = (COLUMN_X, COLUMN_X + 2.0)
    gaten_rail = (x1 + 2.01, x1 + 4.01)
    centre_x = (x0 + x1) / 2
    reach = {"gatep": (gatep_rail[0], x1), "vtune": (x0, x1), "gaten": (x0, gaten_rail[1])}
    vtune = (centre_x - 1.0, centre_x + 1.0)
    for row in rows:
        buses = bus_rows(row, "gatep", "vtune", "gaten", reach, {"A": "vtune", "b": "vtune"}, gates_only=True)
        for net, (x_a, x_b) in (("gatep", gatep_rail), ("gaten", gaten_rail), ("vtune", vtune)):
            sheet.stack(x_a, buses[net][0], x_b, buses[net][1], "m2", "m3")
    sheet.box("m3", *vtune[:1], rows[0].y0, *vtune[1:], rows[1].y1)
    sheet.label("m3", "vtune", centre_x, centre_y)
    sheet.box("m2", vbh_x, centre_y + 1.1, well[0] + TAP, centre_y + 1.9)
    sheet.cuts("via1", well[0] + 0.085, centre_y + 1.185, well[0] + TAP - 0.085, centre_y + 1.815, 0.15, 0.17)
    sheet.label("m2", "vbh", vbh_x + 0.3, INVERTER_Y[0] + 5.2)

    # coupling MIMs, their bottom plates continuing the gate rails
    mim_x = centre_x - COUPLING / 2
    upper = mim(sheet, mim_x, centre_y + 10.0, COUPLING, COUPLING)
    lower = mim(sheet, mim_x, centre_y - 10.0 - COUPLING, COUPLING, COUPLING)
    sheet.box("m3", gatep_rail[0], rows[0].strip(True)[0], gatep_rail[1], centre_y + 10.0)
    sheet.box("m3", gaten_rail[0], centre_y - 10.0, gaten_rail[1], rows[1].strip(False)[1])

    # gate bias resistors, 10 kOhm to vss, images of each other
    resistor_x = (COLUMN_X - 2.0, 2 * centre_x - COLUMN_X + 2.0)
    resistor(sheet, resistor_x[0], centre_y + 4.5 - 9.07, 9.07)
    resistor(sheet, resistor_x[1], centre_y - 4.5, 9.07)
    sheet.box("m2", resistor_x[0] - 0.2, centre_y + 4.5, gatep_rail[1], centre_y + 5.5)
    sheet.stack(resistor_x[0] - 0.2, centre_y + 4.5, resistor_x[0] + 0.2, centre_y + 5.5, "m1", "m2")
    sheet.stack(gatep_rail[0], centre_y + 4.5, gatep_rail[1], centre_y + 5.5, "m2", "m3")
    sheet.box("m2", gaten_rail[0], centre_y - 5.5, resistor_x[1] + 0.2, centre_y - 4.5)
    sheet.stack(resistor_x[1] - 0.2, centre_y - 5.5, resistor_x[1] + 0.2, centre_y - 4.5, "m1", "m2")
    sheet.stack(gaten_rail[0], centre_y - 5.5, gaten_rail[1], centre_y - 4.5, "m2", "m3")
    sheet.box("m1", width + TAP, centre_y - 5.0, resistor_x[0] + 0.145, centre_y - 4.5)
    sheet.box("m1", resistor_x[1] - 0.145, centre_y + 4.5, ring[2], centre_y + 5.0)

    # centring MIMs, bottom plates up or down onto the ring
    centring = []
    for sign, y in ((1, centre_y + 10.0 + COUPLING + 1.5), (-1, centre_y - 10.0 - COUPLING - 1.5 - CENTRING)):
        centring.append(mim(sheet, centre_x - CENTRING / 2, y, CENTRING, CENTRING))
        edge = ring[3] - TAP if sign > 0 else ring[1]
        plate = y + CENTRING if sign > 0 else y
        sheet.box("m3", centre_x - 2.0, min(plate, edge), centre_x + 2.0, max(plate, edge + TAP))
        sheet.stack(centre_x - 2.0, edge, centre_x + 2.0, edge + TAP, "m1", "m3")

    # tank buses on m5, down the middle of the fixed MIMs' top plates
    first = UNIT_W + UNIT_CAPM_X[0] + UNIT_MIM / 2 - strip / 2
    tankp = (first, tankp_y, centre_x + strip / 2, tankp_y + strip)
    tankn = (first + UNIT_CAPM_X[1] - UNIT_CAPM_X[0], tankn_y, centre_x + strip / 2, tankn_y + strip)
    sheet.box("m5", *tankp)
    sheet.box("m5", *tankn)
    sheet.box("m5", centre_x - strip / 2, upper[1], centre_x + strip / 2, centring[0][3])
    sheet.box("m5", centre_x - strip / 2, centring[1][1], centre_x + strip / 2, lower[3])
    for plate in (upper, lower, *centring):
        mim_via4(sheet, plate)

    # ports
    sheet.label("m5", "tankp", (tankp[0] + tankp[2]) / 2, (tankp[1] + tankp[3]) / 2)
    sheet.label("m5", "tankn", (tankn[0] + tankn[2]) / 2, (tankn[1] + tankn[3]) / 2)
    sheet.label("m1", "vss", ring[0] + TAP / 2, centre_y)
    return sheet


# ----------------------------------------------------------------------------
# Tail: single devices, buses and straps
# ----------------------------------------------------------------------------
def single(sheet, x, y, width, length, kind, flip=False, diode=False):
    """One-finger MOS with its diffusion corner at (x, y) and its gate contact
    above. The source is on the left, or on the right if flipped; a diode
    joins its drain to the gate pad on m1. Returns the x of source, drain and
    gate."""
    x1, y1 = x + 2 * SD + length, y + width
    sheet.box("diff", x, y, x1, y1)
    sheet.box("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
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
    """Tap ring CORE_GAP and CORE_HEAD off a device's diffusion, and the
    n-well round it for kind n. Returns the ring's outer box."""
    x0, y0, x1, y1 = row_box
    ring = (x0 - CORE_GAP - TAP, y0 - CORE_HEAD - TAP, x1 + CORE_GAP + TAP, y1 + CORE_HEAD + TAP)
    tap_ring(sheet, *ring, kind)
    if kind == "n":
        sheet.box("nwell", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    return ring


def tap_join(sheet, x1, y1, x2, y2, kind="p"):
    """Tap, li and m1 with no contacts, to join two tap stripes whose own
    contacts would clash."""
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    sheet.box("li", x1, y1, x2, y2)
    sheet.box("m1", x1, y1, x2, y2)


def into_ring(sheet, ring, low, high):
    """via1 from an m2 bus at (low, high) into both sides of a tap ring."""
    for x1 in (ring[0], ring[2] - TAP):
        sheet.cuts("via1", x1 + 0.06, low + 0.085, x1 + TAP - 0.06, high - 0.085, 0.15, 0.17)


# ----------------------------------------------------------------------------
# Tail: floorplan
# ----------------------------------------------------------------------------
# The 40 pF filter MIM sits on the left. To its right, bottom to top: the
# bias devices, the two mirror rows, the cascode row, the steering switches,
# and the dump load with the enable inverters. Above them lie the 500 kOhm
# serpentine and the 2 pF tail MIM. The casc MIM is placed under the filter,
# the damped tail MIM under the devices with the vbh MIM and the damping
# resistor below it, all inside one substrate ring on vss. Every MIM is
# drawn by mim() in the same orientation, top plate on m4.
MIRROR_UNITS = {"H": (8, 63), "r": (17, 54), "K": (26, 45), "N": (35,), DUMMY: (36,)}
MIRROR_LEVELS = {"vdd": (0.1, 2.5), "drain": (2.8, 5.2), "refd": (5.5, 6.0), "trkd": (6.3, 6.8),
                 "vbh": (7.1, 7.6), "vbnd": (7.9, 8.4)}
MIRROR_NETS = {"s": "vdd", DUMMY: "vdd", "T": "drain", "r": "refd", "K": "trkd", "H": "vbh", "N": "vbnd"}
PAIR_LEVELS = {"source": (0.2, 4.6), "drain": (5.4, 9.8)}
SWITCH_LEVELS = {"steer": (0.2, 3.0), "tail": (3.4, 6.4), "dump": (6.8, 9.8)}

FILTER        = 141.0     # filter MIM side
FILTER_X      = 100.0     # its right edge
MIRROR_X      = 103.0     # left edge of the mirror's tap ring
MIRROR_Y      = 16.2
MIRROR_PITCH  = 12.5
WELL_GAP      = 1.7       # between tap rings of n-wells on different nets
BIAS_Y        = 2.81      # bottom of the bias devices' diffusion
CASC_LINE     = (14.85, 15.35)
TOP_BAR       = 73.1
DUMP_Y        = 74.9
RING          = (-42.41, -130.41, 193.71, 142.61)
MIM_TOP       = -6.0      # upper capm edge of the MIMs below the devices
FILTER_LEG    = 25.1      # twenty legs of it make 502 um
SHUNT_LEG     = 11.06     # two legs of it make 22.12 um
STRAPS_X      = [120.0, 126.5, 132.0, 139.5, 145.0, 150.5, 156.0, 161.5, 167.0, 172.5, 178.0]
DUMP_STRAPS_X = [118.0, 124.0, 130.0]
TAIL_X        = (189.0, 190.5)
IREF_X        = (102.4, 102.9)
CASC_X        = (111.5, 112.1)

# bias band, left edges of the devices' diffusion
REFC_X  = 104.91
CASCD_X = 114.24
CBP_X   = 120.19
CBN_X   = 147.0
VBNC_X  = 167.01
TRKC_X  = 181.0

# straps from the bias band up through the mirror, clear of STRAPS_X
CBP_GATE_X = (123.5, 124.1)
REFD_X     = 105.9
VBND_X     = 168.6
TRKD_X     = 181.9


def mirror_pattern():
    """72 two-finger groups: tail units (T) with the reference (r), trickle
    (K), vbh (H) and vbn (N) units and one dummy placed symmetrically. The
    second row is the first reversed, so each device's centroid is the
    array's centre. The reference's gate is iref, so its contacts are below
    the row and every other gate's above."""
    row = ["T"] * 72
    for letter, places in MIRROR_UNITS.items():
        for place in places:
            row[place] = letter
    return "".join(row)


def tail(layout):
    sheet = Sheet(layout, "sullcvco_tail")
    tap_ring(sheet, *RING, "p")

    # mirror, two rows in an n-well on vdd
    pattern = mirror_pattern()
    x0 = MIRROR_X + CORE_GAP + TAP
    y0 = MIRROR_Y + CORE_HEAD + TAP
    mirror = [Row(sheet, x0, y0, 10.0, 0.25, pattern, "p"),
              Row(sheet, x0, y0 + MIRROR_PITCH, 10.0, 0.25, pattern[::-1], "p")]
    ring_m = well(sheet, (x0, y0, mirror[1].x1, mirror[1].y1))
    centre = (ring_m[0] + ring_m[2]) / 2
    mirror_buses, mirror_gates, mirror_irefs = [], [], []
    for row in mirror:
        buses = level_buses(row, MIRROR_LEVELS, MIRROR_NETS, {"vdd": (ring_m[0], ring_m[2])})
        into_ring(sheet, ring_m, *span(buses["vdd"]))
        mirror_buses.append(buses)
        mirror_gates.append(gate_bus(row, True, FILTER_X + 1.5, row.x1))
        mirror_irefs.append(gate_bus(row, False, IREF_X[0], row.contacts(False)[-1] + 0.3))

    def mirror_joins(net):
        return [span(buses[net]) for buses in mirror_buses]

    # cascode, 128 fingers in an n-well on drain, gates below
    fingers = 130
    width = fingers * (0.25 + SD) + SD
    x0 = centre - width / 2
    y0 = ring_m[3] + WELL_GAP + CORE_HEAD + TAP
    cascode = Row(sheet, x0, y0, 10.0, 0.25, "a" * 64, "p")
    ring_c = well(sheet, (cascode.x0, cascode.y0, cascode.x1, cascode.y1))
    cascode_buses = level_buses(cascode, PAIR_LEVELS, {"s": "source", "a": "drain"},
                                {"source": (ring_c[0], ring_c[2])})
    into_ring(sheet, ring_c, *span(cascode_buses["source"]))
    cascode_gate = gate_bus(cascode, False, min(CASC_X[0], cascode.x0), cascode.x1)

    # steering switches in an n-well on steer, xswon gates above
    fingers = 162
    width = fingers * 0.49 + SD
    x0 = centre - width / 2
    y0 = ring_c[3] + WELL_GAP + CORE_HEAD + TAP
    switch = Row(sheet, x0, y0, 10.0, 0.15, "AbbA" * 20, "p")
    ring_s = well(sheet, (switch.x0, switch.y0, switch.x1, switch.y1))
    switch_buses = level_buses(switch, SWITCH_LEVELS, {"s": "steer", "A": "tail", "b": "dump"},
                               {"steer": (ring_s[0], ring_s[2]), "tail": (switch.x0, TAIL_X[1])})
    into_ring(sheet, ring_s, *span(switch_buses["steer"]))
    enb_x, enbuf_x = (104.0, 104.5), (105.0, 105.5)
    enb_gate = gate_bus(switch, True, enb_x[0], switch.x1)
    enbuf_gate = gate_bus(switch, False, enbuf_x[0], switch.x1)

    # drain to the cascode sources, steer to the switch sources
    for x in STRAPS_X:
        low = mirror_buses[0]["drain"][1]
        high = cascode_buses["source"][3]
        strap(sheet, x, x + 1.0, low, high, mirror_joins("drain") + [span(cascode_buses["source"])])
        low = cascode_buses["drain"][1]
        high = switch_buses["steer"][3]
        strap(sheet, x, x + 1.0, low, high, [span(cascode_buses["drain"]), span(switch_buses["steer"])])

    # dump load and enable inverters over a substrate tap bar
    tap_bar(sheet, MIRROR_X, TOP_BAR, RING[2] - TAP - 0.6, TOP_BAR + TAP, "p")
    tap_join(sheet, RING[2] - TAP - 0.6, TOP_BAR, RING[2] - TAP, TOP_BAR + TAP)
    dump = [Row(sheet, 116.0, DUMP_Y, 10.0, 0.15, "A" * 20, "n", lvt=True),
            Row(sheet, 139.5, DUMP_Y, 10.0, 0.15, "A" * 20, "n", lvt=True)]
    nets = {"s": "source", "A": "drain"}
    between = dump[0].x1 + 0.8, dump[1].x0 - 0.8
    first = level_buses(dump[0], PAIR_LEVELS, nets, {"drain": (dump[0].x0 - 1.0, dump[0].x1),
                                                     "source": (dump[0].x0, between[1])})
    second = level_buses(dump[1], PAIR_LEVELS, nets, {"drain": (between[0], dump[1].x1 + 1.5),
                                                      "source": (dump[1].x0, dump[1].x1 + 1.5)})

    # xdump1 gate tie, and its source to xdump2
    _, high = gate_bus(dump[0], True, dump[0].x0 - 1.0, dump[0].x1)
    sheet.box("m2", dump[0].x0 - 1.0, first["drain"][1], dump[0].x0 - 0.5, high)
    strap(sheet, *between, first["source"][1], second["drain"][3],
          [span(first["source"]), span(second["drain"])])

    # xdump2 gate tie, and its source to the tap bar
    _, high = gate_bus(dump[1], True, dump[1].x0, dump[1].x1 + 1.5)
    right = dump[1].x1 + 0.9, dump[1].x1 + 1.5
    sheet.box("m2", right[0], second["drain"][1], right[1], high)
    sheet.box("m2", right[0], TOP_BAR, right[1], second["source"][3])
    sheet.cuts("via1", right[0], TOP_BAR + 0.085, right[1], TOP_BAR + TAP - 0.085, 0.15, 0.17)

    # dump straps down to the switches
    for x in DUMP_STRAPS_X:
        strap(sheet, x, x + 1.0, switch_buses["dump"][1], first["drain"][3],
              [span(switch_buses["dump"]), span(first["drain"])])

    # enable inverters, the second with its source on tail
    inverters = [inverter(sheet, 107.0, TOP_BAR), inverter(sheet, 110.4, TOP_BAR, tied=False)]
    (en_x, en_y), (enb_out, _) = inverters[0]
    (enb_in, _), (enbuf_out, _) = inverters[1]
    sheet.box("m1", enb_out - 0.145, TOP_BAR + 2.03, enb_in + 0.185, TOP_BAR + 2.40)
    tap_join(sheet, 109.6, TOP_BAR + 5.0, 110.0, TOP_BAR + 5.41, "n")
    for (x1, x2), out, y in ((enb_x, enb_out, 3.2), (enbuf_x, enbuf_out, 4.0)):
        sheet.box("m2", x1, TOP_BAR + y, out + 0.145, TOP_BAR + y + 0.4)
        sheet.box("via1", out - 0.075, TOP_BAR + y + 0.125, out + 0.075, TOP_BAR + y + 0.275)
    strap(sheet, *enb_x, enb_gate[0], TOP_BAR + 3.6, [enb_gate, (TOP_BAR + 3.2, TOP_BAR + 3.6)])
    strap(sheet, *enbuf_x, enbuf_gate[0], TOP_BAR + 4.4, [enbuf_gate, (TOP_BAR + 4.0, TOP_BAR + 4.4)])
    sheet.label("m1", "en", en_x, en_y)
    source = 110.4 + SD / 2
    pad = (TOP_BAR + 2.8, TOP_BAR + 3.4)
    sheet.box("m2", source - 0.2, pad[0], source + 0.2, pad[1])
    sheet.box("via1", source - 0.075, pad[0] + 0.225, source + 0.075, pad[0] + 0.375)
    strap(sheet, source - 0.2, source + 0.2, switch_buses["tail"][1], pad[1], [span(switch_buses["tail"]), pad])

    # bias devices over a substrate tap bar on vss
    tap_bar(sheet, MIRROR_X, 0.0, RING[2] - TAP - 0.6, TAP, "p")
    tap_join(sheet, RING[2] - TAP - 0.6, 0.0, RING[2] - TAP, TAP)
    top = BIAS_Y + 10.0

    # small cascodes, each in an n-well on its own source
    small = {}
    for name, x0, pattern in (("refc", REFC_X, "AAAA"), ("vbnc", VBNC_X, "AA"), ("trkc", TRKC_X, "AAAA")):
        row = Row(sheet, x0, BIAS_Y, 10.0, 0.25, pattern, "p", dummies=False)
        ring = well(sheet, (row.x0, row.y0, row.x1, row.y1))
        reach = {"source": (ring[0], ring[2])}
        if name == "refc":
            reach["drain"] = (IREF_X[0], row.x1)
        elif name == "trkc":
            reach["drain"] = (row.x0, TAIL_X[1])
        buses = level_buses(row, PAIR_LEVELS, {"s": "source", "A": "drain"}, reach)
        into_ring(sheet, ring, *span(buses["source"]))
        low, high = gate_bus(row, True, row.x0 + 0.3, row.x1 - 0.3)
        sheet.box("m2", row.x0 + 0.3, low, row.x1 - 0.3, CASC_LINE[1])
        small[name] = buses

    # casc replica, a diode in an n-well on vdd
    # its ring sits 0.6 um off the diffusion in x, not CORE_GAP, so that the
    # L = 1 device fits between the refc and cbias wells
    source, drain, gate = single(sheet, CASCD_X, top - 4.5, 4.5, 1.0, "p", diode=True)
    ring = (CASCD_X - 0.6 - TAP, top - 4.5 - CORE_HEAD - TAP, CASCD_X + 2 * SD + 1.0 + 0.6 + TAP, top + CORE_HEAD + TAP)
    tap_ring(sheet, *ring, "n")
    sheet.box("nwell", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    sheet.box("m1", source - 0.145, ring[1] + TAP - 0.1, source + 0.145, top - 4.4)
    sheet.box("m1", ring[0], ring[3] - TAP, ring[0] + 0.5, ring_m[1] + TAP)
    sheet.box("m2", gate - 0.2, top + 0.27, gate + 0.2, CASC_LINE[1])
    sheet.box("via1", gate - 0.075, top + 0.445, gate + 0.075, top + 0.595)
    sheet.box("m2", 105.0, CASC_LINE[0], 186.0, CASC_LINE[1])

    # cbias source, 16 fingers of L = 1 in an n-well on vdd
    cbp = Row(sheet, CBP_X, BIAS_Y, 10.0, 1.0, "A" * 8, "p")
    ring = well(sheet, (cbp.x0, cbp.y0, cbp.x1, cbp.y1))
    cbp_buses = level_buses(cbp, PAIR_LEVELS, {"s": "source", "A": "drain"}, {"source": (ring[0], ring[2])})
    into_ring(sheet, ring, *span(cbp_buses["source"]))
    sheet.box("m1", ring[0], ring[3] - TAP, ring[0] + 0.5, ring_m[1] + TAP)
    cbp_gate = gate_bus(cbp, True, cbp.x0, cbp.x1)
    strap(sheet, *CBP_GATE_X, cbp_gate[0], mirror_gates[0][1], [cbp_gate, mirror_gates[0]])

    # cbias mirror
    cbn = single(sheet, CBN_X, BIAS_Y, 5.0, 1.0, "n", diode=True)
    casck = single(sheet, CBN_X + 3.3, BIAS_Y, 5.0, 1.0, "n")
    strip = (BIAS_Y + 5.27, BIAS_Y + 5.77)
    sheet.box("m1", cbn[2] - 0.145, strip[0], casck[2] + 0.145, strip[1])
    sheet.box("m1", casck[1] - 0.145, BIAS_Y + 4.9, casck[1] + 0.145, CASC_LINE[1])
    sheet.box("via1", casck[1] - 0.075, CASC_LINE[0] + 0.175, casck[1] + 0.075, CASC_LINE[0] + 0.325)
    cbias_x = (cbn[1] + casck[0]) / 2
    sheet.box("m2", cbp.x1 - 1.0, strip[0], cbias_x + 0.3, strip[1])
    sheet.box("via1", cbias_x - 0.075, strip[0] + 0.175, cbias_x + 0.075, strip[0] + 0.325)

    # vbh shunt, its 23 kOhm and the vbn pair
    shunt = Row(sheet, CBN_X + 6.9, BIAS_Y, 5.0, 0.5, "A", "n", dummies=False)
    legs = resistor(sheet, CBN_X + 10.4, 1.41, SHUNT_LEG, 2)
    vbhk = single(sheet, CBN_X + 13.0, BIAS_Y, 5.0, 1.0, "n", flip=True)
    vbnn = single(sheet, CBN_X + 16.0, BIAS_Y, 5.0, 1.0, "n", diode=True)
    sheet.box("m1", vbhk[2] - 0.145, strip[0], vbnn[1] + 0.145, strip[1])
    for x in (cbn[0], casck[0], vbhk[0], vbnn[0], shunt.sd_centre(0), shunt.sd_centre(2)):
        sheet.box("m1", x - 0.145, 0.0, x + 0.145, BIAS_Y + 0.1)

    # shunt node
    head = 1.41 + SHUNT_LEG
    sheet.box("m2", vbhk[1] - 0.2, BIAS_Y + 4.0, vbhk[1] + 0.2, strip[1])
    sheet.box("via1", vbhk[1] - 0.075, BIAS_Y + 4.2, vbhk[1] + 0.075, BIAS_Y + 4.35)
    sheet.box("m2", shunt.sd_centre(1) - 0.2, strip[0], vbhk[1] + 0.2, strip[1])
    sheet.box("via1", shunt.sd_centre(1) - 0.075, strip[0] + 0.175, shunt.sd_centre(1) + 0.075, strip[0] + 0.325)
    sheet.box("m2", legs[1] - 0.2, strip[0], legs[1] + 0.2, head + 0.6)
    sheet.box("via1", legs[1] - 0.075, head + 0.3, legs[1] + 0.075, head + 0.45)

    # vbh pads for one strap
    vbh_x = shunt.sd_centre(1) - 0.3, shunt.sd_centre(1) + 0.3
    drain_pad = (BIAS_Y + 0.6, BIAS_Y + 1.2)
    sheet.box("m2", vbh_x[0], drain_pad[0], vbh_x[1], drain_pad[1])
    sheet.box("via1", shunt.sd_centre(1) - 0.075, drain_pad[0] + 0.225, shunt.sd_centre(1) + 0.075, drain_pad[0] + 0.375)
    head_pad = (head + 0.2, head + 0.7)
    sheet.box("m2", vbh_x[0], head_pad[0], legs[0] + 0.2, head_pad[1])
    sheet.box("via1", legs[0] - 0.075, head_pad[0] + 0.175, legs[0] + 0.075, head_pad[0] + 0.325)

    # vbn to the vbnc drain
    sheet.box("m2", vbnn[1] - 0.3, strip[0], small["vbnc"]["drain"][0] + 0.5, strip[1])
    sheet.box("via1", vbnn[1] - 0.075, strip[0] + 0.175, vbnn[1] + 0.075, strip[0] + 0.325)
    sheet.label("m2", "vbn", vbnn[1] + 1.0, sum(strip) / 2)

    # straps from the mirror rows down to the bias devices
    for net, x, land in (("refd", REFD_X, span(small["refc"]["source"])),
                         ("trkd", TRKD_X, span(small["trkc"]["source"])),
                         ("vbnd", VBND_X, span(small["vbnc"]["source"]))):
        strap(sheet, x, x + 0.6, land[0], mirror_buses[1][net][3], mirror_joins(net) + [land])

    # filter, mirror gate and vdd on the left
    plate = mim(sheet, FILTER_X - FILTER, 0.0, FILTER, FILTER)
    sheet.box("m3", FILTER_X, -0.14, FILTER_X + 1.0, FILTER + 0.14)
    gate_x = (FILTER_X + 1.5, FILTER_X + 2.1)
    strap(sheet, *gate_x, mirror_gates[0][0], mirror_gates[1][1], mirror_gates)
    middle = (mirror_gates[0][1] + mirror_gates[1][0]) / 2
    sheet.box("m4", plate[2] - 1.0, middle - 0.5, gate_x[1], middle + 0.5)
    sheet.cuts("via3", gate_x[0] + 0.09, middle - 0.41, gate_x[1] - 0.09, middle + 0.41, 0.2, 0.2)

    # vdd from the filter's bottom plate to the mirror ring and the inverters
    for buses in mirror_buses:
        low, high = span(buses["vdd"])
        sheet.box("m4", FILTER_X + 0.3, low, ring_m[0] + 0.8, high)
        sheet.cuts("via3", FILTER_X + 0.39, low + 0.09, FILTER_X + 0.91, high - 0.09, 0.2, 0.2)
        sheet.stack(ring_m[0] + 0.2, low, ring_m[0] + 0.8, high, "m2", "m4")
    tap = (TOP_BAR + 5.0, TOP_BAR + 5.41)
    sheet.box("m2", FILTER_X + 0.15, tap[0], 113.0, tap[1])
    sheet.cuts("via2", FILTER_X + 0.3, tap[0] + 0.085, FILTER_X + 0.9, tap[1] - 0.085, 0.2, 0.2)
    for x in (107.5, 111.0):
        sheet.cuts("via1", x, tap[0] + 0.085, x + 1.0, tap[1] - 0.085, 0.15, 0.17)
    sheet.label("m3", "vdd", FILTER_X + 0.5, FILTER / 2)

    # 500 kOhm serpentine above the devices: iref down the strap on the
    # left, the gate end over to the filter's top plate on m4
    legs = resistor(sheet, 104.0, 100.0, FILTER_LEG, 20)
    pad = (100.0 + FILTER_LEG + 0.25, 100.0 + FILTER_LEG + 0.85)
    sheet.stack(legs[0] - 0.25, pad[0], legs[0] + 0.25, pad[1], "m1", "m2")
    sheet.box("m2", IREF_X[0], pad[0], legs[0] + 0.25, pad[1])
    refc_drain = span(small["refc"]["drain"])
    strap(sheet, *IREF_X, refc_drain[0], pad[1], [refc_drain, pad] + mirror_irefs)
    sheet.label("m3", "iref", sum(IREF_X) / 2, (pad[0] + TOP_BAR) / 2)
    sheet.stack(legs[1] - 0.25, pad[0], legs[1] + 0.25, pad[1], "m1", "m4")
    sheet.box("m4", plate[2] - 1.0, pad[0], legs[1] + 0.25, pad[1])

    # casc MIM under the filter, bottom plate up onto the filter's
    casc_line = (-2.2, -1.4)
    top_plate = mim(sheet, FILTER_X - FILTER, MIM_TOP - 122.0, 122.0, 122.0)
    sheet.box("m3", 20.0, MIM_TOP, 24.0, 0.0)
    sheet.box("m4", 40.0, top_plate[3] - 0.1, 41.0, casc_line[1])
    sheet.box("m4", 40.0, casc_line[0], CASC_X[1], casc_line[1])
    strap(sheet, *CASC_X, casc_line[0], cascode_gate[1], [CASC_LINE, cascode_gate])
    sheet.cuts("via3", CASC_X[0] + 0.09, casc_line[0] + 0.09, CASC_X[1] - 0.09, casc_line[1] - 0.09, 0.2, 0.2)

    # tail MIMs: 2 pF above the devices to vss, and 16 pF below them to
    # taild; one m4 strap joins both top plates to the switches
    upper = mim(sheet, 159.4, 104.0, 31.6, 31.6)
    sheet.box("m3", 173.0, 135.6, 177.0, RING[3])
    sheet.stack(173.0, RING[3] - TAP, 177.0, RING[3], "m1", "m3")
    lower = mim(sheet, 102.0, MIM_TOP - 89.0, 89.0, 89.0)
    sheet.box("m4", TAIL_X[0], lower[3] - 0.1, TAIL_X[1], upper[1] + 0.3)
    for bus in (switch_buses["tail"], small["trkc"]["drain"]):
        sheet.stack(TAIL_X[0] + 0.2, bus[1], TAIL_X[1] - 0.2, bus[3], "m2", "m4")
    sheet.label("m4", "tail", sum(TAIL_X) / 2, 30.0)

    # damping resistor, 1.41 x 1 um, from the lower plate to the ring's side
    resistor(sheet, 185.0, MIM_TOP - 94.0, 1.0, width=1.41)
    head = MIM_TOP - 93.0
    sheet.stack(184.4, head + 1.0, 185.6, head + 1.8, "m1", "m3")
    sheet.box("m3", 184.4, head + 1.0, 185.6, MIM_TOP - 88.8)
    sheet.box("m1", 184.35, head - 2.8, RING[2], head - 2.3)

    # vbh MIM under the damped one, bottom plate down onto the ring; its top
    # plate leaves to the left and rises between the casc MIM and the damped
    # one to the vbh line
    vbh_line = (-3.6, -2.8)
    plate = mim(sheet, 102.0, -129.0, 31.5, 31.5)
    sheet.box("m3", 115.0, RING[1], 119.0, -129.0)
    sheet.stack(115.0, RING[1], 119.0, RING[1] + TAP, "m1", "m3")
    sheet.box("m4", 90.0, -113.75, plate[0] + 0.5, -112.75)
    sheet.box("m4", 90.0, -113.75, 91.0, vbh_line[1])
    sheet.box("m4", 90.0, vbh_line[0], vbh_x[1], vbh_line[1])
    strap(sheet, *vbh_x, vbh_line[0], mirror_buses[1]["vbh"][3],
          mirror_joins("vbh") + [drain_pad, head_pad])
    sheet.cuts("via3", vbh_x[0] + 0.09, vbh_line[0] + 0.09, vbh_x[1] - 0.09, vbh_line[1] - 0.09, 0.2, 0.2)
    sheet.label("m3", "vbh", sum(vbh_x) / 2, -1.0)
    sheet.label("m1", "vss", RING[0] + TAP / 2, FILTER / 2)
    return sheet


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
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
    for block in (core, bank, tail):
        print(write(block, folder))
