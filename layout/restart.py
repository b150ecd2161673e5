# ----------------------------------------------------------------------------
# restart.py  -  drawn power-down restart sequencer
# ----------------------------------------------------------------------------
from layout.primitives import IMPLANT, SD, Sheet, TAP, mim, resistor, single, tap_bar, tap_join, tap_ring

# ----------------------------------------------------------------------------
# Restart: floorplan
# ----------------------------------------------------------------------------
# Bottom to top: the vdd and vss straps, the three 2 pF MIMs on the vss
# strap, the row of serpentines (xrd0, xrd1, xrd2 and xrst, heads up), and
# one band of logic under the ring's top side. The band holds the NMOS over
# a substrate tap bar, an n-well tap bar on vdd, and the PMOS above it, all
# drawn with single(), gate contacts above. Sources drop to their tap bars
# on m1; every other join is an m2 line, and pd, d1 and d2 run along the
# band on m3 above the PMOS. From the left: the pd inverter over xrd0's
# input head, each delay stage over the node head of its resistor and the
# input head of the next, then the bypass NOR and the start pair over
# xrst. Each node rises on m4 from its head to its MIM's top plate.
GATE     = 0.15
LONG     = 1.0        # the first inverter of each stage
LEG      = 31.25      # 32 legs make 1000 um, 96 legs 3000 um
START    = (8, 25.0)  # xrst, 200 um
GAP      = 2.22       # node head to the next stage's input head

# y of the straps, MIMs and serpentines
VDD_RAIL = (0.0, 2.0)
VSS_RAIL = (2.5, 4.5)
MIM      = 32.0
MIM_X    = (2.6, 36.6)  # the third sits against the right side, under its node head
MIM_Y    = 4.64      # m3 enclosure lands on the vss strap
RES_Y    = 38.5
HEAD     = RES_Y + LEG          # top of the bodies, where the heads start
HEAD_VIA = (HEAD + 0.25, HEAD + 1.75)

# logic band, above the tap bar's bottom
BAND     = 72.8
NMOS     = BAND + 0.75
N_TAP    = (BAND + 2.8, BAND + 3.21)
PMOS     = BAND + 3.55
WELL     = (BAND + 2.62, BAND + 5.8)
LINES    = {"pd": (BAND + 6.6, BAND + 7.0), "d1": (BAND + 7.3, BAND + 7.7), "d2": (BAND + 8.0, BAND + 8.4)}
TOP      = BAND + 8.8
RISER    = (1.2, 2.0)           # vdd on m2 up the left side

# cluster columns, from each cluster's left edge
PD_X     = 2.8
N_LINE   = 2.34      # stage node, the long inverter's gate
DB_LINE  = 3.01      # stage inner node, the long inverter's drain
BUFFER   = 3.9       # buffer inverter
SECOND   = 1.3       # second device of a NOR or start pair
NOR      = 5.4       # bypass NOR from the last stage
START_X  = 2.8       # start pair from the NOR


# ----------------------------------------------------------------------------
# Contacts and lines
# ----------------------------------------------------------------------------
def via1(sheet, x, y):
    sheet.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(sheet, x, net):
    """Join the m2 line at x to the m3 line of net."""
    low, high = LINES[net]
    y = (low + high) / 2
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("m2", x - 0.15, low, x + 0.15, high)


def line(sheet, x, y1, y2):
    """m2 between the via pads at y1 and y2."""
    sheet.box("m2", x - 0.13, min(y1, y2) - 0.16, x + 0.13, max(y1, y2) + 0.16)


def port(sheet, x, y):
    """m2 from the via pad at y up to the top edge."""
    sheet.box("m2", x - 0.13, y - 0.16, x + 0.13, TOP)


def drop(sheet, x, y1, y2):
    """m1 from a source stripe to its tap bar."""
    sheet.box("m1", x - 0.145, y1, x + 0.145, y2)


def reach(sheet, gate, y1, x):
    """Gate pad's m1 stretched sideways to x, clear of the device's stripes."""
    sheet.box("m1", min(x - 0.13, gate - 0.145), y1 + 0.27, max(x + 0.13, gate + 0.145), y1 + 0.77)


def head(sheet, x):
    sheet.cuts("via1", x - 0.075, HEAD_VIA[0], x + 0.075, HEAD_VIA[1], 0.15, 0.17)
    sheet.box("m2", x - 0.13, HEAD_VIA[0] - 0.05, x + 0.13, HEAD_VIA[1] + 0.05)


def pad(y1):
    """y of a via1 on the gate pad of a device whose diffusion ends at y1."""
    return y1 + 0.52


def middle(y0, width):
    return y0 + width / 2


def nmos(sheet, x, length=GATE):
    """NMOS 1 um wide in the band, source down to the tap bar."""
    source, drain, gate = single(sheet, x, NMOS, 1.0, length, "n")
    drop(sheet, source, BAND + 0.2, NMOS + 0.1)
    return source, drain, gate


def pmos(sheet, x, width=2.0, length=GATE):
    """PMOS in the band, source down to the n-well tap."""
    source, drain, gate = single(sheet, x, PMOS, width, length, "p")
    drop(sheet, source, N_TAP[0] + 0.1, PMOS + 0.1)
    return source, drain, gate


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# An inverter has its PMOS over its NMOS. Where the gate is 0.15 long its
# input line runs 0.25 left of the diffusion, on both pads stretched to it,
# so that it stays clear of the drain line.
def inverter(sheet, x, input_x):
    """2/0.15 over 1/0.15 at x, input on the m2 line at input_x. Returns the
    drains' x, joined on m2."""
    _, drain, gate = nmos(sheet, x)
    pmos(sheet, x)
    for y1 in (NMOS + 1.0, PMOS + 2.0):
        reach(sheet, gate, y1, input_x)
        via1(sheet, input_x, pad(y1))
    for y0, width in ((NMOS, 1.0), (PMOS, 2.0)):
        via1(sheet, drain, middle(y0, width))
    line(sheet, drain, middle(NMOS, 1.0), middle(PMOS, 2.0))
    line(sheet, input_x, pad(NMOS + 1.0), pad(PMOS + 2.0))
    return drain


def pd_inverter(sheet, x):
    """pd on the line left of the devices, up to the top edge; pdb from the
    drains down to xrd0's input head and up to the top edge."""
    pd_x = x - 0.25
    pdb = inverter(sheet, x, pd_x)
    port(sheet, pd_x, pad(NMOS + 1.0))
    via2(sheet, pd_x, "pd")
    head(sheet, pdb)
    port(sheet, pdb, HEAD_VIA[0])
    return pd_x, pdb


def stage(sheet, x):
    """Reset switch, long inverter and buffer of one delay from x. Returns
    the x of the pd, node, inner and output lines."""
    pd_x, node, inner = x + 0.415, x + N_LINE, x + DB_LINE

    # reset switch, its drain over to the node line
    _, drain, gate = nmos(sheet, x)
    via1(sheet, gate, pad(NMOS + 1.0))
    line(sheet, pd_x, pad(NMOS + 1.0), LINES["pd"][0])
    via2(sheet, pd_x, "pd")
    via1(sheet, drain, middle(NMOS, 1.0))
    sheet.box("m2", drain - 0.13, middle(NMOS, 1.0) - 0.15, node + 0.13, middle(NMOS, 1.0) + 0.15)

    # long inverter, node on both gates, inner node on both drains
    nmos(sheet, x + 1.5, LONG)
    pmos(sheet, x + 1.5, 1.0, LONG)
    for y1 in (NMOS + 1.0, PMOS + 1.0):
        via1(sheet, node, pad(y1))
    for y0 in (NMOS, PMOS):
        via1(sheet, inner, middle(y0, 1.0))
    line(sheet, node, HEAD_VIA[0], pad(PMOS + 1.0))

    # buffer
    output = inverter(sheet, x + BUFFER, inner)
    line(sheet, inner, middle(NMOS, 1.0), pad(PMOS + 2.0))
    return pd_x, node, inner, output


def pair(sheet, x, y0, width, kind):
    """Two devices SECOND apart whose facing stripes are joined on m1, under
    one select implant."""
    first = single(sheet, x, y0, width, GATE, kind)
    second = single(sheet, x + SECOND, y0, width, GATE, kind)
    sheet.box("m1", first[1] - 0.145, y0 + 0.3, second[0] + 0.145, y0 + width - 0.3)
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box(implant, x - IMPLANT, y0 - IMPLANT, x + SECOND + 2 * SD + GATE + IMPLANT, y0 + width + IMPLANT)
    return first, second


def nor_and_start(sheet, x):
    """Bypass NOR from x, the start pair beside it. Returns the x of the d2
    and byp lines."""
    pd_x, d2_x = x - 0.25, x + SECOND - 0.25

    # NOR: xbyp1 and xbyp2 in series over xbyn1 and xbyn2
    _, byn1, pd_gate = nmos(sheet, x)
    _, byn2, d2_gate = nmos(sheet, x + SECOND)
    sheet.box("nsdm", x - IMPLANT, NMOS - IMPLANT, x + SECOND + 2 * SD + GATE + IMPLANT, NMOS + 1.0 + IMPLANT)
    (byp1_source, _, _), (_, byp, _) = pair(sheet, x, PMOS, 2.0, "p")
    drop(sheet, byp1_source, N_TAP[0] + 0.1, PMOS + 0.1)
    for gate, input_x in ((pd_gate, pd_x), (d2_gate, d2_x)):
        for y1 in (NMOS + 1.0, PMOS + 2.0):
            reach(sheet, gate, y1, input_x)
            via1(sheet, input_x, pad(y1))
    line(sheet, pd_x, pad(NMOS + 1.0), LINES["pd"][0])
    via2(sheet, pd_x, "pd")
    line(sheet, d2_x, pad(NMOS + 1.0), LINES["d2"][0])
    via2(sheet, d2_x, "d2")

    # byp: both NMOS drains and xbyp2's drain, up to the top edge
    y = middle(NMOS, 1.0)
    for drain in (byn1, byn2):
        via1(sheet, drain, y)
    sheet.box("m2", byn1 - 0.13, y - 0.15, byn2 + 0.13, y + 0.15)
    via1(sheet, byp, middle(PMOS, 2.0))
    port(sheet, byp, y)

    # start pair: xst1 from vdd, xst2 on to xrst
    (st1_source, _, st1_gate), (_, st2, st2_gate) = pair(sheet, x + START_X, PMOS, 2.0, "p")
    drop(sheet, st1_source, N_TAP[0] + 0.1, PMOS + 0.1)
    for gate, net in ((st1_gate, "pd"), (st2_gate, "d1")):
        via1(sheet, gate, pad(PMOS + 2.0))
        line(sheet, gate, pad(PMOS + 2.0), LINES[net][0])
        via2(sheet, gate, net)
    via1(sheet, st2, middle(PMOS, 2.0))
    head(sheet, st2)
    line(sheet, st2, HEAD_VIA[0], middle(PMOS, 2.0))
    return d2_x, byp


# ----------------------------------------------------------------------------
# Restart sequencer
# ----------------------------------------------------------------------------
def restart(layout):
    sheet = Sheet(layout, "sullcvco_restart")

    # serpentines from the left, each stage's input head GAP past the
    # previous node head
    x = PD_X + 0.66
    heads = []
    for legs in (32, 32, 96):
        heads.append(resistor(sheet, x, RES_Y, LEG, legs))
        x = heads[-1][1] + GAP
    stages = [heads[index][1] - N_LINE for index in range(3)]
    nor_x = stages[2] + NOR
    start_head = nor_x + START_X + SECOND + 0.66
    legs, leg = START
    start = resistor(sheet, start_head, HEAD - leg, leg, legs)
    width = start[1] + 0.635 + 1.0 + TAP
    tap_ring(sheet, 0.0, 0.0, width, TOP, "p")

    # ------------------------------------------------------------------------
    # Straps and supplies
    # ------------------------------------------------------------------------
    for low, high in (VDD_RAIL, VSS_RAIL):
        sheet.box("m3", 0.0, low, width, high)
    for x1 in (0.0, width - TAP):
        sheet.stack(x1, VSS_RAIL[0] + 0.1, x1 + TAP, VSS_RAIL[1] - 0.1, "m1", "m3")
    sheet.label("m3", "vdd", width / 2, sum(VDD_RAIL) / 2)
    sheet.label("m3", "vss", width / 2, sum(VSS_RAIL) / 2)

    # band: substrate tap bar, n-well and its tap, the vdd riser onto it
    for x1 in (TAP, width - TAP - 0.4):
        tap_join(sheet, x1, BAND, x1 + 0.4, BAND + TAP)
    tap_bar(sheet, TAP + 0.4, BAND, width - TAP - 0.4, BAND + TAP, "p")
    tap_bar(sheet, 1.1, N_TAP[0], width - 1.1, N_TAP[1], "n")
    sheet.box("nwell", 0.92, WELL[0], width - 0.92, WELL[1])
    sheet.box("m2", RISER[0], VDD_RAIL[0] + 0.2, RISER[1], N_TAP[1])
    sheet.cuts("via2", RISER[0] + 0.085, VDD_RAIL[0] + 0.285, RISER[1] - 0.085, VDD_RAIL[1] - 0.085, 0.2, 0.2)
    sheet.cuts("via1", RISER[0] + 0.06, N_TAP[0] + 0.085, RISER[1] - 0.06, N_TAP[1] - 0.085, 0.15, 0.17)

    # ------------------------------------------------------------------------
    # Logic
    # ------------------------------------------------------------------------
    pd_line, pdb = pd_inverter(sheet, PD_X)
    lines = [stage(sheet, x) for x in stages]
    nor_d2, byp = nor_and_start(sheet, nor_x)

    # stage outputs: d0 and d1 down to the next input head
    for _, _, _, output in lines[:2]:
        head(sheet, output)
        line(sheet, output, HEAD_VIA[0], middle(NMOS, 1.0))
    _, _, d0b, d0 = lines[0]
    port(sheet, d0b, pad(PMOS + 2.0))
    port(sheet, d0, middle(PMOS, 2.0))
    d1, d2 = lines[1][3], lines[2][3]
    line(sheet, d1, middle(PMOS, 2.0), LINES["d1"][0])
    via2(sheet, d1, "d1")
    line(sheet, d2, middle(PMOS, 2.0), LINES["d2"][0])
    via2(sheet, d2, "d2")

    # m3 lines along the band
    start_gates = nor_x + START_X + 0.415, nor_x + START_X + SECOND + 0.415
    for net, (x1, x2) in (("pd", (pd_line, start_gates[0])), ("d1", (d1, start_gates[1])),
                          ("d2", (d2, nor_d2))):
        sheet.box("m3", x1 - 0.2, LINES[net][0], x2 + 0.2, LINES[net][1])

    # ------------------------------------------------------------------------
    # MIMs, each node head up to m4 and down to its top plate
    # ------------------------------------------------------------------------
    for (_, node), x1 in zip(heads, MIM_X + (width - TAP - 2.7 - MIM,)):
        plate = mim(sheet, x1, MIM_Y, MIM, MIM, tabs=[(x1 - 0.14, VSS_RAIL[0], x1 + MIM + 0.14, MIM_Y)])
        head(sheet, node)
        sheet.stack(node - 0.3, HEAD_VIA[0], node + 0.3, HEAD_VIA[1], "m2", "m4")
        sheet.box("m4", node - 0.4, plate[3] - 0.5, node + 0.4, HEAD_VIA[1])

    # start out to the right edge
    head(sheet, start[1])
    y = sum(HEAD_VIA) / 2
    sheet.box("m2", start[1] - 0.13, y - 0.2, width, y + 0.2)
    sheet.label("m2", "start", width - 0.2, y)

    # ports along the top edge
    for name, x in (("pd", pd_line), ("pdb", pdb), ("d0b", d0b), ("d0", d0), ("byp", byp)):
        sheet.label("m2", name, x, TOP - 0.2)
    return sheet
