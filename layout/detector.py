# ----------------------------------------------------------------------------
# detector.py  -  drawn amplitude detector
# ----------------------------------------------------------------------------
from layout.primitives import (ENDCAP, IMPLANT, LICON, NPC_REACH, RING_GAP, RING_HEAD, SD,
                               Sheet, TAP, mim, resistor, span, strap, tap_ring)

# ----------------------------------------------------------------------------
# Detector: floorplan
# ----------------------------------------------------------------------------
# Mirror images about x = 0 wherever tankp and tankn are concerned. Bottom to
# top: the two 4 pF filter MIMs (det left, ref right) with their resistors at
# the inner corners; the sink row under the follower row in a substrate ring;
# the three 100 kOhm gate resistors (gp, gr, gn from left to right) and over
# them the three 100 fF coupling MIMs, all drawn alike and in one
# orientation. The vgb MIM sits left of the rows, the divider's resistors
# right of them, all inside one substrate ring on vss.
#
# Each row holds equal fingers in three diffusions: the followers (or the
# sinks) in two outer ones and the replica's single finger alone in the
# middle one, so that every device's centroid is the row's centre. A finger
# has one drain and one source, so the replica's finger can't share a
# diffusion with the followers on both sides; every diffusion ends in a
# dummy on each side, whose gate is tied to its outer stripe and whose
# stripes are on one net, so that LVS drops it.
#
#   followers  D p n D | D r D | D n p D     stripes  vdd vdd src vdd vdd | vdd vdd rsrc rsrc | ...
#   sinks      D s s D | D r D | D s s D     stripes  vss vss src vss vss | vss vss rsrc rsrc | ...
FOLLOWER = (4.0, 0.5)     # finger width and length
SINK     = (5.0, 1.0)
FOLLOWER_ISLANDS = [
    (["<", "gp", "gn", ">"], ["vdd", "vdd", "src", "vdd", "vdd"]),
    (["<", "gr", ">"],       ["vdd", "vdd", "rsrc", "rsrc"]),
    (["<", "gn", "gp", ">"], ["vdd", "vdd", "src", "vdd", "vdd"]),
]
SINK_ISLANDS = [
    (["<", "vbn", "vbn", ">"], ["vss", "vss", "src", "vss", "vss"]),
    (["<", "vbn", ">"],        ["vss", "vss", "rsrc", "rsrc"]),
    (["<", "vbn", "vbn", ">"], ["vss", "vss", "src", "vss", "vss"]),
]
# in-row m2 buses, (low, high) above the row's bottom
FOLLOWER_LEVELS = {"rsrc": (0.1, 1.15), "src": (1.45, 2.55), "vdd": (2.85, 3.9)}
SINK_LEVELS     = {"vss": (0.1, 1.5), "rsrc": (1.8, 3.1), "src": (3.4, 4.9)}

RING     = (-51.0, 0.0, 51.0, 98.91)   # outer substrate ring on vss
FILTER   = 45.0       # filter MIM side
FILTER_X = 3.5        # inner edge of each filter MIM from the centre line
FILTER_Y = 2.0
FILTER_R = 4.5        # x of each filter resistor, and of the src and rsrc straps
FILTER_R_Y = 50.5     # bottom of the filter resistors' body
SINK_Y   = 58.21
FOLLOWER_Y = 64.21
GATE_R_X = 10.0       # centre of the gp and gn resistors
GATE_R_Y = 74.0       # bottom of the gate and divider resistors
GATE_LEG = 12.5       # eight legs make 100 um
COUPLING = 7.0
COUPLING_Y = 90.0
VGB_MIM  = 32.0
VGB_MIM_X = -49.0
VGB_MIM_Y = 52.5
RBOT_X   = 20.0       # xrbot, twelve legs of 12.5 um
RTOP_X   = 16.0       # xrtop, two legs of 7 um
STRAP    = 0.3        # half width of the m3 straps


# ----------------------------------------------------------------------------
# One diffusion of equal fingers
# ----------------------------------------------------------------------------
class Island:
    """Fingers of one width and length on one diffusion from x0. gates names
    each finger's gate net, or "<" and ">" for a dummy whose gate is tied on
    li to its left or right stripe; nets names each stripe's net. Gate
    contacts are above the diffusion if up, else below."""

    def __init__(self, sheet, x0, y0, width, length, gates, nets, up):
        self.sheet, self.x0, self.y0, self.width, self.length = sheet, x0, y0, width, length
        self.gates, self.nets, self.up = gates, nets, up
        self.pitch = length + SD
        self.x1 = x0 + len(gates) * self.pitch + SD
        self.y1 = y0 + width
        self.draw()

    def stripe(self, index):
        return self.x0 + index * self.pitch + SD / 2

    def gate_left(self, finger):
        return self.x0 + SD + finger * self.pitch

    def gate_centre(self, finger):
        return self.gate_left(finger) + self.length / 2

    def pad(self):
        """Extent in y of the poly pads."""
        return (self.y1 + 0.25, self.y1 + 0.58) if self.up else (self.y0 - 0.58, self.y0 - 0.25)

    def strip(self):
        """Extent in y of the m1 over the gate contacts."""
        return (self.y1 + 0.27, self.y1 + 0.77) if self.up else (self.y0 - 0.77, self.y0 - 0.27)

    def draw(self):
        s, x0, y0, x1, y1 = self.sheet, self.x0, self.y0, self.x1, self.y1
        s.box("diff", x0, y0, x1, y1)

        # source and drain stripes
        for index in range(len(self.nets)):
            centre = self.stripe(index)
            s.cuts("licon", centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1, LICON, 0.17)
            s.box("li", centre - 0.085, y0 + 0.02, centre + 0.085, y1 - 0.02)
            s.cuts("mcon", centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1, 0.17, 0.19)
            s.box("m1", centre - 0.145, y0 + 0.04, centre + 0.145, y1 - 0.04)

        # gates, each with its own contact
        low, high = self.pad()
        for finger, gate in enumerate(self.gates):
            left = self.gate_left(finger)
            right = left + self.length
            if self.up:
                s.box("poly", left, y0 - ENDCAP, right, high)
            else:
                s.box("poly", left, low, right, y1 + ENDCAP)
            if gate == "<":
                self.contact(left - 0.33, right, left - 0.165, metal=False)
                self.tie(finger)
            elif gate == ">":
                self.contact(left, right + 0.33, right + 0.165, metal=False)
                self.tie(finger + 1)
            else:
                self.contact(left, right, left + self.length / 2, metal=True)
        # the nitride cut past the ends, round the dummies' licons there
        s.box("npc", x0 - NPC_REACH, low - 0.02, x1 + NPC_REACH, high + 0.02)

    def contact(self, x1, x2, centre, metal):
        s = self.sheet
        low, high = self.pad()
        s.box("poly", x1, low, x2, high)
        s.box("licon", centre - 0.085, low + 0.08, centre + 0.085, high - 0.08)
        s.box("li", centre - 0.165, low, centre + 0.165, high)
        if metal:
            s.box("mcon", centre - 0.085, low + 0.08, centre + 0.085, high - 0.08)
            strip = self.strip()
            s.box("m1", centre - 0.145, strip[0], centre + 0.145, strip[1])

    def tie(self, index):
        """li from a stripe to the dummy's gate pad over it."""
        centre = self.stripe(index)
        if self.up:
            self.sheet.box("li", centre - 0.085, self.y1 - 0.1, centre + 0.085, self.pad()[1])
        else:
            self.sheet.box("li", centre - 0.085, self.pad()[0], centre + 0.085, self.y0 + 0.1)

    def via_column(self, index, low, high):
        centre = self.stripe(index)
        low, high = max(low, self.y0 + 0.04), min(high, self.y1 - 0.04)
        self.sheet.cuts("via1", centre - 0.075, low + 0.085, centre + 0.075, high - 0.085, 0.15, 0.17)

    def active(self, net):
        return [self.gate_centre(f) for f, gate in enumerate(self.gates) if gate == net]


def device_row(sheet, y0, size, islands, up):
    """Three diffusions centred on x = 0, with one finger's pitch left out
    between neighbours, so that the gates lie on one grid."""
    width, length = size
    pitch = length + SD
    widths = [len(gates) * pitch + SD for gates, _ in islands]
    gap = 2 * pitch - length - 2 * SD
    x = -(sum(widths) + gap * (len(widths) - 1)) / 2
    row = []
    for (gates, nets), w in zip(islands, widths):
        row.append(Island(sheet, x, y0, width, length, gates, nets, up))
        x += w + gap
    # one implant over the row, which the gaps are too narrow to split
    sheet.box("nsdm", row[0].x0 - IMPLANT, y0 - IMPLANT, row[-1].x1 + IMPLANT, y0 + width + IMPLANT)
    return row


def row_buses(sheet, row, levels, reach):
    """m2 buses over a row, each over the x extent that reach gives, with
    via1 down every stripe of the bus's net."""
    y0 = row[0].y0
    boxes = {}
    for net, (low, high) in levels.items():
        x1, x2 = reach[net]
        boxes[net] = (x1, y0 + low, x2, y0 + high)
        sheet.box("m2", *boxes[net])
    for island in row:
        for index, net in enumerate(island.nets):
            island.via_column(index, *span(boxes[net]))
    return boxes


def stub(sheet, x, y1, y2, bus):
    """m1 up or down from a gate contact to an m2 bus, joined by via1."""
    sheet.box("m1", x - 0.145, min(y1, y2), x + 0.145, max(y1, y2))
    sheet.cuts("via1", x - 0.075, bus[0] + 0.085, x + 0.075, bus[1] - 0.085, 0.15, 0.17)


def filter_resistor(sheet, x, bottom, length, width=1.0):
    """One straight res_high_po leg of w = 1 from bottom up, a head at each
    end."""
    resistor(sheet, x, bottom, length, width=width)


def ring_vias(sheet, ring, low, high):
    """via1 from an m2 bus at (low, high) into both sides of a tap ring."""
    for x1 in (ring[0], ring[2] - TAP):
        sheet.cuts("via1", x1 + 0.06, low + 0.085, x1 + TAP - 0.06, high - 0.085, 0.15, 0.17)


def detector(layout):
    sheet = Sheet(layout, "sullcvco_detector")
    tap_ring(sheet, *RING, "p")

    # ------------------------------------------------------------------------
    # Device rows in their own substrate ring
    # ------------------------------------------------------------------------
    sinks = device_row(sheet, SINK_Y, SINK, SINK_ISLANDS, up=False)
    followers = device_row(sheet, FOLLOWER_Y, FOLLOWER, FOLLOWER_ISLANDS, up=True)
    # gp over gn, 0.9 um apart, which keeps their mutual capacitance (a
    # differential load on the gates) near 0.5 fF
    gn_bus = (followers[0].y1 + 1.2, followers[0].y1 + 1.7)
    gp_bus = (followers[0].y1 + 2.6, followers[0].y1 + 3.1)
    gr_pad = (followers[0].y1 + 3.5, followers[0].y1 + 4.0)
    ring_r = (sinks[0].x0 - RING_GAP - TAP, SINK_Y - RING_HEAD - TAP,
              sinks[-1].x1 + RING_GAP + TAP, gr_pad[1] + 0.6 + TAP)
    tap_ring(sheet, *ring_r, "p")

    # gate feeds: gp down the left, gn down the right, mirror images
    gate_heads = [x + 0.7 * k for x in (-GATE_R_X, 0.0, GATE_R_X) for k in (-3.5, 3.5)]
    gp_x, gn_x = gate_heads[0], gate_heads[-1]
    gr_x = gate_heads[3]

    # followers' sources, drains and gates
    src_f = [i.stripe(2) for i in (followers[0], followers[2])]
    rsrc_f = followers[1].stripe(2)
    buses_f = row_buses(sheet, followers, FOLLOWER_LEVELS, {
        "rsrc": (rsrc_f - 0.3, FILTER_R + STRAP + 0.2),
        "src":  (-FILTER_R - STRAP - 0.2, src_f[1] + 0.3),
        "vdd":  (RING[0], followers[-1].x1),
    })
    pads = followers[0].strip()
    gp_fingers = followers[0].active("gp") + followers[2].active("gp")
    gn_fingers = followers[0].active("gn") + followers[2].active("gn")
    # The buses are mirror images in length: gn runs on over the first p
    # finger as gp runs on over the last n finger.
    reach = max(gp_fingers) + 0.3
    sheet.box("m2", gp_x - STRAP, gp_bus[0], reach, gp_bus[1])
    sheet.box("m2", -reach, gn_bus[0], gn_x + STRAP, gn_bus[1])
    for x in gp_fingers:
        stub(sheet, x, pads[0], gp_bus[1], gp_bus)
    for x in gn_fingers:
        stub(sheet, x, pads[0], gn_bus[1], gn_bus)
    (r_x,) = followers[1].active("gr")
    stub(sheet, r_x, pads[0], gr_pad[1], gr_pad)
    sheet.box("m2", r_x - 0.3, gr_pad[0], gr_x + STRAP, gr_pad[1])

    # sinks' sources, drains and gates
    src_s = [i.stripe(2) for i in (sinks[0], sinks[2])]
    rsrc_s = sinks[1].stripe(2)
    buses_s = row_buses(sheet, sinks, SINK_LEVELS, {
        "vss":  (RING[0], RING[2]),
        "rsrc": (rsrc_s - 0.3, FILTER_R + STRAP + 0.2),
        "src":  (src_s[0] - 0.3, src_s[1] + 0.3),
    })
    ring_vias(sheet, ring_r, *span(buses_s["vss"]))
    ring_vias(sheet, RING, *span(buses_s["vss"]))
    vbn = [x for island in sinks for x in island.active("vbn")]
    strip = sinks[0].strip()
    sheet.box("m1", vbn[0] - 0.145, strip[0], vbn[-1] + 0.145, strip[1])
    vbn_bus = (vbn[0] - 0.3, strip[0], RING[2], strip[1])
    sheet.box("m2", *vbn_bus)
    for x in vbn:
        sheet.cuts("via1", x - 0.075, strip[0] + 0.085, x + 0.075, strip[1] - 0.085, 0.15, 0.17)
    sheet.label("m2", "vbn", RING[2] - 0.2, sum(strip) / 2)
    sheet.label("m2", "vdd", RING[0] + 0.2, sum(span(buses_f["vdd"])) / 2)

    # ------------------------------------------------------------------------
    # Filters: src and rsrc straps down to the resistors, mirror images
    # ------------------------------------------------------------------------
    det_plate = mim(sheet, -FILTER_X - FILTER, FILTER_Y, FILTER, FILTER)
    ref_plate = mim(sheet, FILTER_X, FILTER_Y, FILTER, FILTER)
    top = FILTER_R_Y + 2.0
    for x, net, plate in ((-FILTER_R, "src", det_plate), (FILTER_R, "rsrc", ref_plate)):
        filter_resistor(sheet, x, FILTER_R_Y, 2.0)
        # upper head up to the rows
        head = (top + 0.5, top + 1.5)
        sheet.stack(x - 0.45, head[0], x + 0.45, head[1], "m1", "m3")
        strap(sheet, x - STRAP, x + STRAP, head[0], buses_f[net][3],
              [span(buses_f[net]), span(buses_s[net])])
        # lower head down onto the top plate
        head = (FILTER_R_Y - 1.5, FILTER_R_Y - 0.5)
        sheet.stack(x - 0.45, head[0], x + 0.45, head[1], "m1", "m4")
        sheet.box("m4", x - 0.45, plate[3] - 0.5, x + 0.45, head[1])
    sheet.label("m4", "det", (det_plate[0] + det_plate[2]) / 2, (det_plate[1] + det_plate[3]) / 2)
    sheet.label("m4", "ref", (ref_plate[0] + ref_plate[2]) / 2, (ref_plate[1] + ref_plate[3]) / 2)

    # bottom plates down onto the ring
    for x in (-FILTER_X - FILTER / 2, FILTER_X + FILTER / 2):
        sheet.box("m3", x - 2.0, RING[1], x + 2.0, FILTER_Y)
        sheet.stack(x - 2.0, RING[1], x + 2.0, RING[1] + TAP, "m1", "m3")

    # ------------------------------------------------------------------------
    # Gate resistors, coupling MIMs and the vgb line
    # ------------------------------------------------------------------------
    legs = 8
    for x in (-GATE_R_X, 0.0, GATE_R_X):
        resistor(sheet, x - 0.7 * (legs - 1) / 2, GATE_R_Y, GATE_LEG, legs)
    head = GATE_R_Y + GATE_LEG
    vgb_line = (head + 0.25, head + 0.85)
    gate_pad = (head + 1.2, head + 1.8)
    vgb_heads = [gate_heads[1], gate_heads[2], gate_heads[4]]

    couplings = [mim(sheet, x - COUPLING / 2, COUPLING_Y, COUPLING, COUPLING)
                 for x in (-GATE_R_X, 0.0, GATE_R_X)]

    # gp and gn: heads up to the bottom plates and down to the gate buses,
    # both straps from the lower bus's level so that they are alike
    for x, bus in ((gp_x, gp_bus), (gn_x, gn_bus)):
        sheet.stack(x - 0.25, gate_pad[0], x + 0.25, gate_pad[1], "m1", "m3")
        strap(sheet, x - STRAP, x + STRAP, gn_bus[0], COUPLING_Y, [bus, gate_pad])

    # gr: head up to the top plate and down to the replica's gate
    sheet.stack(gr_x - STRAP, gate_pad[0], gr_x + STRAP, gate_pad[1], "m1", "m4")
    sheet.box("m4", gr_x - STRAP, gate_pad[0], gr_x + STRAP, couplings[1][1] + 0.5)
    strap(sheet, gr_x - STRAP, gr_x + STRAP, gr_pad[0], gate_pad[1], [gr_pad, gate_pad])

    # xccr's bottom plate up onto the ring
    sheet.box("m3", -2.0, COUPLING_Y + COUPLING, 2.0, RING[3])
    sheet.stack(-2.0, RING[3] - TAP, 2.0, RING[3], "m1", "m3")

    # tank inputs on m4 from the block's sides
    middle = (COUPLING_Y + COUPLING / 2 - 0.5, COUPLING_Y + COUPLING / 2 + 0.5)
    sheet.box("m4", RING[0], middle[0], couplings[0][0] + 0.5, middle[1])
    sheet.box("m4", couplings[2][2] - 0.5, middle[0], RING[2], middle[1])
    sheet.label("m4", "tankp", RING[0] + 0.5, sum(middle) / 2)
    sheet.label("m4", "tankn", RING[2] - 0.5, sum(middle) / 2)

    # ------------------------------------------------------------------------
    # Divider: vgb MIM on the left, xrtop and xrbot on the right
    # ------------------------------------------------------------------------
    resistor(sheet, RTOP_X, head - 7.0, 7.0, 2)
    resistor(sheet, RBOT_X, GATE_R_Y, GATE_LEG, 12)
    rtop = (RTOP_X, RTOP_X + 0.7)
    rbot = (RBOT_X, RBOT_X + 0.7 * 11)
    vgb_heads += [rtop[0], rbot[0]]
    vgb_plate = mim(sheet, VGB_MIM_X, VGB_MIM_Y, VGB_MIM, VGB_MIM)
    vgb_x = VGB_MIM_X + VGB_MIM - 3.0
    sheet.box("m2", vgb_x - 0.5, vgb_line[0], rbot[0] + 0.25, vgb_line[1])
    for x in vgb_heads:
        sheet.stack(x - 0.25, vgb_line[0], x + 0.25, vgb_line[1], "m1", "m2")
    sheet.stack(vgb_x - 0.5, vgb_line[0], vgb_x + 0.5, vgb_line[1], "m2", "m4")
    sheet.box("m4", vgb_x - 0.5, vgb_plate[3] - 0.5, vgb_x + 0.5, vgb_line[1])

    # vgb MIM's bottom plate onto the ring's left side
    # (above the vdd and vss lines, which cross the ring's side on m2)
    sheet.box("m3", RING[0], VGB_MIM_Y + 20.0, VGB_MIM_X, VGB_MIM_Y + 24.0)
    sheet.stack(RING[0], VGB_MIM_Y + 20.0, RING[0] + TAP, VGB_MIM_Y + 24.0, "m1", "m3")

    # vbh up from xrtop's right head to the top, vss from xrbot's right head
    sheet.stack(rtop[1] - 0.25, gate_pad[0], rtop[1] + 0.25, gate_pad[1], "m1", "m2")
    sheet.box("m2", rtop[1] - 0.25, gate_pad[0], rtop[1] + 0.25, RING[3])
    sheet.label("m2", "vbh", rtop[1], RING[3] - 0.2)
    sheet.box("m1", rbot[1] - 0.145, head + 1.0, rbot[1] + 0.145, RING[3] - TAP)
    sheet.label("m1", "vss", RING[0] + TAP / 2, 30.0)
    return sheet
