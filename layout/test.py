# ----------------------------------------------------------------------------
# test.py  -  drawn test mux for ana and tclk
# ----------------------------------------------------------------------------
from layout.primitives import (IMPLANT, LICON, RING_GAP, RING_HEAD, Row, SD, Sheet, TAP, gate_bus,
                               level_buses, span, tap_bar, tap_join, tap_ring, well)

# ----------------------------------------------------------------------------
# Test mux: floorplan
# ----------------------------------------------------------------------------
# The vss and vdd straps run along the bottom on m3, under a row of logic:
# PMOS at the bottom in an n-well, a channel of gate contacts, NMOS on top
# under a substrate tap bar. Above it sit two transmission gates, the det
# gate a copy of the ref gate moved up by UNIT. Each has its PMOS
# row in an n-well ring on the left and its lvt NMOS row in a substrate ring
# on the right, with one det (or ref) bus and one ana bus on m2 straight
# across both rows. det and ref enter on the left edge, and both ana buses
# run out to one m3 spine on the right edge, whose pin is halfway between
# them. The four select lines rise on m3 from the logic through the gap
# between the rows of both gates, so the gates see the same wiring.
GATE      = 0.15
PITCH     = GATE + SD
WIDE      = 0.74      # output stripe, its riser clear of the next contact

# logic row, y
VSS_RAIL  = (0.0, 2.0)
VDD_RAIL  = (2.3, 4.3)
VDD_VIAS  = (2.35, 2.95)
NTAP      = (0.89, 1.30)
P_TOP     = 7.6       # PMOS hang down from here
N_BOTTOM  = 9.9       # NMOS stand up from here
TRACKS    = (8.0, 8.48, 8.96, 9.44)   # contact rows, and the inputs on m2
LINK      = (6.75, 7.45)              # m2 over the PMOS joining drains
DEEPEST   = 6.0       # widest logic device, the driver's fingers
LOGIC_TAP = (16.3, 16.71)
TCLK      = (5.5, 7.5)

# transmission gates
FINGERS   = "A" * 16  # 32 fingers, drains on det or ref
PMOS_W    = 10.0
NMOS_W    = 5.0
NMOS_LIFT = 2.5       # NMOS row's bottom above the PMOS row's
LEVELS    = {"in": (0.1, 2.35), "ana": (2.65, 4.9)}   # above the NMOS row's bottom
UNIT      = 15.2
PMOS_X    = 2.61
PMOS_Y    = 19.2
LINE      = 0.2       # half width of the select lines
SELECT_X  = 20.9      # seldb line, the first of four
SPINE     = 2.0


# ----------------------------------------------------------------------------
# Logic devices and contacts
# ----------------------------------------------------------------------------
def stripe(sheet, x, y1, y2, low=None, high=None):
    """Contacted source or drain across the diffusion from y1 to y2, its m1
    stretched to low or high."""
    sheet.cuts("licon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, LICON, 0.17)
    sheet.box("li", x - 0.085, y1 + 0.02, x + 0.085, y2 - 0.02)
    sheet.cuts("mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.19)
    bottom = y1 + 0.04 if low is None else low
    top = y2 - 0.04 if high is None else high
    sheet.box("m1", x - 0.145, bottom, x + 0.145, top)


def contact(sheet, x, y):
    sheet.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    sheet.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via(sheet, x, y):
    sheet.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def hookup(sheet, x1, x2, y):
    """m1 along a contact row."""
    sheet.box("m1", min(x1, x2) - 0.145, y - 0.16, max(x1, x2) + 0.145, y + 0.16)


def link(sheet, x1, x2):
    """m2 over the PMOS joining the drains at x1 and x2."""
    sheet.box("m2", x1 - 0.2, LINK[0], x2 + 0.2, LINK[1])
    for x in (x1, x2):
        sheet.cuts("via1", x - 0.075, LINK[0] + 0.085, x + 0.075, LINK[1] - 0.085, 0.15, 0.17)


def nand_inputs(sheet, gates, tracks, hooked=None):
    """Gate contacts on their tracks, each taken up to m2 but the one that
    is hooked up on m1 along its track."""
    for index, (x, y) in enumerate(zip(gates, tracks)):
        contact(sheet, x, y)
        if index != hooked:
            via(sheet, x, y)


def switch_driver(sheet, gate, source, y):
    """Inverter driven from source's output along track y, its drains
    linked over the PMOS."""
    contact(sheet, gate.gates[0], y)
    hookup(sheet, source, gate.gates[0], y)
    link(sheet, gate.output(), gate.output())


class Gate:
    """CMOS gate of columns on one grid from x: PMOS stripes pmos under NMOS
    stripes nmos (None where the diffusion is bare), gate i between stripes
    i and i + 1. Stripes in wide are outputs, drawn WIDE, whose m1 crosses
    the channel. The NMOS may stop short of the PMOS, and gates over the
    PMOS alone end on a poly bar at y bar. PMOS sources on vdd
    run down to the n-well tap and the strap, NMOS sources on vss up to the
    tap bar."""

    def __init__(self, sheet, x, pmos, nmos, widths, wide=(), bar=None):
        self.sheet, self.x0 = sheet, x
        self.pmos, self.nmos, self.wide = pmos, nmos, wide
        self.sizes = [WIDE if index in wide else SD for index in range(len(pmos))]
        self.stripes, self.gates = [], []
        for index, size in enumerate(self.sizes):
            self.stripes.append(x + size / 2)
            x += size
            if index + 1 < len(self.sizes):
                self.gates.append(x + GATE / 2)
                x += GATE
        self.x1 = x
        if sheet is not None:
            self.draw(*widths, bar)

    def draw(self, pwidth, nwidth, bar):
        s = self.sheet
        p_bottom, n_top = P_TOP - pwidth, N_BOTTOM + nwidth
        last = len(self.nmos) - 1
        n_end = self.stripes[last] + self.sizes[last] / 2
        s.box("diff", self.x0, p_bottom, self.x1, P_TOP)
        s.box("diff", self.x0, N_BOTTOM, n_end, n_top)

        for index, net in enumerate(self.pmos):
            x = self.stripes[index]
            if index in self.wide:
                stripe(s, x, p_bottom, P_TOP, high=N_BOTTOM + 0.1)
            elif net == "vdd":
                stripe(s, x, p_bottom, P_TOP, low=NTAP[0])
                s.box("m2", x - 0.145, VDD_VIAS[0], x + 0.145, VDD_VIAS[1])
                s.cuts("via1", x - 0.075, VDD_VIAS[0] + 0.085, x + 0.075, VDD_VIAS[1] - 0.085, 0.15, 0.17)
                s.cuts("via2", x - 0.1, VDD_VIAS[0] + 0.085, x + 0.1, VDD_VIAS[1] - 0.085, 0.2, 0.2)
            else:
                stripe(s, x, p_bottom, P_TOP)
        for index, net in enumerate(self.nmos):
            x = self.stripes[index]
            if index in self.wide:
                stripe(s, x, N_BOTTOM, n_top, low=P_TOP - 0.1)
            elif net == "vss":
                stripe(s, x, N_BOTTOM, n_top, high=LOGIC_TAP[1])
            elif net is not None:
                stripe(s, x, N_BOTTOM, n_top)

        # gates, those over the PMOS alone up to the bar
        for index, x in enumerate(self.gates):
            top = n_top + 0.15 if index + 1 < len(self.nmos) else bar + 0.165
            s.box("poly", x - GATE / 2, p_bottom - 0.15, x + GATE / 2, top)

    def output(self):
        return self.stripes[self.wide[0]]


def inverter(sheet, x, widths, mirrored=False):
    nets = ["vdd", "y"], ["vss", "y"]
    if mirrored:
        return Gate(sheet, x, nets[0][::-1], nets[1][::-1], widths, wide=(0,))
    return Gate(sheet, x, *nets, widths, wide=(1,))


# ----------------------------------------------------------------------------
# Logic row
# ----------------------------------------------------------------------------
# Columns from the left, each input on its contact row and m2 track:
#   inv pd    pd (0)                     -> pdb on track 0
#   inv tsel  tsel (1)                   -> tselb on m1 along row 1
#   nand det  pdb (0), tselb (1), tm (2) -> seldb on m1 along row 3
#   inv det   seldb (3)                  -> seld
#   inv ref   selrb (3), mirrored        -> selr
#   nand ref  tm (2), tsel (1), pdb (0)  -> selrb, mirrored
#   nand tclk divt (3), tm (2)           -> tcb on m1 along row 1
#   two inverters and the pin driver, all on row 1
# The NAND stacks' inner nodes are bare diffusion. The select lines land on
# the outputs' m2 over the PMOS.
def logic(sheet, x):
    gap = 0.6
    parts = {}

    def place(name, build):
        nonlocal x
        parts[name] = build(x)
        x = parts[name].x1 + gap

    place("pd", lambda x: inverter(sheet, x, (1.0, 1.0)))
    place("tsel", lambda x: inverter(sheet, x, (1.0, 1.0)))
    place("nand_det", lambda x: Gate(sheet, x, ["vdd", "y", "vdd", "y"], ["vss", None, None, "y"],
                                     (2.0, 3.0), wide=(3,)))
    place("det", lambda x: inverter(sheet, x, (4.0, 2.0)))
    place("ref", lambda x: inverter(sheet, x, (4.0, 2.0), mirrored=True))
    place("nand_ref", lambda x: Gate(sheet, x, ["y", "vdd", "y", "vdd"], ["y", None, None, "vss"],
                                     (2.0, 3.0), wide=(0,)))
    place("nand_tclk", lambda x: Gate(sheet, x, ["y", "vdd", "y"], ["vss", None, "y"], (1.0, 1.0), wide=(2,)))
    place("tc1", lambda x: inverter(sheet, x, (2.0, 1.0)))
    place("tc2", lambda x: inverter(sheet, x, (6.0, 3.0)))
    x += 0.3
    place("driver", lambda x: Gate(sheet, x, ["vdd", "y"] * 3 + ["vdd"], ["vss", "y", "vss"],
                                   (DEEPEST, DEEPEST), bar=TRACKS[1]))
    return parts


def logic_row(sheet, x0, width):
    """Logic from x0, tclk out to the right edge at width."""
    p = logic(sheet, x0)
    row = TRACKS
    first, last = p["pd"].x0, p["driver"].x1

    # implants, n-well and its tap
    sheet.box("psdm", first - IMPLANT, P_TOP - DEEPEST - IMPLANT, last + IMPLANT, P_TOP + IMPLANT)
    sheet.box("nsdm", first - IMPLANT, N_BOTTOM - IMPLANT, last + IMPLANT, N_BOTTOM + DEEPEST + IMPLANT)
    tap_bar(sheet, first - 0.3, NTAP[0], last + 0.3, NTAP[1], "n")
    sheet.box("nwell", first - 0.48, NTAP[0] - 0.18, last + 0.48, P_TOP + 0.18)
    sheet.box("npc", first - 0.5, row[0] - 0.185, last, row[3] + 0.185)

    # pd and tsel inverters, inputs from the left edge
    pd, tsel = p["pd"].gates[0], p["tsel"].gates[0]
    pdb, tselb = p["pd"].output(), p["tsel"].output()
    contact(sheet, pd, row[0])
    via(sheet, pd, row[0])
    contact(sheet, tsel, row[1])
    via(sheet, tsel, row[1])

    # det NAND: pdb, tselb, tm, with tselb hooked up on its track
    nand = p["nand_det"]
    nand_inputs(sheet, nand.gates, (row[0], row[1], row[2]), hooked=1)
    hookup(sheet, tselb, nand.gates[1], row[1])
    link(sheet, nand.stripes[1], nand.stripes[3])
    seldb = nand.output()
    switch_driver(sheet, p["det"], seldb, row[3])

    # ref NAND and its inverter, mirrored: tm, tsel, pdb
    nand = p["nand_ref"]
    nand_inputs(sheet, nand.gates, (row[2], row[1], row[0]))
    link(sheet, nand.stripes[0], nand.stripes[2])
    selrb = nand.output()
    switch_driver(sheet, p["ref"], selrb, row[3])

    # tclk NAND: divt, tm
    nand = p["nand_tclk"]
    nand_inputs(sheet, nand.gates, (row[3], row[2]))
    link(sheet, nand.stripes[0], nand.stripes[2])
    tcb = nand.output()

    # inverters to the driver's bar
    tc1, tc2 = p["tc1"], p["tc2"]
    contact(sheet, tc1.gates[0], row[1])
    hookup(sheet, tcb, tc1.gates[0], row[1])
    contact(sheet, tc2.gates[0], row[1])
    hookup(sheet, tc1.output(), tc2.gates[0], row[1])
    driver = p["driver"]
    pad = driver.gates[0] - 0.3
    sheet.box("poly", pad - 0.135, row[1] - 0.165, driver.gates[-1] + GATE / 2, row[1] + 0.165)
    contact(sheet, pad, row[1])
    hookup(sheet, tc2.output(), pad, row[1])

    # tclk: the driver's drains onto the pin strap, across on m3
    drains = driver.stripes[1::2]
    sheet.box("m1", drains[0] - 0.145, P_TOP - 0.1, drains[0] + 0.145, N_BOTTOM + 0.1)
    link(sheet, drains[0], drains[-1])
    for x in drains[1:-1]:
        sheet.cuts("via1", x - 0.075, LINK[0] + 0.085, x + 0.075, LINK[1] - 0.085, 0.15, 0.17)
    sheet.box("m3", drains[0] - 0.3, TCLK[0], width, TCLK[1])
    sheet.cuts("via2", drains[0] - 0.2, LINK[0] + 0.085, drains[-1] + 0.2, LINK[1] - 0.085, 0.2, 0.2)
    sheet.label("m3", "tclk", width - 1.0, sum(TCLK) / 2)

    # input tracks from the left edge
    ends = {0: pd, 1: p["nand_ref"].gates[1], 2: p["nand_tclk"].gates[1], 3: p["nand_tclk"].gates[0]}
    for track, end in ends.items():
        sheet.box("m2", 0.0, row[track] - 0.16, end + 0.13, row[track] + 0.16)
    sheet.box("m2", pdb - 0.13, row[0] - 0.16, p["nand_ref"].gates[2] + 0.13, row[0] + 0.16)
    via(sheet, pdb, row[0])
    for name, track in (("pd", 0), ("tsel", 1), ("tm", 2), ("divt", 3)):
        sheet.label("m2", name, 0.2, row[track])


# ----------------------------------------------------------------------------
# Transmission gate
# ----------------------------------------------------------------------------
def transmission_gate(sheet, y0, nmos_x, select_x, ana_x):
    """PMOS and lvt NMOS rows of one gate from PMOS_X, y0; in and ana buses
    out to the left edge and to ana_x. Both gate buses reach past every
    select line. Returns the buses and both rings."""
    pmos = Row(sheet, PMOS_X, y0, PMOS_W, GATE, FINGERS, "p", dummies=False)
    nmos = Row(sheet, nmos_x, y0 + NMOS_LIFT, NMOS_W, GATE, FINGERS, "n", lvt=True, dummies=False)
    ring_p = well(sheet, (pmos.x0, pmos.y0, pmos.x1, pmos.y1))
    ring_n = well(sheet, (nmos.x0, nmos.y0, nmos.x1, nmos.y1), kind="p")

    # in and ana across both rows
    reach = {"in": (0.0, nmos.x1), "ana": (pmos.x0, ana_x)}
    nets = {"s": "ana", "A": "in"}
    levels = {net: (NMOS_LIFT + low, NMOS_LIFT + high) for net, (low, high) in LEVELS.items()}
    buses = level_buses(pmos, levels, nets, reach)
    level_buses(nmos, LEVELS, nets, reach)

    # gate buses
    low_line, high_line = min(select_x) - 0.5, max(select_x) + 0.5
    buses["pgate"] = gate_bus(pmos, True, pmos.contacts(True)[0] - 0.3, high_line)
    buses["ngate"] = gate_bus(nmos, True, low_line, nmos.contacts(True)[-1] + 0.3)

    # n-well ring onto the vdd riser, below and above the buses
    for low, high in ((ring_p[1], buses["in"][1] - 0.3), (buses["ngate"][1] + 0.3, ring_p[3])):
        sheet.stack(ring_p[0], low, ring_p[0] + TAP, high, "m1", "m3")

    # NMOS ring onto the block's ring
    for y in (ring_n[1], ring_n[3] - TAP):
        sheet.box("m1", ring_n[2], y, ana_x, y + TAP)
    return buses, ring_p, ring_n


def outputs(x0):
    """x of the select outputs for logic placed from x0, without drawing."""
    parts = logic(None, x0)
    return {"seldb": parts["nand_det"].output(), "seld": parts["det"].output(),
            "selr": parts["ref"].output(), "selrb": parts["nand_ref"].output()}


def test(layout):
    sheet = Sheet(layout, "sullcvco_test")

    # ------------------------------------------------------------------------
    # Outline: the logic sets the select lines, the lines the NMOS rows
    # ------------------------------------------------------------------------
    logic_x = SELECT_X - outputs(0.0)["seldb"]
    lines = outputs(logic_x)
    nmos_x = max(lines.values()) + LINE + 0.6 + RING_GAP + TAP
    nmos_x1 = nmos_x + 2 * len(FINGERS) * PITCH + SD
    width = nmos_x1 + RING_GAP + TAP + 1.0 + TAP
    top = PMOS_Y + UNIT + PMOS_W + RING_HEAD + TAP + 0.18 + 0.6 + TAP
    tap_ring(sheet, 0.0, 0.0, width, top, "p")

    # straps along the bottom, vss onto the ring
    for low, high in (VSS_RAIL, VDD_RAIL):
        sheet.box("m3", 0.0, low, width, high)
    sheet.stack(0.5, 0.0, width - 0.5, TAP, "m1", "m3")
    sheet.label("m3", "vss", width / 2, sum(VSS_RAIL) / 2)
    sheet.label("m3", "vdd", width / 2, sum(VDD_RAIL) / 2)

    # ------------------------------------------------------------------------
    # Logic and its tap bar
    # ------------------------------------------------------------------------
    logic_row(sheet, logic_x, width)
    for x1 in (TAP, width - TAP - 0.4):
        tap_join(sheet, x1, LOGIC_TAP[0], x1 + 0.4, LOGIC_TAP[1])
    tap_bar(sheet, TAP + 0.4, LOGIC_TAP[0], width - TAP - 0.4, LOGIC_TAP[1], "p")

    # ------------------------------------------------------------------------
    # Transmission gates, ref below det, and the lines to their gates
    # ------------------------------------------------------------------------
    ana_x = width - 0.2
    gates = {}
    for name, y0 in (("ref", PMOS_Y), ("det", PMOS_Y + UNIT)):
        gates[name] = transmission_gate(sheet, y0, nmos_x, list(lines.values()), ana_x)
    line_top = gates["det"][0]["pgate"][1] + 0.3
    joins = {"seldb": gates["det"][0]["pgate"], "seld": gates["det"][0]["ngate"],
             "selrb": gates["ref"][0]["pgate"], "selr": gates["ref"][0]["ngate"]}
    for net, x in lines.items():
        sheet.box("m3", x - LINE, LINK[0], x + LINE, line_top)
        for low, high in (LINK, joins[net]):
            sheet.cuts("via2", x - 0.1, low + 0.085, x + 0.1, high - 0.085, 0.2, 0.2)

    # vdd riser on the n-well rings' left sides
    ring_x = gates["ref"][1][0]
    sheet.box("m3", ring_x, VDD_RAIL[0], ring_x + TAP, gates["det"][1][3])

    # in buses from the left edge
    for name, (buses, *_) in gates.items():
        sheet.label("m2", name, 0.2, sum(span(buses["in"])) / 2)

    # ana spine on the right edge, its pin halfway between the gates
    low, high = span(gates["ref"][0]["ana"]), span(gates["det"][0]["ana"])
    sheet.box("m3", width - SPINE, low[0], width, high[1])
    for y1, y2 in (low, high):
        sheet.cuts("via2", width - SPINE + 0.1, y1 + 0.085, ana_x - 0.1, y2 - 0.085, 0.2, 0.2)
    sheet.label("m3", "ana", width - SPINE / 2, (low[0] + high[1]) / 2)
    return sheet
