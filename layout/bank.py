# ----------------------------------------------------------------------------
# bank.py  -  drawn switched-MIM bank and varactor
# ----------------------------------------------------------------------------
from layout.primitives import (Row, Sheet, TAP, bus_rows, inverter, mim, mim_via4,
                               resistor, span, tap_bar, tap_ring, well)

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
CENTRING   = 4.0      # room left where the centring MIMs were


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

    # The tank strips run past the coupling MIMs towards the ring, where the
    # macro's tracks land on them. The macro's tank wiring now supplies the
    # fixed capacitance that centring MIMs once gave.
    strip_ends = (centre_y + 10.0 + COUPLING + 1.3 + CENTRING, centre_y - 10.0 - COUPLING - 1.3 - CENTRING)

    # tank buses on m5, down the middle of the fixed MIMs' top plates
    first = UNIT_W + UNIT_CAPM_X[0] + UNIT_MIM / 2 - strip / 2
    tankp = (first, tankp_y, centre_x + strip / 2, tankp_y + strip)
    tankn = (first + UNIT_CAPM_X[1] - UNIT_CAPM_X[0], tankn_y, centre_x + strip / 2, tankn_y + strip)
    sheet.box("m5", *tankp)
    sheet.box("m5", *tankn)
    sheet.box("m5", centre_x - strip / 2, upper[1], centre_x + strip / 2, strip_ends[0])
    sheet.box("m5", centre_x - strip / 2, strip_ends[1], centre_x + strip / 2, lower[3])
    for plate in (upper, lower):
        mim_via4(sheet, plate)

    # ports
    sheet.label("m5", "tankp", (tankp[0] + tankp[2]) / 2, (tankp[1] + tankp[3]) / 2)
    sheet.label("m5", "tankn", (tankn[0] + tankn[2]) / 2, (tankn[1] + tankn[3]) / 2)
    sheet.label("m1", "vss", ring[0] + TAP / 2, centre_y)
    return sheet
