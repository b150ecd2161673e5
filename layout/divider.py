# ----------------------------------------------------------------------------
# divider.py  -  drawn TSPC stage and divide-by-16
# ----------------------------------------------------------------------------
from layout.primitives import IMPLANT, LICON, SD, Sheet, TAP, tap_bar, tap_join

# ----------------------------------------------------------------------------
# Row geometry shared by the stages and the logic beside them
# ----------------------------------------------------------------------------
# One row inside a substrate ring on vss: the n-well with its tap and the
# PMOS at the bottom, a channel of gate contacts, the NMOS on top. Every PMOS
# is 2 um wide and every gate 0.15 um long. Sources reach the taps on li, so
# no supply metal runs between the fingers. The vdd strap on m3 lies over
# the n-well tap and the vss strap above it lands on the ring's sides; both
# run through every cell of the row, and hold runs on m2 over the ring's top.
GATE      = 0.15
PITCH     = GATE + SD
WELL      = (0.71, 4.0)
NTAP      = (0.89, 1.30)
PMOS      = 1.6
NMOS      = 4.93
LOWER     = 3.92                     # centre of the lower row of gate contacts
UPPER     = 4.42                     # the upper row, and the clock lane on m2
TOP_PAD   = NMOS + 2.415             # contacts over the NMOS
RING_TOP  = TOP_PAD + 0.335
HEIGHT    = RING_TOP + TAP
VDD_RAIL  = (0.0, 2.0)
VSS_RAIL  = (2.3, 4.3)
VSS_VIAS  = (2.4, 3.6)
Q_PMOS    = 3.4
Q_TRACK   = (4.89, 5.21)
EDGE      = 0.93                     # ring's outer edge to the first diffusion

# stage columns, gate centres from the stage's left edge
C1        = EDGE + SD + GATE / 2     # b: xp4 and xn5
C2        = C1 + PITCH               # ck: xp3 and xn4
C6        = C2 + GATE + 0.40         # hold: xnh, on xn4's drain
C3        = C6 + 1.1                 # a: xn2
C4        = C3 + PITCH               # ck: xp2 and xn3
C5        = C4 + GATE + 0.40         # q: xp1 and xn1
CK_X      = C2 + 0.3                 # clock contact on the bar
CK_VIA    = 0.7
WIDTH     = C5 + GATE / 2 + SD + 0.31 + TAP

# logic columns, from the stage row's right edge
D16_X     = 0.91 + SD + GATE / 2     # its n-well 1.27 off the last stage's
DRIVE_X   = D16_X + 1.1
PD_X      = DRIVE_X + PITCH + 1.1
NAND_X    = PD_X + 1.1
LOGIC     = NAND_X + PITCH + 0.415 + 0.65 + TAP
DIV16     = (5.5, 5.82)
DIVT      = (6.2, 6.52)


# ----------------------------------------------------------------------------
# Devices and contacts
# ----------------------------------------------------------------------------
def diffusion(sheet, x1, y1, x2, y2, kind):
    sheet.box("diff", x1, y1, x2, y2)
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)


def implants(sheet, x1, x2, kinds="np"):
    """One select box over a row from x1 to x2. Islands 0.27 apart leave a
    sliver between their own boxes, under the 0.38 spacing."""
    for kind, bottom in (("n", NMOS), ("p", PMOS)):
        if kind in kinds:
            implant = "nsdm" if kind == "n" else "psdm"
            sheet.box(implant, x1 - IMPLANT, bottom - IMPLANT, x2 + IMPLANT, bottom + 2.0 + IMPLANT)


def stripe(sheet, x, y1, y2, low=None, high=None, metal=True):
    """Contacted source or drain across the diffusion from y1 to y2. With
    metal it is covered on m1, which is stretched to low or high; without,
    the li itself is."""
    sheet.cuts("licon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, LICON, 0.17)
    bottom = y1 + 0.04 if low is None else low
    top = y2 - 0.04 if high is None else high
    if metal:
        sheet.box("li", x - 0.085, y1 + 0.02, x + 0.085, y2 - 0.02)
        sheet.cuts("mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.19)
        sheet.box("m1", x - 0.145, bottom, x + 0.145, top)
    else:
        sheet.box("li", x - 0.085, min(bottom, y1 + 0.02), x + 0.085, max(top, y2 - 0.02))


def gate(sheet, x, y1, y2):
    sheet.box("poly", x - GATE / 2, y1, x + GATE / 2, y2)


def contact(sheet, x, y, metal=True):
    """Narrow poly contact centred on (x, y), so that two fit side by side at
    one gate pitch."""
    sheet.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    sheet.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if metal:
        mcon(sheet, x, y)


def mcon(sheet, x, y):
    sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via(sheet, x, y):
    sheet.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def vdd_source(sheet, x):
    stripe(sheet, x, PMOS, PMOS + 2.0, low=NTAP[0], metal=False)


def vss_source(sheet, x, top):
    stripe(sheet, x, NMOS, top, high=RING_TOP, metal=False)


def stage_ring(sheet):
    """Substrate ring of a stage. Its sides run the full height and the top
    and bottom meet them uncontacted, so abutted stages' contacts keep their
    spacing whatever the stage's width."""
    for x in (0.0, WIDTH - TAP):
        tap_bar(sheet, x, 0.0, x + TAP, HEIGHT, "p")
    for y in (0.0, RING_TOP):
        tap_join(sheet, TAP, y, TAP + 0.3, y + TAP)
        tap_bar(sheet, TAP + 0.3, y, WIDTH - TAP - 0.3, y + TAP, "p")
        tap_join(sheet, WIDTH - TAP - 0.3, y, WIDTH - TAP, y + TAP)


def rails(sheet, x1, x2):
    for low, high in (VDD_RAIL, VSS_RAIL):
        sheet.box("m3", x1, low, x2, high)


def vss_side(sheet, x):
    """The ring's side at x up to the vss strap."""
    sheet.stack(x, VSS_VIAS[0], x + TAP, VSS_VIAS[1], "m1", "m3")


def well(sheet, x1, x2):
    """n-well over the PMOS from x1 to x2, its tap below them up to the vdd
    strap."""
    sheet.box("nwell", x1 - 0.18, WELL[0], x2 + 0.18, WELL[1])
    tap_bar(sheet, x1, NTAP[0], x2, NTAP[1], "n")
    sheet.stack(x1 + 0.2, NTAP[0], x2 - 0.2, NTAP[1], "m1", "m3")


def inverter_column(sheet, x, width=1.0):
    """PMOS 2/0.15 under NMOS width/0.15 on one gate at x, sources on the
    left, the drains joined across the channel on m1. Returns the drains' x."""
    left, right = x - GATE / 2 - SD, x + GATE / 2 + SD
    diffusion(sheet, left, PMOS, right, PMOS + 2.0, "p")
    diffusion(sheet, left, NMOS, right, NMOS + width, "n")
    gate(sheet, x, PMOS - 0.15, NMOS + width + 0.15)
    vdd_source(sheet, x - PITCH / 2)
    vss_source(sheet, x - PITCH / 2, NMOS + width)
    drain = x + PITCH / 2
    stripe(sheet, drain, PMOS, PMOS + 2.0, high=NMOS + 0.1)
    stripe(sheet, drain, NMOS, NMOS + width, low=PMOS + 1.9)
    return drain


# ----------------------------------------------------------------------------
# TSPC stage
# ----------------------------------------------------------------------------
# Columns from the left, PMOS under NMOS where they share a gate:
#   C1  b    xp4 (q, vdd)         xn5 (vss, n3)
#   C2  ck   xp3 (vdd, b)         xn4 (n3, q)
#   C6  hold -                    xnh (q, vss), 0.42 um wide
#   C3  a    -                    xn2 (b, n2)
#   C4  ck   xp2 (a, n1)          xn3 (n2, vss)
#   C5  q    xp1 (n1, vdd)        xn1 (vss, a), 1 um wide
# The inner nodes n1, n2 and n3 are bare diffusion, and a and b are wired on
# li. A poly bar in the channel joins the two clock columns, so the clock is
# one gate with its contact near the left edge, and q leaves on the same lane
# at the right edge: abutted stages chain on that lane.
#
# Magic's sidewall term between neighbouring stripes is large at this pitch,
# and the extracted stage failed to divide at ss_cold with every stripe
# covered on m1. The stripes therefore stay on li, and xnh sits between b's
# and q's NMOS drains to keep them apart.
def tspc(layout):
    sheet = Sheet(layout, "sullcvco_tspc")
    stage_ring(sheet)
    rails(sheet, 0.0, WIDTH)
    for x in (0.0, WIDTH - TAP):
        vss_side(sheet, x)
    well(sheet, C1 - PITCH / 2 - 0.17, C5 + PITCH / 2 + 0.17)
    implants(sheet, C1 - PITCH / 2 - 0.17, C5 + PITCH / 2 + 0.17, "n")

    # The PMOS select runs out to the ring's, which would otherwise be under
    # 0.38 um away.
    sheet.box("psdm", TAP, PMOS - IMPLANT, WIDTH - TAP, PMOS + 2.0 + IMPLANT)
    pmos_top, nmos_top = PMOS + 2.0, NMOS + 2.0
    edge = GATE / 2 + SD

    # PMOS: q |b| vdd |ck| b, and a |ck| n1 |q| vdd
    diffusion(sheet, C1 - edge, PMOS, C2 + edge, pmos_top, "p")
    diffusion(sheet, C4 - edge, PMOS, C5 + edge, pmos_top, "p")
    stripe(sheet, C1 - PITCH / 2, PMOS, pmos_top, metal=False)
    vdd_source(sheet, C1 + PITCH / 2)
    stripe(sheet, C2 + PITCH / 2, PMOS, pmos_top, high=LOWER, metal=False)
    stripe(sheet, C4 - PITCH / 2, PMOS, pmos_top, high=UPPER + 0.085, metal=False)
    vdd_source(sheet, C5 + PITCH / 2)

    # NMOS: vss |b| n3 |ck| q |hold| vss, and b |a| n2 |ck| vss |q| a. The
    # narrow devices share a drain or source with a wide one; that stripe is
    # drawn 0.4 wide and contacted left of its middle, so the wide part stays
    # 0.1 off the next poly and still covers the contacts.
    step = GATE / 2 + 0.14
    diffusion(sheet, C1 - edge, NMOS, C6 - GATE / 2 - 0.1, nmos_top, "n")
    diffusion(sheet, C2 + GATE / 2, NMOS, C6 + edge, NMOS + 0.42, "n")
    diffusion(sheet, C3 - edge, NMOS, C5 - GATE / 2 - 0.1, nmos_top, "n")
    diffusion(sheet, C4 + GATE / 2, NMOS, C5 + edge, NMOS + 1.0, "n")
    vss_source(sheet, C1 - PITCH / 2, nmos_top)
    stripe(sheet, C2 + step, NMOS, nmos_top, metal=False)
    vss_source(sheet, C6 + PITCH / 2, NMOS + 0.42)
    stripe(sheet, C3 - PITCH / 2, NMOS, nmos_top, low=LOWER - 0.165, metal=False)
    vss_source(sheet, C4 + step, nmos_top)
    stripe(sheet, C5 + PITCH / 2, NMOS, NMOS + 1.0, low=UPPER - 0.085, high=TOP_PAD + 0.1, metal=False)

    # gates
    for x in (C1, C2, C4):
        gate(sheet, x, PMOS - 0.15, nmos_top + 0.15)
    gate(sheet, C5, PMOS - 0.15, NMOS + 1.15)
    for x in (C3, C6):
        gate(sheet, x, NMOS - 0.13, TOP_PAD)

    # ck: the bar over C2 to C4, in from the left edge
    sheet.box("poly", C2 - GATE / 2, UPPER - 0.085, C4 + GATE / 2, UPPER + 0.085)
    sheet.box("poly", C2 - GATE / 2, UPPER - 0.165, CK_X, UPPER + 0.165)
    contact(sheet, CK_X, UPPER)
    sheet.box("m1", CK_VIA - 0.15, UPPER - 0.16, CK_X, UPPER + 0.16)
    via(sheet, CK_VIA, UPPER)
    sheet.box("m2", 0.0, UPPER - 0.16, CK_VIA, UPPER + 0.16)

    # b: C1's contact to the drains of xp3 and xn2 on li
    contact(sheet, C1, LOWER, metal=False)
    sheet.box("li", C1, LOWER - 0.165, C3 - PITCH / 2, LOWER + 0.005)

    # a: xp2's drain over the channel to xn1's, on to C3 over the NMOS
    sheet.box("li", C4 - PITCH / 2 - 0.085, UPPER - 0.085, C5 + PITCH / 2 + 0.085, UPPER + 0.085)
    contact(sheet, C3, TOP_PAD)
    mcon(sheet, C5 + PITCH / 2, TOP_PAD)
    sheet.box("m1", C3, TOP_PAD - 0.16, C5 + PITCH / 2, TOP_PAD + 0.16)

    # q: xp4's drain up to xn4's and over to C5, out on the lane
    q_nmos = sum(Q_TRACK) / 2
    for x, y in ((C1 - PITCH / 2, Q_PMOS), (C2 + step, q_nmos)):
        mcon(sheet, x, y)
        via(sheet, x, y)
    sheet.box("m2", C1 - PITCH / 2 - 0.13, Q_PMOS - 0.16, C1 - PITCH / 2 + 0.13, Q_TRACK[1])
    sheet.box("m2", C1 - PITCH / 2 - 0.13, Q_TRACK[0], C5 + 0.13, Q_TRACK[1])
    contact(sheet, C5, LOWER)
    via(sheet, C5, LOWER)
    sheet.box("m2", C5 - 0.13, LOWER - 0.16, C5 + 0.13, Q_TRACK[1])
    sheet.box("m2", C5 - 0.13, UPPER - 0.16, WIDTH, UPPER + 0.16)

    # hold: xnh's gate, its contact off the column clear of the source, up to
    # the line over the ring
    hold_x = C6 - 0.15
    contact(sheet, hold_x, TOP_PAD)
    sheet.box("poly", hold_x, TOP_PAD - 0.165, C6 + GATE / 2, TOP_PAD + 0.165)
    via(sheet, hold_x, TOP_PAD)
    sheet.box("m2", hold_x - 0.13, TOP_PAD - 0.16, hold_x + 0.13, HEIGHT)
    sheet.box("m2", 0.0, RING_TOP, WIDTH, HEIGHT)

    # ports
    sheet.label("m2", "ck", 0.2, UPPER)
    sheet.label("m2", "q", WIDTH - 0.2, UPPER)
    sheet.label("m2", "hold", WIDTH / 2, RING_TOP + TAP / 2)
    sheet.label("m3", "vdd", WIDTH / 2, sum(VDD_RAIL) / 2)
    sheet.label("m3", "vss", WIDTH / 2, sum(VSS_RAIL) / 2)
    return sheet


# ----------------------------------------------------------------------------
# Divide-by-16
# ----------------------------------------------------------------------------
# Four stages abutted in chain order, each one's q on the next one's clock
# lane, then in the same row: the d16 inverter, the div16 and divt drivers on
# one gate, the pd inverter and the hold NAND. hold runs back over every
# stage on the ring's top side; en, pd, div16 and divt leave at the right.
def divider(layout):
    stage = tspc(layout)
    sheet = Sheet(layout, "sullcvco_divider")
    for index in range(4):
        sheet.place(stage, index * WIDTH, 0.0)
    x0 = 4 * WIDTH
    x1 = x0 + LOGIC

    # ring and rails round the logic, its left side the last stage's right
    for y in (0.0, RING_TOP):
        tap_join(sheet, x0, y, x0 + 0.4, y + TAP)
        tap_bar(sheet, x0 + 0.4, y, x1, y + TAP, "p")
    tap_bar(sheet, x1 - TAP, TAP, x1, RING_TOP, "p")
    rails(sheet, x0, x1)
    vss_side(sheet, x1 - TAP)
    d16, drive, pd, nand = (x0 + x for x in (D16_X, DRIVE_X, PD_X, NAND_X))
    well(sheet, d16 - PITCH / 2 - 0.17, nand + PITCH * 1.5 + 0.17)
    implants(sheet, d16 - PITCH / 2 - 0.17, nand + PITCH * 1.5 + 0.17)

    # d16 inverter, fed on the lane
    d16b = inverter_column(sheet, d16)
    contact(sheet, d16 - 0.3, UPPER)
    sheet.box("poly", d16 - 0.435, UPPER - 0.165, d16, UPPER + 0.165)
    via(sheet, d16 - 0.3, UPPER)
    sheet.box("m2", x0 - 0.5, UPPER - 0.16, d16 - 0.3 + 0.13, UPPER + 0.16)

    # div16 and divt drivers: div16 |d16b| vss/vdd |d16b| divt
    left, right = drive - GATE / 2 - SD, drive + PITCH + GATE / 2 + SD
    diffusion(sheet, left, PMOS, right, PMOS + 2.0, "p")
    diffusion(sheet, left, NMOS, right, NMOS + 1.0, "n")
    for x in (drive, drive + PITCH):
        gate(sheet, x, PMOS - 0.15, NMOS + 1.15)
    vdd_source(sheet, drive + PITCH / 2)
    vss_source(sheet, drive + PITCH / 2, NMOS + 1.0)
    outputs = []
    for x, top in ((drive - PITCH / 2, NMOS + 0.96), (drive + 1.5 * PITCH, DIVT[1])):
        stripe(sheet, x, PMOS, PMOS + 2.0, high=NMOS + 0.1)
        stripe(sheet, x, NMOS, NMOS + 1.0, low=PMOS + 1.9, high=top)
        outputs.append(x)
    sheet.box("poly", drive - GATE / 2, UPPER - 0.165, drive + PITCH + GATE / 2, UPPER + 0.165)
    contact(sheet, drive + PITCH / 2, UPPER)
    via(sheet, drive + PITCH / 2, UPPER)
    via(sheet, d16b, UPPER)
    sheet.box("m2", d16b - 0.13, UPPER - 0.16, drive + PITCH / 2 + 0.13, UPPER + 0.16)
    for x, (low, high) in zip(outputs, (DIV16, DIVT)):
        via(sheet, x, (low + high) / 2)
        sheet.box("m2", x - 0.13, low, x1, high)

    # pd inverter, its input on the lower row out to the right edge
    pdb = inverter_column(sheet, pd)
    contact(sheet, pd - 0.3, LOWER)
    sheet.box("poly", pd - 0.435, LOWER - 0.165, pd, LOWER + 0.165)
    via(sheet, pd - 0.3, LOWER)
    sheet.box("m2", pd - 0.3 - 0.13, LOWER - 0.16, x1, LOWER + 0.16)

    # Hold NAND: PMOS vdd |pdb| hold |en| vdd, NMOS vss |pdb| nh |en| hold.
    # Both contacts sit on the lower row off their columns' outer sides,
    # so the PMOS drain rises between them and steps over on the upper row
    # to the NMOS drain.
    en = nand + PITCH
    left, right = nand - GATE / 2 - SD, en + GATE / 2 + SD
    diffusion(sheet, left, PMOS, right, PMOS + 2.0, "p")
    diffusion(sheet, left, NMOS, right, NMOS + 2.0, "n")
    for x in (nand, en):
        gate(sheet, x, PMOS - 0.15, NMOS + 2.15)
    vdd_source(sheet, nand - PITCH / 2)
    vdd_source(sheet, en + PITCH / 2)
    vss_source(sheet, nand - PITCH / 2, NMOS + 2.0)
    middle, hold = nand + PITCH / 2, en + PITCH / 2
    stripe(sheet, middle, PMOS, PMOS + 2.0, high=UPPER + 0.16)
    stripe(sheet, hold, NMOS, NMOS + 2.0, low=UPPER - 0.16, high=RING_TOP - 0.2)
    sheet.box("m1", middle - 0.145, UPPER - 0.16, hold + 0.145, UPPER + 0.16)
    for x, pad in ((nand, nand - 0.2), (en, en + 0.2)):
        contact(sheet, pad, LOWER)
        sheet.box("poly", min(x, pad) - GATE / 2, LOWER - 0.165, max(x, pad) + GATE / 2, LOWER + 0.165)
    sheet.box("m1", pdb, LOWER - 0.16, nand - 0.2, LOWER + 0.16)

    # en: over to a riser clear of the hold drain, out on the upper row
    riser = en + 0.7
    sheet.box("m1", en + 0.2, LOWER - 0.16, riser + 0.145, LOWER + 0.16)
    sheet.box("m1", riser - 0.145, LOWER - 0.16, riser + 0.145, UPPER + 0.16)
    via(sheet, riser, UPPER)
    sheet.box("m2", riser - 0.13, UPPER - 0.16, x1, UPPER + 0.16)

    # hold back over the stages
    via(sheet, hold, RING_TOP - 0.45)
    sheet.box("m2", hold - 0.13, RING_TOP - 0.61, hold + 0.13, HEIGHT)
    sheet.box("m2", x0, RING_TOP, hold + 0.13, HEIGHT)

    # ports, on shapes of this cell
    sheet.box("m2", 0.0, UPPER - 0.16, 0.4, UPPER + 0.16)
    sheet.label("m2", "clk", 0.2, UPPER)
    sheet.label("m2", "en", x1 - 0.2, UPPER)
    sheet.label("m2", "pd", x1 - 0.2, LOWER)
    sheet.label("m2", "div16", x1 - 0.2, sum(DIV16) / 2)
    sheet.label("m2", "divt", x1 - 0.2, sum(DIVT) / 2)
    sheet.label("m3", "vdd", x0 + LOGIC / 2, sum(VDD_RAIL) / 2)
    sheet.label("m3", "vss", x0 + LOGIC / 2, sum(VSS_RAIL) / 2)
    return sheet
