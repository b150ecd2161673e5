# ----------------------------------------------------------------------------
# core.py  -  drawn complementary core
# ----------------------------------------------------------------------------
from layout.primitives import (RES_HEAD, RING_GAP, RING_HEAD, Row, Sheet, TAP, bus_rows,
                               mim, resistor, tap_bar, tap_join, tap_ring, well)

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
RAIL         = 2.0     # tank rail width on m3
WELL_MIM     = 15.5
DIVIDER_LEGS = (10, 8, 10)            # xrwb half, xrwt, xrwb half
DIVIDER_LEG  = (2.485, 2.5375, 2.485) # 2 x 24.85 um and 20.3 um


def core(layout):
    sheet = Sheet(layout, "sullcvco_core")

    # NMOS pair, 16 fingers of 3 um each
    nmos = Row(sheet, 0, 0, 3.0, 0.15, CORE_PATTERN, "n", lvt=True)
    ring_n = (-RING_GAP - TAP, -RING_HEAD - TAP, nmos.x1 + RING_GAP + TAP, nmos.y1 + RING_HEAD + TAP)
    tap_ring(sheet, *ring_n, "p")
    centre = (ring_n[0] + ring_n[2]) / 2

    # PMOS pair, 16 fingers of 7.5 um each, in an n-well on well
    well_bottom = ring_n[3] + 0.5
    pmos_y0 = well_bottom + 0.18 + TAP + RING_HEAD
    pmos = Row(sheet, 0, pmos_y0, 7.5, 0.15, CORE_PATTERN, "p")
    ring_p = (ring_n[0], well_bottom + 0.18, ring_n[2], pmos.y1 + RING_HEAD + TAP)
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
