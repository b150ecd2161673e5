# ----------------------------------------------------------------------------
# tail.py  -  drawn tail mirror, steering and bias lines
# ----------------------------------------------------------------------------
from layout.primitives import (DUMMY, RING_GAP, RING_HEAD, Row, SD, Sheet, TAP, gate_bus,
                               into_ring, inverter, level_buses, mim, resistor, single,
                               span, strap, tap_bar, tap_join, tap_ring, well)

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
    x0 = MIRROR_X + RING_GAP + TAP
    y0 = MIRROR_Y + RING_HEAD + TAP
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
    y0 = ring_m[3] + WELL_GAP + RING_HEAD + TAP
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
    y0 = ring_c[3] + WELL_GAP + RING_HEAD + TAP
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
    # its ring sits 0.6 um off the diffusion in x, not RING_GAP, so that the
    # L = 1 device fits between the refc and cbias wells
    source, drain, gate = single(sheet, CASCD_X, top - 4.5, 4.5, 1.0, "p", diode=True)
    ring = (CASCD_X - 0.6 - TAP, top - 4.5 - RING_HEAD - TAP, CASCD_X + 2 * SD + 1.0 + 0.6 + TAP, top + RING_HEAD + TAP)
    tap_ring(sheet, *ring, "n")
    sheet.box("nwell", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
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
    strap(sheet, *IREF_X, refc_drain[0], SWITCH_Y + 3.8, [refc_drain, pad] + mirror_irefs)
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

    # cbias out to the right edge, under the bias band
    exit_y = (-1.4, -0.9)
    sheet.box("m2", cbias_x - 0.2, exit_y[0], cbias_x + 0.2, strip[1])
    sheet.box("m2", cbias_x - 0.2, exit_y[0], RING[2], exit_y[1])
    sheet.label("m2", "cbias", RING[2] - 0.2, sum(exit_y) / 2)

    reference_switches(sheet, legs)
    gate_pull_up(sheet)
    casc_switches(sheet, source)
    return sheet


# ----------------------------------------------------------------------------
# Tail: power-down switches
# ----------------------------------------------------------------------------
# Above the serpentine: the filter bypass between its two ends, the pin's
# series switch and its clamp, over a substrate tap joined to the ring.
# Their gates and the pin leave through the top of the ring.
SWITCH_Y = 130.0


def reference_switches(sheet, legs):
    top = RING[3]
    tap_bar(sheet, 103.5, SWITCH_Y - 1.6, 115.0, SWITCH_Y - 1.19, "p")
    sheet.box("m1", 103.5, SWITCH_Y - 1.6, 103.9, top - TAP)

    # bypass, lvt, sources on the gate node and its drain on irefi
    bypass = Row(sheet, 106.0, SWITCH_Y, 4.0, 0.15, "A", "n", lvt=True, dummies=False)
    buses = level_buses(bypass, {"gate": (0.2, 1.6), "irefi": (2.4, 3.8)}, {"s": "gate", "A": "irefi"})
    sheet.box("m4", 106.3, 100.0 + FILTER_LEG + 0.25, 107.0, SWITCH_Y + 1.6)
    sheet.stack(106.3, SWITCH_Y + 0.2, 107.0, SWITCH_Y + 1.6, "m2", "m4")
    irefi = (SWITCH_Y + 2.4, SWITCH_Y + 3.8)
    sheet.box("m2", IREF_X[0], irefi[0], 110.9, irefi[1])
    sheet.cuts("via2", IREF_X[0] + 0.085, irefi[0] + 0.085, IREF_X[1] - 0.085, irefi[1] - 0.085, 0.2, 0.2)
    low, high = gate_bus(bypass, True, bypass.x0, bypass.x1)
    sheet.box("m2", 106.45, low, 106.85, top)
    sheet.label("m2", "byp", 106.65, top - 0.2)

    # series switch, irefi on its source, the pin on its drain
    source, drain, gate = single(sheet, 110.0, SWITCH_Y, 4.0, 0.15, "n")
    sheet.cuts("via1", source - 0.075, irefi[0] + 0.085, source + 0.075, irefi[1] - 0.085, 0.15, 0.17)
    sheet.box("m2", gate - 0.2, SWITCH_Y + 4.27, gate + 0.2, top)
    sheet.box("via1", gate - 0.075, SWITCH_Y + 4.445, gate + 0.075, SWITCH_Y + 4.595)
    sheet.label("m2", "d0", gate, top - 0.2)

    # clamp, vss on its source
    clamp = single(sheet, 113.0, SWITCH_Y, 2.0, 0.15, "n")
    sheet.box("m1", clamp[0] - 0.145, SWITCH_Y - 1.6, clamp[0] + 0.145, SWITCH_Y + 0.1)
    sheet.box("m2", clamp[2] - 0.2, SWITCH_Y + 2.27, clamp[2] + 0.2, top)
    sheet.box("via1", clamp[2] - 0.075, SWITCH_Y + 2.445, clamp[2] + 0.075, SWITCH_Y + 2.595)
    sheet.label("m2", "d0b", clamp[2], top - 0.2)

    # the pin, both drains, up through the ring on m3
    pin = (SWITCH_Y + 0.3, SWITCH_Y + 0.9)
    sheet.box("m2", drain - 0.2, pin[0], clamp[1] + 0.2, pin[1])
    for x in (drain, clamp[1]):
        sheet.box("via1", x - 0.075, pin[0] + 0.225, x + 0.075, pin[0] + 0.375)
    sheet.box("m3", 114.3, pin[0], 114.9, top)
    sheet.box("m2", clamp[1] - 0.2, pin[0], 114.9, pin[1])
    sheet.cuts("via2", 114.3 + 0.085, pin[0] + 0.085, 114.9 - 0.085, pin[1] - 0.085, 0.2, 0.2)
    sheet.label("m3", "iref", 114.6, top - 0.2)


# Between the filter MIM and the casc MIM: the gate node's pull-up in an
# n-well on vdd, its drain up into the filter's top plate, pdb out to the
# left edge.
PULL_Y = -4.3


def gate_pull_up(sheet):
    sheet.box("nwell", 28.3, PULL_Y - 0.6, 31.95, PULL_Y + 2.6)
    tap_bar(sheet, 28.8, PULL_Y, 28.8 + TAP, PULL_Y + 2.0, "n")
    sheet.stack(28.8, PULL_Y + 0.1, 28.8 + TAP, PULL_Y + 0.9, "m1", "m3")
    sheet.box("m3", 28.8, PULL_Y + 0.1, 28.8 + TAP, 0.0)
    source, drain, gate = single(sheet, 30.0, PULL_Y, 2.0, 0.5, "p")
    sheet.box("m1", 29.0, PULL_Y + 0.04, source + 0.145, PULL_Y + 0.5)
    sheet.stack(drain - 0.2, PULL_Y + 0.6, drain + 0.2, PULL_Y + 1.4, "m1", "m4")
    sheet.box("m4", drain - 0.3, PULL_Y + 0.6, drain + 0.3, 0.6)
    pad = (PULL_Y + 2.27, PULL_Y + 2.77)
    sheet.box("m2", RING[0], pad[0], gate + 0.2, pad[1])
    sheet.box("via1", gate - 0.075, pad[0] + 0.175, gate + 0.075, pad[0] + 0.325)
    sheet.label("m2", "pdb", RING[0] + 0.2, sum(pad) / 2)


# Under the bias band: the casc pull-down, its drain up onto the casc line,
# and the replica's header in an n-well on vdd, its drain up to the
# replica's source as vddr. pd joins both gates on m1 and leaves to the
# left edge on m2.
def casc_switches(sheet, replica_source):
    gates = (-1.13, -0.63)

    # pull-down, over a tap of its own
    source, drain, gate = single(sheet, 106.0, -3.4, 2.0, 0.15, "n")
    tap_bar(sheet, 105.6, -5.2, 106.9, -4.79, "p")
    sheet.box("m1", source - 0.145, -5.2, source + 0.145, -3.3)
    sheet.box("m1", 104.9, -5.2, 105.7, -4.79)
    sheet.box("m1", 104.9, -5.2, 105.3, 0.1)
    sheet.stack(drain - 0.2, -2.1, drain + 0.2, -1.5, "m1", "m4")

    # header, flipped so that its source faces its tap
    well_x = (113.6, 116.4)
    sheet.box("nwell", well_x[0], -5.6, well_x[1], -1.2)
    vdd_side, vddr, header_gate = single(sheet, 114.0, -5.4, 4.0, 0.15, "p", flip=True)
    tap_bar(sheet, 115.5, -5.4, 115.5 + TAP, -1.4, "n")
    sheet.box("m1", vdd_side - 0.145, -5.36, 115.6, -4.9)
    sheet.stack(115.5, -4.4, 115.5 + TAP, -3.8, "m1", "m3")
    sheet.box("m3", 99.3, -4.4, 115.5 + TAP, -3.8)
    sheet.box("m3", 99.3, -4.4, 99.9, 0.0)

    # vddr up to the replica's source
    sheet.box("m2", vddr - 0.17, -4.5, replica_source + 0.19, 9.8)
    sheet.cuts("via1", vddr - 0.075, -4.4, vddr + 0.075, -1.6, 0.15, 0.17)
    sheet.cuts("via1", replica_source - 0.075, 8.5, replica_source + 0.075, 9.7, 0.15, 0.17)

    # pd
    sheet.box("m1", gate - 0.145, gates[0], header_gate + 0.145, gates[1])
    sheet.box("m2", RING[0], gates[0], gate + 0.2, gates[1])
    sheet.box("via1", gate - 0.075, gates[0] + 0.175, gate + 0.075, gates[0] + 0.325)
    sheet.label("m2", "pd", RING[0] + 0.2, sum(gates) / 2)
