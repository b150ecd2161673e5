# ----------------------------------------------------------------------------
# buffer.py  -  drawn CML-to-CMOS clock buffer
# ----------------------------------------------------------------------------
import klayout.db as db

from layout.primitives import (RES_HEAD, Row, Sheet, TAP, gate_bus, into_ring, level_buses,
                               mim, resistor, single, span, strap, tap_bar, tap_join, tap_ring)

# ----------------------------------------------------------------------------
# Buffer: floorplan
# ----------------------------------------------------------------------------
# The block is symmetric about x = 0. Bottom to top: the vss and vdd straps
# over the n-well tap, the two CMOS chains with the shared header between
# them, a substrate bar, each chain's feedback resistor under its coupling
# MIM, the CML tail, pair and loads with the divider MIM on the left and the
# lower divider leg on the right, and the input MIMs and gate resistors under
# the tank entries. Each chain and each input is one cell, placed as drawn on
# the left and mirrored on the right, so the two sides are exact images.
# The clk driver sits outside the p chain, and xpbh takes the same place
# outside the n chain.
#
# At ss_cold the chain has little gain to spare at 3 GHz. Every femtofarad
# on ip and sp costs duty cycle, and Miller coupling between a stage's input
# and output wiring costs more than load to ground. The PMOS therefore lie
# under the NMOS, so that ip and sp rise from the gap between them straight
# to the resistor above. No drain riser runs over or beside its own stage's
# gate riser, and the pair's gate buses lie next to the opposite drain's bus.
# In the chain, the driver and the pair, drain and source stripes carry m1
# at opposite ends of the fingers only.
VSS_STRAP = (0.0, 2.2)
VDD_STRAP = (2.5, 4.7)
TRUNK     = (-0.5, 0.5)      # vdd on m3 up the centre line

# chain band: PMOS under NMOS, gates facing each other across the gap
NTAP_Y    = 3.0              # n-well tap, under the vdd strap
PMOS_TOP  = 9.9
NMOS_Y    = 11.65
WELL      = (-12.3, 2.82, 12.3, 10.6)
COLUMNS   = {"inverter": -3.72, "nand": -6.3, "enable": -8.92, "driver": -11.54}
HEADER_X  = -1.15
BIAS_X    = 10.5             # xpbh, the image of the driver
VDD1_BUS  = (6.45, 6.85)
PMOS_PAD  = (9.3, 9.7)       # PMOS drains onto m2, next to the gap
NMOS_PAD  = (11.75, 12.15)   # NMOS drains onto m2, next to the gap
N2_BUS    = (12.65, 13.05)
PD_LINE   = (5.0, 5.32)      # en and pd under the PMOS
EN_LINE   = (5.7, 6.02)
PTAP_Y    = 13.95            # substrate bar over the NMOS

# finger widths, two fingers a device
INVERTER_FINGER = 6.0        # xp1p
NAND_FINGER     = 3.5        # xp2p
NMOS_FINGER     = 2.0        # xn1p and the NAND stacks
NMOS_SPANS      = {"a": (None, 12.5), "s": (12.6, None)}   # drains below, sources above

# drain risers, each beside its column
SP_RISER  = -4.1
TP_RISER  = -6.75
CLK_RISER = -11.99

# gap between the PMOS and NMOS gate strips; a stub only has to clear the
# strips of other columns, so the stubs share the strips' height
IP_STUB   = (10.5, 11.0)
SP_STUB   = (10.6, 11.0)
TP_BRANCH = (10.6, 10.95)
CLK_EXIT  = (10.55, 11.05)
PD_STUB   = (10.17, 10.47)

# feedback resistor in 2 and 6 legs, so that its ends sit 1.95 um apart over
# the ip and sp risers; LVS merges the two pieces in series into xrfp
FEEDBACK_LEG  = 6.25         # eight legs make 50 um
FEEDBACK_HEAD = 14.9         # lower end of the heads, which point down
FEEDBACK_X    = (-7.6, -2.85)  # first legs of the six and of the two
HEAD_STACK    = (15.05, 15.55)
MID_JOIN      = (14.45, 14.77)  # under the heads, clear of the sp head
MID_VIA       = (15.05, 15.45)
IP_X          = (-2.4, -1.9)
COUPLING_Y    = 16.95        # the MIM over the resistor
OUT_TAB       = (-3.65, -3.15)

# CML stage
TAP_Y     = 23.97            # substrate bar under the tail, for LU.2
TAIL_Y    = 25.8             # reference height of the CML stage
TAIL_LOW  = 25.33            # the tail row grows downwards, clear of xrb2
VBN_EXIT  = (25.03, 25.53)   # where the macro's vbn wire meets the right edge
TAIL_FINGER = 5.5            # twenty fingers make 22 units of the 5/1 reference
PAIR_Y    = TAIL_Y + 6.5
LOAD_Y    = TAIL_Y + 11.9
LOAD_LEG  = 6.0
LOAD_WIDTH = 1.0
PAIR_LEVELS = {"outn": (0.04, 0.36), "tail": (0.74, 1.26), "outp": (1.64, 1.96)}
PAIR_SPANS  = {"A": (None, PAIR_Y + 0.5), "s": (PAIR_Y + 0.6, PAIR_Y + 1.4), "b": (PAIR_Y + 1.5, None)}
TAIL_LEVELS = {"source": (0.77, 1.37), "drain": (4.57, 5.17)}
GATE_X    = (-2.85, -2.45)   # gp on m3, gn its image
OUT_X     = (-3.6, -3.2)     # outp on m3 and m4, outn its image
STRAP_X   = (1.15, 1.75)     # tail straps, either side of the trunk

# divider and its MIM
DIVIDER_MIM = (-14.95, TAIL_Y + 5.8, 10.0)
UPPER_LEG   = 6.5            # xrb1, eight legs make 52 um
UPPER_X     = 9.215
UPPER_Y     = 14.9
LOWER_LEG   = 10.57          # xrb2, fourteen legs on the grid make 147.98 um
LOWER_X     = 4.635
LOWER_Y     = TAIL_Y + 5.7
VCM_RIGHT   = (13.865, 14.365)
VCM_LEFT    = (-14.74, -13.74)
VCM_LINE    = (TAIL_Y + 32.05, TAIL_Y + 32.55)
VDDB_X      = (8.965, 9.465)

# inputs
INPUT_MIM = (-4.74, TAIL_Y + 27.35, 4.0)
GATE_LEG  = 10.0             # ten legs make 100 um
GATE_RES  = (-11.8, TAIL_Y + 19.65)
TANK_X    = (-3.74, -1.74)

RING      = (-15.41, 0.0, 15.41, TAIL_Y + 33.26)


def via1(sheet, x, y1, y2):
    """via1 column centred at x between y1 and y2 on m1 and m2 that are there."""
    sheet.cuts("via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085, 0.15, 0.17)


def pad(sheet, x, y1, y2, half=0.16):
    """m2 pad on the stripe at x with its via1."""
    sheet.box("m2", x - half, y1, x + half, y2)
    via1(sheet, x, y1, y2)


def riser(sheet, x, low, high):
    sheet.box("m2", x - 0.16, low, x + 0.16, high)


def jog(sheet, x1, x2, y1, y2):
    """m2 from x1 to x2 wide enough for a pad or riser at either end."""
    sheet.box("m2", min(x1, x2) - 0.16, y1, max(x1, x2) + 0.16, y2)


class SplitRow(Row):
    """Row whose stripes keep m1 over part of their height only. spans gives
    (low, high) for the sources ("s") and for each letter's drains, None for
    the diffusion's edge. Drain m1 beside source m1 over the full finger
    cost the chain more at ss_cold than the li that now carries the rest of
    each stripe, so drains and sources hold m1 at opposite ends."""

    def __init__(self, sheet, x0, y0, width, length, pattern, kind, spans, dummies=False):
        super().__init__(sheet, x0, y0, width, length, pattern, kind, dummies=dummies)
        m1, mcon = sheet.layer("m1"), sheet.layer("mcon")
        for index in range(self.fingers + 1):
            centre = self.sd_centre(index)
            stripe = db.DBox(centre - 0.144, y0 + 0.001, centre + 0.144, y0 + width - 0.001)
            for layer in (m1, mcon):
                shapes = sheet.cell.shapes(layer)
                for shape in list(shapes.each_touching(stripe)):
                    shapes.erase(shape)

            low, high = spans[self.sd_net(index)]
            low = y0 + 0.04 if low is None else low
            high = y0 + width - 0.04 if high is None else high
            sheet.box("m1", centre - 0.145, low, centre + 0.145, high)
            sheet.cuts("mcon", centre - 0.085, low + 0.06, centre + 0.085, high - 0.06, 0.17, 0.19)


def mirrored(sheet, child):
    sheet.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(db.DTrans.M90, 0, 0)))


def turned(sheet, child, x, y):
    """child upside down, its origin at (x, y)."""
    sheet.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(db.DTrans.M0, x, y)))


def load(sheet, x, bottom):
    """res_high_po 1/6 in one leg, a head at each end, its licon slots
    0.21 um apart."""
    resistor(sheet, x, bottom, LOAD_LEG, width=LOAD_WIDTH, slot=0.2)


# ----------------------------------------------------------------------------
# Cells drawn upside down
# ----------------------------------------------------------------------------
def feedback_cell(layout, legs):
    """Part of xrfp with both heads at the bottom once turned."""
    sheet = Sheet(layout, f"sullcvco_buffer_feedback{legs}")
    resistor(sheet, 0.0, 0.0, FEEDBACK_LEG, legs)
    return sheet


# ----------------------------------------------------------------------------
# CMOS chain, drawn for the p side
# ----------------------------------------------------------------------------
# Columns from the centre outwards: the self-biased inverter, the NAND's sp
# input and its en input, PMOS under NMOS in each, gates facing each other
# across the gap. Lower-case NMOS rows take their gate strip below. The
# drains of a column meet on a riser beside it, through the gap, and ip and
# sp rise from the gap to the feedback resistor right above the NMOS.
def chain_cell(layout):
    sheet = Sheet(layout, "sullcvco_buffer_chain")
    inverter_x, nand_x, enable_x = COLUMNS["inverter"], COLUMNS["nand"], COLUMNS["enable"]

    # inverter: xp1p under xn1p, drains in line
    p1 = SplitRow(sheet, inverter_x, PMOS_TOP - INVERTER_FINGER, INVERTER_FINGER, 0.15, "A", "p",
                  {"s": (None, VDD1_BUS[1] + 0.05), "A": (VDD1_BUS[1] + 0.15, None)})
    n1 = SplitRow(sheet, inverter_x, NMOS_Y, NMOS_FINGER, 0.15, "a", "n", NMOS_SPANS)
    n1_drain = n1_gate = n1.sd_centre(1)

    # NAND: xp2p and xp2pe, xn2p over xn2pe's drain
    middle = PMOS_TOP - NAND_FINGER / 2
    p2 = SplitRow(sheet, nand_x, PMOS_TOP - NAND_FINGER, NAND_FINGER, 0.15, "A", "p",
                  {"s": (None, middle - 0.05), "A": (middle + 0.05, None)})
    p2e_x = enable_x + 0.245
    p2e_source, p2e_drain, _ = single(sheet, p2e_x, PMOS_TOP - 1.0, 1.0, 0.15, "p")
    n2 = SplitRow(sheet, nand_x, NMOS_Y, NMOS_FINGER, 0.15, "a", "n", NMOS_SPANS)
    n2e = Row(sheet, enable_x, NMOS_Y, NMOS_FINGER, 0.15, "a", "n", dummies=False)
    sheet.box("lvtn", enable_x - 0.2, NMOS_Y - 0.2, n1.x1 + 0.2, NMOS_Y + NMOS_FINGER + 0.2)

    # gates joined across the gap
    strip_low, strip_high = p2.strip(True)[0], n2.strip(False)[1]
    nand_gate, enable_gate = n2.sd_centre(1), n2e.sd_centre(1)
    for x in (n1_gate, nand_gate, enable_gate):
        sheet.box("m1", x - 0.145, strip_low, x + 0.145, strip_high)

    # ip: gate stub to the stack that rises to the feedback resistor and MIM
    sheet.box("m1", n1_gate, IP_STUB[0], IP_X[1], IP_STUB[1])
    sheet.stack(IP_X[0], IP_STUB[0], IP_X[1], IP_STUB[1], "m1", "m3")
    sheet.box("m3", IP_X[0] + 0.1, IP_STUB[0], IP_X[1] - 0.1, COUPLING_Y + 0.1)

    # sp: inverter drains, NAND gates and the resistor's sp end
    pad(sheet, p1.sd_centre(1), *PMOS_PAD)
    jog(sheet, SP_RISER, p1.sd_centre(1), *PMOS_PAD)
    riser(sheet, SP_RISER, PMOS_PAD[0], NMOS_PAD[1])
    jog(sheet, SP_RISER, n1_drain, *NMOS_PAD)
    via1(sheet, n1_drain, *NMOS_PAD)
    sheet.box("m1", nand_gate, SP_STUB[0], SP_RISER + 0.2, SP_STUB[1])
    via1(sheet, SP_RISER, *SP_STUB)
    sheet.stack(SP_RISER - 0.19, NMOS_PAD[0], SP_RISER + 0.19, NMOS_PAD[1], "m2", "m3")
    sheet.box("m3", SP_RISER - 0.15, NMOS_PAD[0], SP_RISER + 0.15, HEAD_STACK[1])

    # tp: NAND drains on a riser left of the column
    pad(sheet, nand_gate, *PMOS_PAD)
    pad(sheet, nand_gate, *NMOS_PAD)
    jog(sheet, TP_RISER, nand_gate, *NMOS_PAD)
    jog(sheet, p2e_drain, nand_gate, *PMOS_PAD)
    via1(sheet, p2e_drain, *PMOS_PAD)
    riser(sheet, TP_RISER, PMOS_PAD[0], NMOS_PAD[1])

    # n2p between the stacked NMOS
    jog(sheet, enable_gate, n2.sd_centre(2), *N2_BUS)
    for x in (enable_gate, n2.sd_centre(0), n2.sd_centre(2)):
        via1(sheet, x, *N2_BUS)

    # en: gate stub out to the side and down to the en line
    en_x = (enable_x - 0.6, enable_x - 0.28)
    sheet.box("m1", en_x[0], SP_STUB[0], enable_gate, SP_STUB[1])
    sheet.box("m1", en_x[0], EN_LINE[0] - 0.05, en_x[1], SP_STUB[1])
    via1(sheet, sum(en_x) / 2, *EN_LINE)

    # vdd down to the n-well tap, vss up to the substrate bar
    for x, high in ((p2.sd_centre(0), p2.y0 + 0.1), (p2.sd_centre(2), p2.y0 + 0.1),
                    (p2e_source, PMOS_TOP - 0.9)):
        sheet.box("m1", x - 0.145, NTAP_Y, x + 0.145, high)
    for x in (n1.sd_centre(0), n1.sd_centre(2), n2e.sd_centre(0), n2e.sd_centre(2)):
        sheet.box("m1", x - 0.145, NMOS_Y + 1.4, x + 0.145, PTAP_Y + 0.1)

    # vdd1 from the inverter's sources to the header on the centre line
    sheet.box("m2", p1.sd_centre(0) - 0.16, VDD1_BUS[0], 0.0, VDD1_BUS[1])
    for index in (0, 2):
        p1.via_column(index, *VDD1_BUS)

    # feedback resistor: ip on the two's outer head, sp on the six's inner
    # head, their other heads joined on m2 under the heads
    origin = FEEDBACK_HEAD + FEEDBACK_LEG + RES_HEAD
    six_x, two_x = FEEDBACK_X
    turned(sheet, feedback_cell(layout, 6), six_x, origin)
    turned(sheet, feedback_cell(layout, 2), two_x, origin)
    ip_head, sp_head = two_x + 0.7, six_x + 3.5
    for x in (ip_head, sp_head):
        sheet.stack(x - 0.19, HEAD_STACK[0], x + 0.19, HEAD_STACK[1], "m1", "m3")
    jog(sheet, six_x, two_x, *MID_JOIN)
    for x in (six_x, two_x):
        riser(sheet, x, MID_JOIN[0], MID_VIA[1])
        via1(sheet, x, *MID_VIA)

    # The resistor's implant runs into the substrate bar's, leaving no gap.
    # Its rpm runs outwards into that of xrb1 on the n side, closer than
    # rpm.2 allows, and the p side gets the same box.
    sheet.box("psdm", six_x - 0.375, PTAP_Y, ip_head + 0.375, FEEDBACK_HEAD)
    sheet.box("rpm", six_x - 1.9, FEEDBACK_HEAD - 0.2, six_x - 0.4, origin + 0.2)

    # coupling MIM over the resistor, bottom plate on ip, top plate up to
    # the CML output
    plate = mim(sheet, IP_X[1] - 0.1 - 4.0, COUPLING_Y, 4.0, 4.0)
    sheet.box("m4", OUT_TAB[0], plate[3] - 0.2, OUT_TAB[1], plate[3] + 0.7)
    return sheet


# ----------------------------------------------------------------------------
# Input, drawn for tankp
# ----------------------------------------------------------------------------
def input_cell(layout):
    sheet = Sheet(layout, "sullcvco_buffer_input")
    x, y, side = INPUT_MIM
    mim(sheet, x, y, side, side)

    # gate resistor, gp head next to the MIM and vcm head outside
    first, last = resistor(sheet, GATE_RES[0], GATE_RES[1], GATE_LEG, 10)
    head = GATE_RES[1] + GATE_LEG
    sheet.stack(last - 0.25, head + 0.7, last + 0.25, head + 1.2, "m1", "m3")
    sheet.box("m3", last - 0.25, head + 0.7, x, head + 1.2)
    sheet.box("m1", first - 0.145, head + 1.7, first + 0.145, VCM_LINE[1])
    via1(sheet, first, *VCM_LINE)
    return sheet


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------
def buffer(layout):
    sheet = Sheet(layout, "sullcvco_buffer")
    chain = chain_cell(layout)
    sheet.place(chain, 0, 0)
    mirrored(sheet, chain)
    inputs = input_cell(layout)
    sheet.place(inputs, 0, 0)
    mirrored(sheet, inputs)
    tap_ring(sheet, *RING, "p")

    # straps; the n-well tap lies under the vdd strap
    sheet.box("m3", RING[0], VSS_STRAP[0], RING[2], VSS_STRAP[1])
    sheet.stack(RING[0], RING[1], RING[2], RING[1] + TAP, "m1", "m3")
    sheet.box("m3", RING[0], VDD_STRAP[0], RING[2], VDD_STRAP[1])
    sheet.box("m3", TRUNK[0], VDD_STRAP[0], TRUNK[1], LOAD_Y + LOAD_LEG + 2.0)
    sheet.box("nwell", *WELL)
    tap_bar(sheet, WELL[0] + 0.3, NTAP_Y, WELL[2] - 0.3, NTAP_Y + TAP, "n")
    sheet.stack(WELL[0] + 0.3, NTAP_Y, WELL[2] - 0.3, NTAP_Y + TAP, "m1", "m3")

    # substrate bar over the NMOS, en and pd lines under the PMOS
    bar = RING[0] + TAP + 0.6, RING[2] - TAP - 0.6
    tap_bar(sheet, bar[0], PTAP_Y, bar[1], PTAP_Y + TAP, "p")
    for x1, x2 in ((RING[0] + TAP, bar[0]), (bar[1], RING[2] - TAP)):
        tap_join(sheet, x1, PTAP_Y, x2, PTAP_Y + TAP)
    sheet.box("m2", HEADER_X - 0.8, PD_LINE[0], RING[2], PD_LINE[1])
    sheet.box("m2", COLUMNS["enable"] - 0.8, EN_LINE[0], RING[2], EN_LINE[1])

    # shared header xph, gates on pd down beside it
    header = Row(sheet, HEADER_X, PMOS_TOP - 6.0, 6.0, 0.15, "AA", "p", dummies=False)
    for index in (1, 3):
        header.via_column(index, *VDD1_BUS)
    for index in (0, 2, 4):
        x = header.sd_centre(index)
        sheet.box("m1", x - 0.145, NTAP_Y, x + 0.145, header.y0 + 0.1)
    pd_x = (HEADER_X - 0.6, HEADER_X - 0.3)
    sheet.box("m1", pd_x[0], PD_STUB[0], 0.0, PD_STUB[1])
    sheet.box("m1", pd_x[0], PD_LINE[0] - 0.05, pd_x[1], PD_STUB[1])
    via1(sheet, sum(pd_x) / 2, *PD_LINE)

    # clk driver outside the p chain, drains on a riser further out
    driver_x = COLUMNS["driver"]
    xp3 = SplitRow(sheet, driver_x, PMOS_TOP - 6.0, 6.0, 0.15, "A", "p",
                   {"s": (None, PMOS_TOP - 3.05), "A": (PMOS_TOP - 2.95, None)})
    xn3 = SplitRow(sheet, driver_x, NMOS_Y, 2.0, 0.15, "a", "n",
                   {"a": (None, NMOS_PAD[1] + 0.4), "s": (NMOS_PAD[1] + 0.5, None)})
    gate = xn3.sd_centre(1)
    sheet.box("m1", gate - 0.145, xp3.strip(True)[0], gate + 0.145, xn3.strip(False)[1])
    sheet.box("m1", gate, TP_BRANCH[0] - 0.05, gate + 0.88, TP_BRANCH[1] + 0.05)
    via1(sheet, gate + 0.655, *TP_BRANCH)
    sheet.box("m2", gate + 0.46, TP_BRANCH[0], TP_RISER + 0.16, TP_BRANCH[1])
    pad(sheet, gate, *PMOS_PAD)
    pad(sheet, gate, NMOS_PAD[0], NMOS_PAD[1] + 0.4)
    jog(sheet, CLK_RISER, gate, *PMOS_PAD)
    jog(sheet, CLK_RISER, gate, NMOS_PAD[0], NMOS_PAD[1] + 0.4)
    riser(sheet, CLK_RISER, PMOS_PAD[0], NMOS_PAD[1] + 0.4)
    sheet.box("m2", RING[0], CLK_EXIT[0], CLK_RISER + 0.16, CLK_EXIT[1])
    for index in (0, 2):
        x = xn3.sd_centre(index)
        sheet.box("m1", x - 0.145, NTAP_Y, x + 0.145, xp3.y0 + 0.1)
        sheet.box("m1", x - 0.145, xn3.y1 - 0.1, x + 0.145, PTAP_Y + 0.1)

    # divider's header xpbh outside the n chain, gate on pd, drain on vddb
    bias_drain, bias_source, bias_gate = single(sheet, BIAS_X, PMOS_TOP - 1.0, 1.0, 0.15, "p")
    sheet.box("m1", bias_source - 0.145, NTAP_Y, bias_source + 0.145, PMOS_TOP - 0.9)
    bias_pd = (BIAS_X - 0.6, BIAS_X - 0.3)
    sheet.box("m1", bias_pd[0], PD_STUB[0], bias_gate, PD_STUB[1])
    sheet.box("m1", bias_pd[0], PD_LINE[0] - 0.05, bias_pd[1], PD_STUB[1])
    via1(sheet, sum(bias_pd) / 2, *PD_LINE)
    jog(sheet, sum(VDDB_X) / 2, bias_drain, *PMOS_PAD)
    via1(sheet, bias_drain, *PMOS_PAD)
    sheet.stack(VDDB_X[0], PMOS_PAD[0], VDDB_X[1], PMOS_PAD[1], "m2", "m3")

    # substrate bar under the tail. It sits closer to the resistor heads
    # below than psdm.1 allows between separate implants, so their implant
    # runs up into the bar's.
    tap_bar(sheet, bar[0], TAP_Y, bar[1], TAP_Y + TAP, "p")
    sheet.box("psdm", RING[0] + TAP, TAP_Y - 0.6, RING[2] - TAP, TAP_Y)
    for x1, x2 in ((RING[0] + TAP, bar[0]), (bar[1], RING[2] - TAP)):
        tap_join(sheet, x1, TAP_Y, x2, TAP_Y + TAP)

    # tail, sources into the ring's sides, gates on vbn out to the right
    tail = Row(sheet, -13.57, TAIL_LOW, TAIL_FINGER, 1.0, "a" * 10, "n", dummies=False)
    tail_buses = level_buses(tail, TAIL_LEVELS, {"s": "source", "a": "drain"},
                             {"source": (RING[0], RING[2])})
    into_ring(sheet, RING, *span(tail_buses["source"]))
    vbn = gate_bus(tail, False, tail.x0, RING[2])
    sheet.box("m2", tail.x1, vbn[0], RING[2], VBN_EXIT[1])

    # pair, common-centroid with a dummy at each end; each gate bus lies
    # next to the other side's drain bus, where its coupling cancels
    pair = SplitRow(sheet, -2.62, PAIR_Y, 2.0, 0.15, "AbbA", "n", PAIR_SPANS, dummies=True)
    reach = {"outp": (OUT_X[0], pair.x1), "outn": (pair.x0, -OUT_X[0])}
    pair_buses = level_buses(pair, PAIR_LEVELS, {"s": "tail", "A": "outn", "b": "outp"}, reach)
    gp = gate_bus(pair, True, GATE_X[0], pair.contacts(True)[-1] + 0.2)
    gn = gate_bus(pair, False, pair.contacts(False)[0] - 0.2, -GATE_X[0])
    for x1, x2 in (STRAP_X, (-STRAP_X[1], -STRAP_X[0])):
        strap(sheet, x1, x2, tail_buses["drain"][1], pair_buses["tail"][3],
              [span(tail_buses["drain"]), span(pair_buses["tail"])])

    # gp and gn on m3 from the input MIMs' bottom plates
    plate_low = INPUT_MIM[1] - 0.14
    for (x1, x2), (low, high) in ((GATE_X, gp), ((-GATE_X[1], -GATE_X[0]), gn)):
        sheet.box("m3", x1, low, x2, high)
        sheet.box("m3", x1 + 0.05, low, x2 - 0.05, plate_low + 0.2)
        sheet.cuts("via2", x1 + 0.065, low + 0.085, x2 - 0.065, high - 0.085, 0.2, 0.2)

    # loads, alike and side by side, vdd heads on top; the outputs run up to
    # them on m3 and down over the tail to the coupling MIMs on m4
    load_low = (LOAD_Y - 1.7, LOAD_Y - 1.0)
    load_top = LOAD_Y + LOAD_LEG
    coupling_top = COUPLING_Y + 4.0 - 0.2
    for x, out_x, bus in ((-1.5, OUT_X, "outp"), (1.5, (-OUT_X[1], -OUT_X[0]), "outn")):
        load(sheet, x, LOAD_Y)
        sheet.stack(x - 0.45, load_low[0], x + 0.45, load_low[1], "m1", "m2")
        sheet.box("m2", min(x, out_x[0]), load_low[0], max(x, out_x[1]), load_low[1])
        _, low, _, high = pair_buses[bus]
        landing = (low - 0.1, high + 0.1)
        sheet.box("m2", out_x[0], landing[0], out_x[1], landing[1])
        sheet.stack(out_x[0], landing[0], out_x[1], landing[1], "m2", "m4")
        sheet.box("m3", out_x[0] + 0.05, landing[0], out_x[1] - 0.05, load_low[1])
        sheet.stack(out_x[0], load_low[0], out_x[1], load_low[1], "m2", "m3")
        sheet.box("m4", out_x[0] + 0.05, coupling_top, out_x[1] - 0.05, landing[1])
    sheet.box("m1", -1.95, load_top + 1.2, 1.95, load_top + 2.0)
    sheet.stack(TRUNK[0], load_top + 1.2, TRUNK[1], load_top + 2.0, "m1", "m3")

    # divider MIM xcb: bottom plate onto the ring, top plate up to vcm
    x, y, side = DIVIDER_MIM
    plate = mim(sheet, x, y, side, side)
    sheet.stack(RING[0], y + 0.5, RING[0] + TAP, y + side - 0.5, "m1", "m3")
    sheet.box("m4", VCM_LEFT[0], plate[3] - 0.3, VCM_LEFT[1], VCM_LINE[1])
    sheet.stack(VCM_LEFT[0], VCM_LINE[0], VCM_LEFT[1], VCM_LINE[1], "m2", "m4")

    # xrb2, vcm head inside and vss head onto the ring
    first, last = resistor(sheet, LOWER_X, LOWER_Y, LOWER_LEG, 14)
    head = LOWER_Y + LOWER_LEG
    sheet.box("m1", last - 0.145, head + 0.6, RING[2], head + 1.1)
    sheet.stack(first - 0.25, head + 1.4, first + 0.25, head + 1.9, "m1", "m2")
    sheet.box("m2", first - 0.25, head + 1.4, VCM_RIGHT[1], head + 1.9)
    sheet.cuts("via2", VCM_RIGHT[0] + 0.085, head + 1.485, VCM_RIGHT[1] - 0.085, head + 1.815, 0.2, 0.2)

    # xrb1, vddb head inside and vcm head outside
    first, last = resistor(sheet, UPPER_X, UPPER_Y, UPPER_LEG, 8)
    head = UPPER_Y + UPPER_LEG
    for x1, x2 in ((VDDB_X[0], VDDB_X[1]), VCM_RIGHT):
        sheet.stack(x1, head + 0.7, x2, head + 1.2, "m1", "m3")
    sheet.box("m3", VDDB_X[0], PMOS_PAD[0], VDDB_X[1], head + 1.2)
    sheet.box("psdm", first - 0.375, PTAP_Y, last + 0.375, UPPER_Y)

    # vcm up the right side and across the top
    sheet.box("m3", VCM_RIGHT[0], head + 0.7, VCM_RIGHT[1], VCM_LINE[1])
    sheet.box("m2", VCM_LEFT[0], VCM_LINE[0], VCM_RIGHT[1], VCM_LINE[1])
    sheet.cuts("via2", VCM_RIGHT[0] + 0.085, VCM_LINE[0] + 0.085, VCM_RIGHT[1] - 0.085, VCM_LINE[1] - 0.085, 0.2, 0.2)

    # tank entries on m4 down to the input MIMs' top plates
    for x1, x2 in (TANK_X, (-TANK_X[1], -TANK_X[0])):
        sheet.box("m4", x1, INPUT_MIM[1] + 0.5, x2, RING[3])

    # ports
    top = RING[3] - 0.3
    sheet.label("m4", "tankp", sum(TANK_X) / 2, top)
    sheet.label("m4", "tankn", -sum(TANK_X) / 2, top)
    sheet.label("m2", "en", RING[2] - 0.2, sum(EN_LINE) / 2)
    sheet.label("m2", "pd", RING[2] - 0.2, sum(PD_LINE) / 2)
    sheet.label("m2", "clk", RING[0] + 0.2, sum(CLK_EXIT) / 2)
    sheet.label("m2", "vbn", RING[2] - 0.2, sum(VBN_EXIT) / 2)
    sheet.label("m3", "vdd", 0.0, sum(VDD_STRAP) / 2)
    sheet.label("m3", "vss", 0.0, sum(VSS_STRAP) / 2)
    return sheet
