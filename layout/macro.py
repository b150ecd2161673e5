# ----------------------------------------------------------------------------
# macro.py  -  drawn IP: blocks placed and joined, coil pins
# ----------------------------------------------------------------------------
import klayout.db as db

from layout.bank import bank
from layout.buffer import buffer
from layout.core import core
from layout.detector import detector
from layout.divider import divider
from layout.primitives import CUTS, METALS, Sheet, snap
from layout.restart import restart
from layout.tail import tail
from layout.test import test

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core sits under the coil's two pins, with the bank below it to the
# left and the buffer and the detector to the right; their tank feeds run
# in a channel under the core. The tail, the restart block (turned so that
# its pins face the tail), the divider and the test mux form the lower row.
# Coordinates are the core's own, so the tank rails keep their numbers.
PLACES = {
    "core":     (0.0, 0.0, 0),
    "bank":     (-142.52, -97.53, 0),
    "buffer":   (50.0, -75.06, 0),
    "detector": (125.0, -115.03, 0),
    "tail":     (-171.4, -262.7, 0),
    "restart":  (-304.2, -261.03, 3),
    "divider":  (36.0, -95.0, 0),
    "test":     (100.0, -170.0, 0),
}
TOP    = 46.0          # upper edge, where the coil's pins leave
RIGHT  = 188.0         # right edge, where the other pins leave
BOTTOM = -402.0
LEFT   = -306.0

# Tank tracks on m5, mirror images about the core's centre line at x = 8.5
# from the pins to the rails. Below the core tankp drops to the bank's
# tankp strip and tankn, wider, to the bank's tankn bus.
TANKP_X = (-10.01, -2.01)
TANKN_X = (19.01, 27.01)
TANKN_WIDE = (19.01, 31.01)
TANKN_BUS = (-83.03, -77.03)    # the bank's tankn bus carried out to the track
RAIL_Y = 7.5                    # middle of the via stacks onto the core's rails
BANK_TANKP_Y = -18.43           # top of the bank's tankp strip
TANKP_LINE = (-12.0, -10.5)     # m4 feed to the buffer and the detector
TANKN_LINE = (-5.6, -4.0)       # m5 feed
M5_SHEET = 0.0275               # Ohm a square, nominal


def riser(sheet, x, y, lower, upper):
    """Via stack centred on (x, y) from lower to upper, each level's pad
    just large enough for the cut above and below it."""
    pads = {"m1": 0.37, "m2": 0.37, "m3": 0.5, "m4": 1.2, "m5": 1.6}
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        half = pads[METALS[level]] / 2
        sheet.box(METALS[level], x - half, y - half, x + half, y + half)
    for level in range(first, last):
        name, size, *_ = CUTS[level]
        sheet.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(sheet, metal, points, width=0.5):
    """Manhattan wire on one metal through points."""
    for (x1, y1), (x2, y2) in zip(points[:-1], points[1:]):
        half = width / 2
        sheet.box(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def at(name, x, y):
    """A block's own coordinates in the macro's."""
    dx, dy, rotation = PLACES[name]
    if rotation == 3:
        x, y = y, -x
    return x + dx, y + dy


def macro(layout):
    sheet = Sheet(layout, "sullcvco_macro")
    cells = {}
    for name, function in (("core", core), ("bank", bank), ("buffer", buffer),
                           ("detector", detector), ("tail", tail), ("restart", restart),
                           ("divider", divider), ("test", test)):
        child = function(layout)
        x, y, rotation = PLACES[name]
        sheet.cell.insert(db.DCellInstArray(child.cell.cell_index(),
                                            db.DTrans(rotation, False, snap(x), snap(y))))
        cells[name] = child
    tank(sheet)
    tail_node(sheet)
    bias_lines(sheet)
    power_down(sheet)
    clocks(sheet)
    test_mode(sheet)
    bank_controls(sheet)
    supplies(sheet)
    return sheet


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------
def tank(sheet):
    # tracks from the pins down the core's rails, onto the rails by via3 and via4
    sheet.box("m5", TANKP_X[0], BANK_TANKP_Y - 0.57, TANKP_X[1], TOP)
    sheet.box("m5", TANKN_X[0], 0.0, TANKN_X[1], TOP)
    sheet.box("m5", TANKN_WIDE[0], TANKN_BUS[0], TANKN_WIDE[1], 0.5)
    for x1 in (-4.01, 19.01):
        sheet.stack(x1, 2.0, x1 + 2.0, 13.0, "m3", "m5")

    # the bank's tankn bus out to its track
    sheet.box("m5", -2.01, TANKN_BUS[0], TANKN_WIDE[1], TANKN_BUS[1])

    # Feeds in the channel, tankp on m4 under the tankn track and tankn on
    # m5, narrow and no longer than they must be: they carry only the
    # buffer's and the detector's input current, and every square micron
    # of them is tank capacitance.
    sheet.box("m4", TANKP_X[0], TANKP_LINE[0], 72.0, TANKP_LINE[1])
    sheet.stack(TANKP_X[1] - 1.6, TANKP_LINE[0] - 0.05, TANKP_X[1], TANKP_LINE[1] + 0.05, "m4", "m5")
    sheet.box("m5", TANKN_X[0], TANKN_LINE[0], 135.0, TANKN_LINE[1])

    # buffer inputs, tankp straight down on m4, tankn down on m5 over it
    sheet.box("m4", 46.76, -16.5, 47.76, TANKP_LINE[1])
    sheet.box("m5", 52.0, -15.8, 53.6, TANKN_LINE[1])
    sheet.stack(52.0, -17.0, 53.6, -14.4, "m4", "m5")

    # detector inputs, tankp at its left edge, tankn from above at the inner
    # end of its input bus
    sheet.box("m4", 70.5, -22.0, 71.5, TANKP_LINE[1])
    sheet.box("m4", 70.5, -22.0, 75.0, -21.0)
    sheet.box("m5", 133.2, -21.5, 134.8, TANKN_LINE[1])
    sheet.stack(133.2, -22.5, 134.8, -19.9, "m4", "m5")

    # the coil's pins
    sheet.label("m5", "tankp", sum(TANKP_X) / 2, TOP - 1.0)
    sheet.label("m5", "tankn", sum(TANKN_X) / 2, TOP - 1.0)


# ----------------------------------------------------------------------------
# Tail node, from the core's right tail track to the tail's upper MIM
# ----------------------------------------------------------------------------
# It runs on m3 beside the tankn track and lands on m4 on the MIM's top
# plate, which is the tail node; the m3 stops 1.34 um short of the capm.
def tail_node(sheet):
    sheet.box("m3", 17.61, -2.0, 18.61, 7.0)
    sheet.box("m3", 15.0, -125.5, 18.61, -1.5)
    sheet.stack(15.0, -125.5, 18.61, -122.5, "m3", "m4")
    sheet.box("m4", 15.0, -131.0, 18.61, -122.5)


# ----------------------------------------------------------------------------
# vbh and vbn, from the tail over its top on m5
# ----------------------------------------------------------------------------
def bias_lines(sheet):
    # vbh: tail strap up on m5, onto m4 under the bank, up to the bank's
    # line and on through the channel to the detector on m2
    x, y = at("tail", 154.91, 20.8)
    sheet.stack(x - 0.7, y - 0.8, x + 0.7, y + 0.8, "m3", "m4")
    riser(sheet, x, y, "m4", "m5")
    sheet.box("m5", x - 0.8, y, x + 0.8, -99.4)
    sheet.box("m5", -20.3, -101.0, x + 0.8, -99.4)
    sheet.stack(-20.3, -101.0, -18.5, -99.4, "m4", "m5")
    bank_x, bank_y = at("bank", 123.3, 28.0)
    sheet.box("m4", bank_x - 0.3, -101.0, bank_x + 0.3, -13.0)
    sheet.stack(bank_x - 0.3, bank_y - 0.5, bank_x + 0.3, bank_y + 0.5, "m2", "m4")
    sheet.stack(bank_x - 0.3, -14.5, bank_x + 0.3, -13.5, "m2", "m4")
    detector_x, _ = at("detector", 16.7, 0)
    sheet.box("m2", bank_x - 0.3, -14.5, detector_x + 0.25, -13.5)
    sheet.box("m2", detector_x - 0.25, -16.5, detector_x + 0.25, -13.5)

    # vbn: the tail's diode drain up on m5, along the corridor over the tail
    # and under the detector, up between the buffer and the detector and up
    # the detector's right side
    x, y = at("tail", 165.5, 8.33)
    riser(sheet, x, y, "m2", "m5")
    sheet.box("m5", x - 0.8, y, x + 0.8, -117.2)
    sheet.box("m5", x - 0.8, -118.8, 183.6, -117.2)
    buffer_x, buffer_y = at("buffer", 15.41, 25.28)
    sheet.box("m5", 68.0, -118.8, 69.6, buffer_y + 0.8)
    riser(sheet, 68.8, buffer_y, "m2", "m5")
    sheet.box("m2", buffer_x - 0.2, buffer_y - 0.25, 68.8, buffer_y + 0.25)
    detector_x, detector_y = at("detector", 51.0, 57.69)
    sheet.box("m5", 182.0, -118.8, 183.6, detector_y + 0.8)
    riser(sheet, 182.8, detector_y, "m2", "m5")
    sheet.box("m2", detector_x - 0.2, detector_y - 0.25, 182.8, detector_y + 0.25)


# ----------------------------------------------------------------------------
# Power-down: pd, pdb and the restart sequence
# ----------------------------------------------------------------------------
def power_down(sheet):
    # pd and pdb straight across the gap between the restart and the tail
    for pin, tail_y in ((2.55, -0.88), (3.46, -1.78)):
        x, y = at("restart", pin, 81.6)
        sheet.box("m2", x - 0.2, y - 0.13, at("tail", -42.2, 0)[0], y + 0.13)

    # d0, d0b and byp up the gap and over the tail to its top pins
    top = at("tail", 0, 142.61)[1]
    for pin, lane, height, tail_pin in ((27.38, -221.2, -112.0, 110.415),
                                        (25.83, -220.0, -113.5, 113.415),
                                        (122.82, -218.8, -115.0, 106.66)):
        x, y = at("restart", pin, 81.6)
        sheet.box("m2", x - 0.2, y - 0.13, lane + 0.25, y + 0.13)
        riser(sheet, lane, y, "m2", "m3")
        wire(sheet, "m3", [(lane, y), (lane, height)])
        riser(sheet, lane, height, "m2", "m3")
        drop = at("tail", tail_pin, 0)[0]
        wire(sheet, "m2", [(lane, height), (drop, height)])
        riser(sheet, drop, height, "m2", "m3")
        wire(sheet, "m3", [(drop, height), (drop, top - 1.4)], width=0.4)
        riser(sheet, drop, top - 1.4, "m2", "m3")

    # start into the tail's cbias, round the bottom of both blocks
    x, y = at("restart", 132.565, 70.75)
    riser(sheet, x, y + 0.3, "m2", "m3")
    wire(sheet, "m3", [(x, y + 0.3), (x, BOTTOM + 1.5)])
    riser(sheet, x, BOTTOM + 1.5, "m2", "m3")
    wire(sheet, "m2", [(x, BOTTOM + 1.5), (25.0, BOTTOM + 1.5)])
    riser(sheet, 25.0, BOTTOM + 1.5, "m2", "m3")
    cbias_y = at("tail", 0, -1.15)[1]
    wire(sheet, "m3", [(25.0, BOTTOM + 1.5), (25.0, cbias_y)])
    riser(sheet, 25.0, cbias_y, "m2", "m3")
    sheet.box("m2", at("tail", 193.5, 0)[0], cbias_y - 0.25, 25.0, cbias_y + 0.25)

    # pd down the gap, along the bottom and up beside the detector to the
    # buffer, the divider and the test mux; the pin at the left edge
    pd_y = at("restart", 2.55, 81.6)[1]
    lane = -215.0
    riser(sheet, lane, pd_y, "m2", "m3")
    wire(sheet, "m3", [(lane, pd_y), (lane, BOTTOM + 4.0)])
    riser(sheet, lane, BOTTOM + 4.0, "m2", "m3")
    wire(sheet, "m2", [(LEFT, BOTTOM + 4.0), (71.5, BOTTOM + 4.0)])
    riser(sheet, 71.5, BOTTOM + 4.0, "m2", "m3")
    buffer_pd = at("buffer", 15.41, 5.16)
    wire(sheet, "m3", [(71.5, BOTTOM + 4.0), (71.5, buffer_pd[1])])
    for block, x, y in (("buffer", 15.41, 5.16), ("divider", 29.72, 3.92)):
        pin_x, pin_y = at(block, x, y)
        riser(sheet, 71.5, pin_y, "m2", "m3")
        sheet.box("m2", pin_x - 0.3, pin_y - 0.14, 71.5, pin_y + 0.14)
    pin_x, pin_y = at("test", 0, 8.0)
    riser(sheet, 71.5, pin_y, "m2", "m3")
    sheet.box("m2", 71.5, pin_y - 0.14, pin_x + 0.3, pin_y + 0.14)
    sheet.label("m2", "pd", LEFT + 0.3, BOTTOM + 4.0)


# ----------------------------------------------------------------------------
# Clocks: en, clk, div16 and divt
# ----------------------------------------------------------------------------
def clocks(sheet):
    # en: the tail's inverter input up on m5, then on m4 to the left edge
    # and to the buffer and the divider
    x, y = at("tail", 107.185, 75.315)
    riser(sheet, x, y, "m1", "m5")
    sheet.box("m5", x - 0.8, y, x + 0.8, -109.2)
    riser(sheet, x, -110.0, "m4", "m5")
    wire(sheet, "m4", [(LEFT, -110.0), (67.3, -110.0)], width=1.2)
    for block, pin_x, pin_y in (("buffer", 15.41, 5.86), ("divider", 29.72, 4.42)):
        px, py = at(block, pin_x, pin_y)
        riser(sheet, 67.3, py, "m2", "m4")
        sheet.box("m2", px - 0.3, py - 0.16, 67.3, py + 0.16)
    wire(sheet, "m4", [(67.3, -110.0), (67.3, at("buffer", 0, 5.86)[1])], width=0.6)
    sheet.label("m4", "en", LEFT + 0.3, -110.0)

    # clk: from the buffer down its left side to the divider, and on to the
    # right edge under the detector
    x, y = at("buffer", -15.41, 10.8)
    clk_x = 31.25
    sheet.box("m2", clk_x, y - 0.25, x + 0.3, y + 0.25)
    riser(sheet, clk_x, y, "m2", "m3")
    divider_x, divider_y = at("divider", 0, 4.42)
    wire(sheet, "m3", [(clk_x, y), (clk_x, -116.5)])
    riser(sheet, clk_x, divider_y, "m2", "m3")
    sheet.box("m2", clk_x, divider_y - 0.16, divider_x + 0.5, divider_y + 0.16)
    riser(sheet, clk_x, -116.5, "m2", "m3")
    wire(sheet, "m2", [(clk_x, -116.5), (RIGHT, -116.5)])
    sheet.label("m2", "clk", RIGHT - 0.3, -116.5)

    # div16 to the right edge over the test mux
    x, y = at("divider", 29.72, 5.66)
    sheet.box("m2", x - 0.3, y - 0.16, 72.75, y + 0.16)
    riser(sheet, 72.75, y, "m2", "m3")
    wire(sheet, "m3", [(72.75, y), (72.75, -121.0)])
    riser(sheet, 72.75, -121.0, "m2", "m3")
    wire(sheet, "m2", [(72.75, -121.0), (RIGHT, -121.0)])
    sheet.label("m2", "div16", RIGHT - 0.3, -121.0)

    # divt down to the test mux
    x, y = at("divider", 29.72, 6.36)
    sheet.box("m2", x - 0.3, y - 0.16, 70.3, y + 0.16)
    riser(sheet, 70.3, y, "m2", "m3")
    test_x, test_y = at("test", 0, 9.44)
    wire(sheet, "m3", [(70.3, y), (70.3, test_y)])
    riser(sheet, 70.3, test_y, "m2", "m3")
    sheet.box("m2", 70.3, test_y - 0.14, test_x + 0.3, test_y + 0.14)


# ----------------------------------------------------------------------------
# Test mode: det, ref, tm, tsel, ana and tclk
# ----------------------------------------------------------------------------
def test_mode(sheet):
    # det and ref down from the filter MIMs' top plates, both into the
    # test mux's left edge; the m3 keeps 1.34 um from the capm
    det_x, det_y = 84.5, at("test", 0, 38.12)[1]
    sheet.box("m4", det_x - 0.5, -116.6, det_x + 0.5, -112.5)
    sheet.stack(det_x - 0.5, -116.6, det_x + 0.5, -115.6, "m3", "m4")
    wire(sheet, "m3", [(det_x, -115.8), (det_x, det_y)])
    riser(sheet, det_x, det_y, "m2", "m3")
    sheet.box("m2", det_x, det_y - 0.5, at("test", 0, 0)[0] + 0.5, det_y + 0.5)

    ref_x, lane, ref_y = 131.5, 90.0, at("test", 0, 22.93)[1]
    sheet.box("m4", ref_x - 0.5, -116.6, ref_x + 0.5, -112.5)
    sheet.stack(ref_x - 0.5, -116.6, ref_x + 0.5, -115.6, "m3", "m4")
    wire(sheet, "m3", [(ref_x, -115.8), (ref_x, -119.5)])
    riser(sheet, ref_x, -119.5, "m2", "m3")
    wire(sheet, "m2", [(ref_x, -119.5), (lane, -119.5)])
    riser(sheet, lane, -119.5, "m2", "m3")
    wire(sheet, "m3", [(lane, -119.5), (lane, ref_y)])
    riser(sheet, lane, ref_y, "m2", "m3")
    sheet.box("m2", lane, ref_y - 0.5, at("test", 0, 0)[0] + 0.5, ref_y + 0.5)

    # tm and tsel from the right edge, under the test mux; the last legs
    # are narrow because the pins are 0.48 um apart
    for pin_y, lane, y in ((8.96, 97.0, -176.0), (8.48, 98.2, -178.0)):
        px, py = at("test", 0, pin_y)
        wire(sheet, "m2", [(RIGHT, y), (lane, y)])
        riser(sheet, lane, y, "m2", "m3")
        wire(sheet, "m3", [(lane, y), (lane, py)], width=0.4)
        riser(sheet, lane, py, "m2", "m3")
        sheet.box("m2", lane, py - 0.14, px + 0.3, py + 0.14)
    sheet.label("m2", "tm", RIGHT - 0.3, -176.0)
    sheet.label("m2", "tsel", RIGHT - 0.3, -178.0)

    # ana and tclk straight out to the right edge
    for name, y1, y2 in (("ana", 33.08 - 1.0, 33.08 + 1.0), ("tclk", 5.5, 7.5)):
        x, low = at("test", 46.95, y1)
        _, high = at("test", 46.95, y2)
        sheet.box("m3", x - 0.5, low, RIGHT, high)
        sheet.label("m3", name, RIGHT - 0.3, (low + high) / 2)


# ----------------------------------------------------------------------------
# Bank: code0 to code3 and vtune out to the left edge, iref beside them
# ----------------------------------------------------------------------------
def bank_controls(sheet):
    # each code taps its own m3 bus in the bank near the bus's lower end
    for bit in range(4):
        x, y = at("bank", 113.2 + 1.6 * bit, 1.1 + 1.2 * bit)
        lane = -100.0 - 1.2 * bit
        sheet.stack(x - 0.2, y - 0.2, x + 0.2, y + 0.2, "m3", "m4")
        wire(sheet, "m4", [(x, y), (x, lane), (LEFT, lane)], width=0.4)
        sheet.label("m4", f"code{bit}", LEFT + 0.3, lane)

    # vtune from the varactor's centre to the bank's right edge, down and
    # to the left edge
    x, y = at("bank", 139.51, 40.5)
    edge_x = at("bank", 156.55, 0)[0]
    sheet.stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3, "m3", "m4")
    wire(sheet, "m4", [(x, y), (edge_x, y), (edge_x, -107.0), (LEFT, -107.0)], width=0.5)
    sheet.label("m4", "vtune", LEFT + 0.3, -107.0)

    # iref from the tail's top pin to the left edge
    x, top = at("tail", 114.6, 142.61)
    wire(sheet, "m3", [(x, top - 0.5), (x, -103.0)], width=0.6)
    riser(sheet, x, -103.0, "m2", "m3")
    wire(sheet, "m2", [(x, -103.0), (LEFT, -103.0)], width=0.6)
    sheet.label("m2", "iref", LEFT + 0.3, -103.0)


# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
def supplies(sheet):
    # vss: the core's return on a wide m3 strap from under the core to the
    # left edge, the buffer tied to it over the tail node on m4, and the
    # blocks' substrate rings joined on m1 where they face each other
    sheet.box("m1", -5.0, -3.0, 14.5, -1.5)
    sheet.stack(-4.5, -2.9, 14.0, -1.6, "m1", "m3")
    sheet.box("m3", LEFT, -9.9, 14.0, -1.6)
    sheet.label("m3", "vss", LEFT + 0.3, -5.9)
    sheet.stack(12.0, -9.9, 14.0, -7.9, "m3", "m4")
    sheet.box("m4", 12.0, -9.9, 33.6, -7.9)
    sheet.stack(31.8, -9.9, 33.6, -7.9, "m3", "m4")
    buffer_vss = at("buffer", 0, 1.1)[1]
    sheet.box("m3", 31.8, buffer_vss - 1.0, 33.6, -7.9)
    sheet.box("m3", 31.8, buffer_vss - 1.0, 34.8, buffer_vss + 1.0)
    sheet.box("m1", 5.0, -16.4, 7.0, -1.5)                   # bank and core
    sheet.box("m1", -100.0, -120.3, -98.0, -97.7)            # bank and tail
    sheet.box("m1", at("restart", 0, 81.2)[0], -300.0, at("tail", -42.2, 0)[0], -298.0)
    sheet.box("m1", 14.4, -16.5, 34.8, -16.0)                # bank and buffer
    sheet.box("m1", 65.3, -74.5, 74.2, -73.5)                # buffer and detector
    sheet.box("m1", 140.0, -123.0, 142.0, -114.8)            # detector and test
    divider_vss = at("divider", 0, 3.3)[1]
    sheet.box("m3", 34.0, divider_vss - 1.0, 36.2, divider_vss + 1.0)
    sheet.box("m3", 34.0, divider_vss - 1.0, 35.0, buffer_vss + 1.0)
    x, y = at("restart", 66.0, 3.5)
    sheet.label("m3", "vss", x, y)

    # vdd: the restart's strap up the left edge, 10 um wide above the
    # restart, to an m4 strap over the tail, which the tail's filter plate
    # joins up through its ring; then down the gap beside the buffer to the
    # divider, the buffer, the detector and the test mux
    strap = (-116.6, -111.5)
    x, y = at("restart", 66.0, 1.0)
    strap_top = at("restart", -0.12, 0)[1]
    sheet.box("m3", x - 0.8, strap_top - 2.0, x + 0.8, strap_top + 1.5)
    sheet.box("m3", x - 0.8, strap_top + 1.0, x + 9.2, strap[1])
    sheet.stack(x - 0.8, strap[0], x + 9.2, strap[1], "m3", "m4")
    sheet.label("m3", "vdd", x, y)

    tail_x, plate_top = at("tail", 90.0, 141.14)
    sheet.box("m3", tail_x - 1.0, plate_top - 1.0, tail_x + 1.0, strap[1])
    sheet.stack(tail_x - 1.0, strap[0], tail_x + 1.0, strap[1], "m3", "m4")
    sheet.box("m4", x - 0.8, strap[0], 66.7, strap[1])

    # m5 doubles the strap from the pin to the tail, which draws most of
    # the current
    sheet.box("m5", x - 0.8, strap[0], tail_x + 1.0, strap[1])
    sheet.stack(x - 0.8, strap[0], x + 9.2, strap[1], "m4", "m5")
    sheet.stack(tail_x - 1.0, strap[0], tail_x + 1.0, strap[1], "m4", "m5")
    sheet.stack(66.1, strap[0], 66.7, strap[1], "m3", "m4")
    detector_x, detector_y = at("detector", -51.0, 67.59)
    test_x, test_y = at("test", 0, 3.3)
    sheet.box("m3", 66.1, test_y - 0.5, 66.7, detector_y + 0.5)
    sheet.box("m2", 66.1, detector_y - 0.5, detector_x + 0.5, detector_y + 0.5)
    riser(sheet, 66.4, detector_y, "m2", "m3")
    for block, strap_y in (("divider", 1.0), ("buffer", 3.6)):
        _, y = at(block, 0, strap_y)
        sheet.box("m3", 64.0, y - 0.8, 66.7, y + 0.8)
    sheet.stack(66.1, test_y - 0.5, 66.7, test_y + 0.5, "m3", "m4")
    sheet.box("m4", 66.1, test_y - 0.5, test_x + 2.0, test_y + 0.5)
    sheet.stack(test_x + 1.0, test_y - 0.5, test_x + 2.0, test_y + 0.5, "m3", "m4")


# ----------------------------------------------------------------------------
# Tank track resistance
# ----------------------------------------------------------------------------
# Extraction is capacitance only, so the tracks' squares are counted here
# along the current's path, pin to rail and rail to the bank, and written
# as the kit's m5 resistor between the coil and each pin. All of the coil's
# current is taken through both legs, which overstates the rail-to-bank
# leg by the core's share.
def track_squares():
    width_p = TANKP_X[1] - TANKP_X[0]
    width_n = TANKN_X[1] - TANKN_X[0]
    width_wide = TANKN_WIDE[1] - TANKN_WIDE[0]
    width_bus = TANKN_BUS[1] - TANKN_BUS[0]
    tankp = (TOP - RAIL_Y) / width_p + (RAIL_Y - BANK_TANKP_Y) / width_p
    bus_y = sum(TANKN_BUS) / 2
    tankn = ((TOP - RAIL_Y) / width_n + RAIL_Y / width_n + (0.0 - bus_y) / width_wide
             + (sum(TANKN_WIDE) / 2 + 2.01) / width_bus)
    return tankp, tankn


def tracks_netlist():
    tankp, tankn = track_squares()
    width = TANKP_X[1] - TANKP_X[0]
    lines = ["* " + "-" * 76,
             "* sullcvco_tracks.spice  -  tank track resistance, macro pins to coil",
             "* " + "-" * 76,
             "* Generated by layout/macro.py from the drawn tracks; do not edit.",
             f"* tankp {tankp:.2f} squares, tankn {tankn:.2f} squares of m5, about "
             f"{M5_SHEET * tankp:.3f} and {M5_SHEET * tankn:.3f} Ohm at the nominal sheet",
             ".subckt sullcvco_tracks tankp tankn coilp coiln",
             f"rtrackp tankp coilp sky130_fd_pr__res_generic_m5 w={width:g} l={width * tankp:.3f}",
             f"rtrackn tankn coiln sky130_fd_pr__res_generic_m5 w={width:g} l={width * tankn:.3f}",
             ".ends sullcvco_tracks"]
    return "\n".join(lines) + "\n"
