#------------------------------------------------------------------------------
# strongarm.py   StrongARM comparator layout, compact mirrored halves
#------------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/strongarm.py
# Coordinates are in um. The vertical axis of the cell is x = 0 and u is the
# distance from it. Both halves are drawn by the same code, the left one at
# x = -u with the names of DEVICES, the right one at x = u with their images
# under MIRROR. Nets that cross the axis are drawn in x.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import CONT, CONT_PITCH, STACK, VIA, VIA_ENCLOSURE, VIA_PITCH, Sheet, um, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "strongarm.gds")

#------------------------------------------------------------------------------
# Devices (spice/strongarm.spice)
#------------------------------------------------------------------------------
#  name         model   w(um)  l(um)  ng   drain     gate      source    bulk
DEVICES = {
    "xtail":   ("nmos",   8.0,  0.6,   4,  "tail",   "clk",    "avss",   "avss"),
    "xinp":    ("nmos",   4.0,  0.6,   2,  "left",   "inp",    "tail",   "avss"),
    "xthn":    ("nmos",   4.0,  0.6,   2,  "left",   "thn",    "tail",   "avss"),
    "xinn":    ("nmos",   4.0,  0.6,   2,  "right",  "inn",    "tail",   "avss"),
    "xthp":    ("nmos",   4.0,  0.6,   2,  "right",  "thp",    "tail",   "avss"),
    "xnleft":  ("nmos",   4.0,  0.6,   1,  "outm",   "outp",   "left",   "avss"),
    "xnright": ("nmos",   4.0,  0.6,   1,  "outp",   "outm",   "right",  "avss"),
    "xpleft":  ("pmos",   4.0,  0.5,   1,  "outm",   "outp",   "avdd",   "avdd"),
    "xpright": ("pmos",   4.0,  0.5,   1,  "outp",   "outm",   "avdd",   "avdd"),
    "xrleft":  ("pmos",   1.0,  0.5,   1,  "left",   "clk",    "avdd",   "avdd"),
    "xrright": ("pmos",   1.0,  0.5,   1,  "right",  "clk",    "avdd",   "avdd"),
    "xrom":    ("pmos",   1.0,  0.5,   1,  "outm",   "clk",    "avdd",   "avdd"),
    "xrop":    ("pmos",   1.0,  0.5,   1,  "outp",   "clk",    "avdd",   "avdd"),
    "xeq":     ("pmos",   0.5,  0.5,   1,  "outp",   "clk",    "outm",   "avdd"),
    "xbmp":    ("pmos",   4.0,  0.5,   1,  "set",    "outm",   "avdd",   "avdd"),
    "xbmn":    ("nmos",   4.0,  0.6,   1,  "set",    "outm",   "avss",   "avss"),
    "xbpp":    ("pmos",   4.0,  0.5,   1,  "reset",  "outp",   "avdd",   "avdd"),
    "xbpn":    ("nmos",   4.0,  0.6,   1,  "reset",  "outp",   "avss",   "avss"),
    "xsbp":    ("pmos",   1.0,  0.5,   1,  "setb",   "set",    "avdd",   "avdd"),
    "xsbn":    ("nmos",   2.0,  0.6,   1,  "setb",   "set",    "avss",   "avss"),
    "xrbp":    ("pmos",   1.0,  0.5,   1,  "resetb", "reset",  "avdd",   "avdd"),
    "xrbn":    ("nmos",   2.0,  0.6,   1,  "resetb", "reset",  "avss",   "avss"),
    "xhu":     ("pmos",   4.0,  0.5,   1,  "hold",   "setb",   "avdd",   "avdd"),
    "xhd":     ("nmos",   2.0,  0.6,   1,  "hold",   "reset",  "avss",   "avss"),
    "xhbu":    ("pmos",   4.0,  0.5,   1,  "holdb",  "resetb", "avdd",   "avdd"),
    "xhbd":    ("nmos",   2.0,  0.6,   1,  "holdb",  "set",    "avss",   "avss"),
    "xkp":     ("pmos",   1.0,  1.0,   1,  "hold",   "holdb",  "avdd",   "avdd"),
    "xkn":     ("nmos",   1.0,  0.6,   1,  "hold",   "holdb",  "avss",   "avss"),
    "xkbp":    ("pmos",   1.0,  0.5,   1,  "holdb",  "hold",   "avdd",   "avdd"),
    "xkbn":    ("nmos",   1.0,  1.0,   1,  "holdb",  "hold",   "avss",   "avss"),
    "xqp":     ("pmos",   4.0,  0.5,   1,  "q",      "holdb",  "avdd",   "avdd"),
    "xqn":     ("nmos",   2.0,  0.6,   1,  "q",      "holdb",  "avss",   "avss"),
    "xqbp":    ("pmos",   4.0,  0.5,   1,  "qb",     "hold",   "avdd",   "avdd"),
    "xqbn":    ("nmos",   2.0,  0.6,   1,  "qb",     "hold",   "avss",   "avss"),
}

#  name          w(um)  l(um)  top       bottom
CAPACITORS = {
    "xchold":   (3.0,   3.0,   "hold",   "avss"),
    "xcholdb":  (3.0,   3.0,   "holdb",  "avss"),
    "xcsetb":   (3.0,   3.0,   "setb",   "avss"),
    "xcresetb": (2.0,   2.0,   "resetb", "avss"),
    "xcqb":     (3.0,   3.0,   "qb",     "avss"),
}

# nets and devices of the left half and their images in the right half
MIRROR = {
    "left": "right", "outm": "outp", "set": "reset", "setb": "resetb", "hold": "holdb", "qb": "q",
    "xnleft": "xnright", "xpleft": "xpright", "xrleft": "xrright", "xrom": "xrop",
    "xbmn": "xbpn", "xbmp": "xbpp", "xsbn": "xrbn", "xsbp": "xrbp", "xhu": "xhbu", "xhd": "xhbd",
    "xkp": "xkbp", "xkn": "xkbn", "xqbp": "xqp", "xqbn": "xqn",
}
MIRROR.update({image: name for name, image in list(MIRROR.items())})

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------
# The input row has its gates below it and its drains above. The latch rows
# (NMOS under PMOS) and the hold rows (PMOS under NMOS) face each other
# across a gap, where their gates are contacted and their drains joined.
#  level             y(um)
GATE_TRACKS     = {"thn": 0.3, "thp": 0.9, "inn": 1.5, "inp": 2.1}
INPUT_BOTTOM    = 3.77
TAIL_STRAP      = 4.77
DRAIN_TRACKS    = {"left": 6.45, "right": 7.35}
DRAIN_SHIELDS   = (5.85, 7.95)
LOW_TIE         = 7.8
LATCH_N_TOP     = 13.2
LATCH_P_BOTTOM  = 15.8
MID_TIE         = 20.7
HOLD_P_TOP      = 26.2
HOLD_N_BOTTOM   = 28.14
TOP_TIE         = 30.95
TOP_EDGE        = 33.6
TIE             = 0.6

# In each gap a net that crosses the axis passes low and its image high,
# and the links from drains to the next gates run between them.
OUTM_CROSS, LATCH_LINK, OUTP_CROSS = 13.8, 14.5, 15.2
HOLD_CROSS, HOLD_LINK, HOLDB_CROSS = 26.57, 27.17, 27.77
SET_CROSS, RESET_CROSS = 20.7, 21.3

#  column          poly centre u(um)
LATCH           = 1.6                   # xnleft under xpleft
PRECHARGE       = 3.18                  # xrom under xrleft
BUFFER          = 4.76                  # xbmn under xbmp
SET_INVERTER    = 6.54                  # xsbn under xsbp
KEEPER          = 1.85                  # xkp under xkn
HOLD_DRIVER     = 3.78                  # xhu under xhd
OUTPUT_DRIVER   = 5.46                  # xqbp under xqbn

#  edge            u(um)
WELL            = 7.8
MID_TIE_END     = 7.5
PLATE_TAP       = 7.35                  # bottom plates down to the top tie
AVSS_SPINE      = 8.8                   # low tie up to the top tie
EDGE            = 9.28

# Input units from the axis outward, left edges in u. Each device has one
# unit in each half, so its centroid lies on the axis. Every drain faces a
# drain of the other net, and all eight cross both drain tracks, so left and
# right see alike surroundings.
TAIL_UNIT = 0.3
#  unit     edge u(um)  nearer stripe  farther stripe
INPUT_UNITS = [
    ("xinp",  2.96,     "tail",        "left"),
    ("xinn",  4.64,     "right",       "tail"),
    ("xthp",  6.32,     "tail",        "right"),
    ("xthn",  8.00,     "left",        "tail"),
]

# Capacitors above the hold rows, corners nearest the axis. Each top plate
# is brought out to an island over its net's strap.
#  name         u(um)  y(um)   strap
CAPACITOR_PLACES = {
    "xchold":   (3.9,  25.67,  "keeper"),
    "xcholdb":  (3.9,  25.67,  "keeper"),
    "xcsetb":   (2.6,  21.0,   "setb"),
    "xcresetb": (3.6,  21.5,   "setb"),
    "xcqb":     (1.5,  30.0,   "output"),
}
HALF_CAPACITORS = {-1: ("xchold", "xcsetb", "xcqb"), 1: ("xcholdb", "xcresetb")}

# Metal5 that joins the bottom plates of a half to its tap on the top tie
#  side   u1    y1     u2    y2
PLATE_STRAPS = [
    (-1,  2.0,  24.0,  6.2,  25.1),
    (1,   3.0,  24.0,  6.2,  25.1),
    (-1,  3.3,  29.0,  5.1,  29.6),
    (-1,  6.8,  29.0,  7.9,  TOP_TIE + TIE),
    (1,   6.8,  29.0,  7.9,  TOP_TIE + TIE),
]


#------------------------------------------------------------------------------
# Halves
#------------------------------------------------------------------------------
class Half:
    """One half of the cell, drawn in u with the left half's names."""

    def __init__(self, sheet, sign, rename=True):
        self.sheet, self.sign, self.rename = sheet, sign, rename

    def x(self, u):
        return self.sign * u

    def net(self, net):
        return MIRROR.get(net, net) if self.rename and self.sign > 0 else net

    def name(self, name):
        return MIRROR.get(name, name) if self.rename and self.sign > 0 else name

    def wire(self, layer, net, u1, y1, u2, y2):
        self.sheet.wire(layer, self.net(net), self.x(u1), y1, self.x(u2), y2)

    def draw(self, layer, u1, y1, u2, y2):
        self.sheet.draw(layer, self.x(u1), y1, self.x(u2), y2)

    def pad(self, layer, net, u, y):
        """A square for a via, the least that meets the layer's area rule."""
        size = 0.3 if layer == "M1" else 0.38
        self.wire(layer, net, u - size / 2, y - size / 2, u + size / 2, y + size / 2)

    def place(self, cell, u, y):
        rotation = db.Trans.R0 if self.sign > 0 else db.Trans.M90
        self.sheet.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, um(self.x(u)), um(y))))

    def mos(self, name, u0, y0, units=1):
        """A device, or one of its units, with the corner of its active area
        nearest the axis at (u0, y0)."""
        model, width, length, fingers, *_ = DEVICES[self.name(name)]
        width, fingers = width / units, fingers // units
        cell = self.sheet.pcell("nmosHV" if model == "nmos" else "pmosHV",
                                w=f"{width:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
        self.place(cell, u0, y0)
        stripes = [u0 + (left + right) / 2 for left, _, right, _ in self.sheet.extent(cell, "M1")]
        polys = [(u0 + left, u0 + right) for left, _, right, _ in self.sheet.extent(cell, "GatPoly")]
        return Mos(stripes, polys, y0, y0 + width / fingers)


class Mos:
    def __init__(self, stripes, polys, bottom, top):
        self.stripes, self.polys, self.bottom, self.top = stripes, polys, bottom, top
        self.near, self.far = stripes[0], stripes[-1]


def stripe(half, net, u, y1, y2):
    half.wire("M1", net, u - 0.08, min(y1, y2), u + 0.08, max(y1, y2))


def riser(half, layer, net, u, y1, y2):
    half.wire(layer, net, u - 0.15, min(y1, y2) - 0.15, u + 0.15, max(y1, y2) + 0.15)


def contact(half, net, u, y):
    """A poly contact at (u, y) with its Metal1 pad."""
    half.draw("Cont", u - CONT / 2, y - CONT / 2, u + CONT / 2, y + CONT / 2)
    half.pad("M1", net, u, y)


def gate_bar(half, net, mos, end):
    """Poly bar beyond one end of a device, contacted on every finger.
    Returns the height of the contacts."""
    left, right = mos.polys[0][0], mos.polys[-1][1]
    y1, y2 = (mos.top + 0.12, mos.top + 0.62) if end == "top" else (mos.bottom - 0.62, mos.bottom - 0.12)
    middle = (y1 + y2) / 2
    half.draw("GatPoly", left, y1, right, y2)
    for poly_left, poly_right in mos.polys:
        contact(half, net, (poly_left + poly_right) / 2, middle)
    if len(mos.polys) > 1:
        half.wire("M1", net, left, middle - 0.15, right, middle + 0.15)
    return middle


def stack(half, net, u, y, layers):
    for layer in layers:
        half.pad(layer, net, u, y)


#------------------------------------------------------------------------------
# Columns
#------------------------------------------------------------------------------
def column(half, lower, upper, centre, lower_top, upper_bottom, near):
    """Two devices on one poly centre, facing each other across a gap, their
    drains joined by a Metal1 strap over it. near is the terminal of both on
    the side of the axis. Returns both devices and the strap's centre."""
    devices = []
    for name, is_lower in ((lower, True), (upper, False)):
        _, width, length, *_ = DEVICES[half.name(name)]
        u0 = centre - 0.34 - length / 2
        devices.append(half.mos(name, u0, lower_top - width if is_lower else upper_bottom))
    low, high = devices

    side = "near" if near == "drain" else "far"
    drains = [getattr(low, side), getattr(high, side)]
    half.wire("M1", DEVICES[lower][4], min(drains) - 0.08, low.bottom, max(drains) + 0.08, high.top)
    return low, high, (min(drains) + max(drains)) / 2


def shared_gate(half, low, high):
    """One poly strip for both gates of a column, as wide as the shorter."""
    left = max(low.polys[0][0], high.polys[0][0])
    right = min(low.polys[0][1], high.polys[0][1])
    half.draw("GatPoly", left, low.top + 0.1, right, high.bottom - 0.1)


def source(half, net, mos, near, y):
    """Source stripe run on to a tie at height y."""
    u = mos.near if near == "source" else mos.far
    stripe(half, net, u, mos.bottom if y < mos.bottom else mos.top, y)


#------------------------------------------------------------------------------
# Vias, implants and shorts
#------------------------------------------------------------------------------
GRID = 0.005                            # drawing grid, um


def join(sheet):
    """Vias wherever two wires of one net overlap on neighbouring layers.
    Sheet.join() centres its vias in the overlap, which leaves them off the
    5 nm grid where the overlap is an odd number of steps wider than the via
    array, so here they are centred and then snapped down to the grid."""
    room, size, pitch, grid = um(VIA + 2 * VIA_ENCLOSURE), um(VIA), um(VIA_PITCH), um(GRID)
    for lower, via, upper in STACK:
        bottoms = [wire for wire in sheet.wires if wire[0] == lower]
        tops = [wire for wire in sheet.wires if wire[0] == upper]
        placed = []
        for _, net, first in bottoms:
            for _, other_net, second in tops:
                overlap = first & second
                if net != other_net or overlap.empty() or min(overlap.width(), overlap.height()) < room:
                    continue
                inner = overlap.enlarged(-um(VIA_ENCLOSURE), -um(VIA_ENCLOSURE))
                columns = 1 + (inner.width() - size) // pitch
                rows = 1 + (inner.height() - size) // pitch
                x0 = inner.left + (inner.width() - (columns - 1) * pitch - size) // 2 // grid * grid
                y0 = inner.bottom + (inner.height() - (rows - 1) * pitch - size) // 2 // grid * grid
                for column in range(columns):
                    for row in range(rows):
                        x, y = x0 + column * pitch, y0 + row * pitch
                        box = db.Box(x, y, x + size, y + size)
                        if not any(box.enlarged(um(0.29), um(0.29)).overlaps(other) for other in placed):
                            placed.append(box)
                            sheet.cell.shapes(sheet.layer(via)).insert(box)


def fill_implant(sheet):
    """pSD over the gaps narrower than pSD.b that neighbouring PMOS leave."""
    layer = sheet.layer("pSD")
    drawn = db.Region(sheet.cell.begin_shapes_rec(layer)).merged()
    closed = drawn.sized(um(0.16), um(0.16), 5).sized(-um(0.16), -um(0.16), 5)
    sheet.cell.shapes(layer).insert(closed - drawn)


def check(sheet):
    """Wires of different nets must not touch. Spacing is left to DRC, since
    Sheet.check() flags the 0.21 um that a gate pad keeps from a drain strap.
    KLayout ends with status 0 on sys.exit, so failures raise instead."""
    found = []
    for index, (layer, net, shape) in enumerate(sheet.wires):
        for other_layer, other_net, other in sheet.wires[index + 1:]:
            if other_layer == layer and other_net != net and shape.touches(other):
                found.append(f"{layer} {net} {shape} against {other_net} {other}")
    if found:
        print("\n".join(found[:40]))
        raise RuntimeError(f"{sheet.name}: {len(found)} wires of different nets touch")


#------------------------------------------------------------------------------
# Ties and capacitors
#------------------------------------------------------------------------------
def tie(sheet, net, kind, x1, x2, y):
    sheet.draw("Activ", x1, y, x2, y + TIE)
    if kind == "p":
        sheet.draw("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + TIE + 0.03)
    columns = int((x2 - x1 - 0.14 - CONT) // CONT_PITCH) + 1
    x0 = (x1 + x2) / 2 - ((columns - 1) * CONT_PITCH + CONT) / 2
    for index in range(columns):
        sheet.draw("Cont", x0 + index * CONT_PITCH, y + 0.22, x0 + index * CONT_PITCH + CONT, y + 0.38)
    sheet.wire("M1", net, x1, y, x2, y + TIE)


def capacitor(half, name, u, y, island):
    """cap_cmim with its corner nearest the axis at (u, y), its top plate
    brought out on a TopMetal1 tab to a Metal5 island level with its centre.
    half keeps the names it is given."""
    width, length, top_net, bottom_net = CAPACITORS[name]
    half.place(half.sheet.pcell("cmim", w=f"{width}u", l=f"{length}u"), u, y)
    half.wire("M5", bottom_net, u - 0.6, y - 0.6, u + width + 0.6, y + length + 0.6)

    # The tab runs over the whole top plate, since a 2 um plate is narrower
    # than TopMetal1 may be.
    middle = y + length / 2
    if island < u:
        low, high = island - 0.82, u + width - 0.24
    else:
        low, high = u + 0.24, island + 0.82
    half.draw("TM1", low, middle - 0.82, high, middle + 0.82)
    half.draw("TV1", island - 0.21, middle - 0.21, island + 0.21, middle + 0.21)
    half.wire("M5", top_net, island - 0.5, middle - 0.5, island + 0.5, middle + 0.5)
    half.pad("M4", top_net, island, middle)


#------------------------------------------------------------------------------
# Input row
#------------------------------------------------------------------------------
def input_half(half):
    """Tail and input units of one half, whose nets are those of the other."""
    stub_top = max(DRAIN_TRACKS.values()) + 0.15

    # tail unit by the axis
    tail = half.mos("xtail", TAIL_UNIT, INPUT_BOTTOM, units=2)
    gate_bar(half, "clk", tail, "bottom")
    for u in tail.stripes[0::2]:
        stripe(half, "avss", u, tail.top, LOW_TIE + 0.3)
        half.pad("M1", "avss", u, DRAIN_SHIELDS[0])
    half.pad("M1", "tail", tail.stripes[1], TAIL_STRAP)

    # input units
    for name, u0, near, far in INPUT_UNITS:
        unit = half.mos(name, u0, INPUT_BOTTOM, units=2)
        gate = DEVICES[name][5]
        middle = gate_bar(half, gate, unit, "bottom")
        centre = sum(unit.polys[0]) / 2
        half.wire("M1", gate, centre - 0.1, GATE_TRACKS[gate], centre + 0.1, middle)
        half.pad("M1", gate, centre, GATE_TRACKS[gate])
        for u, net in ((unit.near, near), (unit.far, far)):
            if net == "tail":
                half.pad("M1", "tail", u, TAIL_STRAP)
            else:
                stripe(half, net, u, unit.top, stub_top)
                half.pad("M1", net, u, DRAIN_TRACKS[net])


def input_row(sheet):
    for sign in (-1, 1):
        input_half(Half(sheet, sign, rename=False))

    # gate tracks
    for name, u0, *_ in INPUT_UNITS:
        gate = DEVICES[name][5]
        reach = u0 + 0.64 + 0.15
        sheet.wire("M2", gate, -reach, GATE_TRACKS[gate] - 0.15, reach, GATE_TRACKS[gate] + 0.15)

    # tail strap, shielded drain tracks, clk
    reach = INPUT_UNITS[-1][1] + 1.28
    sheet.wire("M2", "tail", -reach, TAIL_STRAP - 0.15, reach, TAIL_STRAP + 0.15)
    for net, y in list(DRAIN_TRACKS.items()) + [("avss", y) for y in DRAIN_SHIELDS]:
        sheet.wire("M2", net, -EDGE, y - 0.15, EDGE, y + 0.15)
    gate_y = INPUT_BOTTOM - 0.37
    sheet.wire("M2", "clk", -TAIL_UNIT - 1.92, gate_y - 0.15, TAIL_UNIT + 1.92, gate_y + 0.15)


#------------------------------------------------------------------------------
# Latch rows
#------------------------------------------------------------------------------
def latch_half(half):
    """Latch pair, precharge, output buffer and set inverter of one half.
    Returns the centres of the outm, set and setb straps."""
    straps = {}

    # latch pair, sources toward the axis
    low, high, straps["outm"] = column(half, "xnleft", "xpleft", LATCH, LATCH_N_TOP, LATCH_P_BOTTOM, "source")
    shared_gate(half, low, high)
    source(half, "avdd", high, "source", MID_TIE + 0.3)
    stack(half, "left", low.near, low.bottom + 0.3, ("M1", "M2"))
    latch_n, latch_p = low, high

    # buffer and set inverter
    inverters = (("xbmn", "xbmp", BUFFER, "set"), ("xsbn", "xsbp", SET_INVERTER, "setb"))
    for lower, upper, centre, net in inverters:
        low, high, straps[net] = column(half, lower, upper, centre, LATCH_N_TOP, LATCH_P_BOTTOM, "source")
        shared_gate(half, low, high)
        source(half, "avss", low, "source", LOW_TIE + 0.3)
        source(half, "avdd", high, "source", MID_TIE + 0.3)
        contact(half, DEVICES[lower][5], centre, LATCH_LINK)

    # drains to next gates
    half.wire("M1", "outm", straps["outm"], LATCH_LINK - 0.1, BUFFER, LATCH_LINK + 0.1)
    half.wire("M1", "set", straps["set"], LATCH_LINK - 0.1, SET_INVERTER, LATCH_LINK + 0.1)

    # precharge, xrom under xrleft
    rom = half.mos("xrom", PRECHARGE - 0.59, LATCH_P_BOTTOM)
    rleft = half.mos("xrleft", PRECHARGE - 0.59, rom.top + 0.74)
    half.draw("GatPoly", rom.polys[0][0], rom.top + 0.1, rom.polys[0][1], rleft.bottom - 0.1)
    contact(half, "clk", PRECHARGE, rom.top + 0.37)
    stripe(half, "avdd", rom.far, rom.bottom, MID_TIE + 0.3)
    half.wire("M1", "outm", latch_p.far, rom.top - 0.3, rom.near, rom.top - 0.1)

    # outm to xeq
    hop = LATCH_P_BOTTOM + 0.25
    stack(half, "outm", latch_p.far, hop, ("M1", "M2"))
    half.wire("M2", "outm", 0.44 - 0.15, hop - 0.15, latch_p.far + 0.15, hop + 0.15)
    half.pad("M1", "outm", 0.44, hop)

    # left up to xnleft and xrleft
    left_y = (rleft.bottom + rleft.top) / 2
    riser(half, "M3", "left", latch_n.near, min(DRAIN_TRACKS.values()), left_y)
    half.wire("M2", "left", latch_n.near - 0.15, left_y - 0.15, rleft.near + 0.15, left_y + 0.15)
    half.pad("M1", "left", rleft.near, left_y)

    # set and setb risers
    crossing = SET_CROSS if half.sign < 0 else RESET_CROSS
    for net, top in (("set", crossing), ("setb", HOLD_CROSS)):
        stack(half, net, straps[net], OUTP_CROSS, ("M1", "M2"))
        riser(half, "M3", net, straps[net], OUTP_CROSS, top)
    return straps


def axis(sheet):
    """xeq astride the axis, and clk from the tail gates up to the precharge."""
    half = Half(sheet, 1)
    eq = half.mos("xeq", -0.59, LATCH_P_BOTTOM)
    middle = gate_bar(half, "clk", eq, "top")
    clk_y = LATCH_P_BOTTOM + 1.0 + 0.37
    riser(half, "M2", "clk", 0.0, middle, clk_y)
    sheet.wire("M2", "clk", -PRECHARGE - 0.15, clk_y - 0.15, PRECHARGE + 0.15, clk_y + 0.15)
    riser(half, "M3", "clk", 0.0, 0.15, clk_y)


def latch_crossings(sheet, straps):
    """outm and outp each from its drain strap to the far latch gate."""
    for net, y, sign in (("outm", OUTM_CROSS, -1), ("outp", OUTP_CROSS, 1)):
        strap = straps[sign]["outm"]
        Half(sheet, sign).pad("M1", "outm", strap, y)
        contact(Half(sheet, -sign), "outp", LATCH, y)
        sheet.wire("M2", net, sign * (strap + 0.15), y - 0.15, -sign * (LATCH + 0.15), y + 0.15)


#------------------------------------------------------------------------------
# Hold rows
#------------------------------------------------------------------------------
def hold_half(half, setb):
    """Keeper, hold drivers and output driver of one half. setb is the
    centre of its riser. Returns the centres of the keeper's drain strap and
    the output driver's."""

    # keeper, sources toward the axis
    low, high, keeper = column(half, "xkp", "xkn", KEEPER, HOLD_P_TOP, HOLD_N_BOTTOM, "source")
    shared_gate(half, low, high)
    source(half, "avdd", low, "source", MID_TIE + 0.3)
    source(half, "avss", high, "source", TOP_TIE + 0.3)

    # hold drivers on separate gates
    low, high, _ = column(half, "xhu", "xhd", HOLD_DRIVER, HOLD_P_TOP, HOLD_N_BOTTOM, "drain")
    gate_bar(half, "setb", low, "top")
    gate_bar(half, "reset", high, "bottom")
    source(half, "avdd", low, "drain", MID_TIE + 0.3)
    source(half, "avss", high, "drain", TOP_TIE + 0.3)

    # output driver and qb
    low, high, output = column(half, "xqbp", "xqbn", OUTPUT_DRIVER, HOLD_P_TOP, HOLD_N_BOTTOM, "source")
    shared_gate(half, low, high)
    source(half, "avdd", low, "source", MID_TIE + 0.3)
    source(half, "avss", high, "source", TOP_TIE + 0.3)
    contact(half, "hold", OUTPUT_DRIVER, HOLD_LINK)
    stack(half, "qb", output, HOLDB_CROSS, ("M1", "M2"))
    riser(half, "M3", "qb", output, HOLDB_CROSS, TOP_EDGE - 0.15)

    # hold link, setb to xhu
    half.wire("M1", "hold", keeper, HOLD_LINK - 0.1, OUTPUT_DRIVER, HOLD_LINK + 0.1)
    half.wire("M2", "setb", HOLD_DRIVER - 0.15, HOLD_CROSS - 0.15, setb + 0.15, HOLD_CROSS + 0.15)
    return keeper, output


def hold_crossings(sheet, keepers, straps):
    """hold and holdb each from its keeper's drain to the far keeper gate,
    and set and reset over the middle tie to the far hold driver."""
    for net, y, sign in (("hold", HOLD_CROSS, -1), ("holdb", HOLDB_CROSS, 1)):
        Half(sheet, sign).pad("M1", "hold", keepers[sign], y)
        contact(Half(sheet, -sign), "holdb", KEEPER, y)
        sheet.wire("M2", net, sign * (keepers[sign] + 0.15), y - 0.15, -sign * (KEEPER + 0.15), y + 0.15)

    for net, y, sign in (("set", SET_CROSS, -1), ("reset", RESET_CROSS, 1)):
        strap = straps[sign]["set"]
        sheet.wire("M4", net, sign * (strap + 0.15), y - 0.15, -sign * (HOLD_DRIVER + 0.15), y + 0.15)
        far = Half(sheet, -sign)
        riser(far, "M3", "reset", HOLD_DRIVER, y, HOLDB_CROSS)
        far.pad("M2", "reset", HOLD_DRIVER, HOLDB_CROSS)


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------
def draw(layout):
    sheet = Sheet(layout, "strongarm")
    input_row(sheet)

    # halves, then the crossings
    straps, keepers, outputs = {}, {}, {}
    for sign in (-1, 1):
        half = Half(sheet, sign)
        straps[sign] = latch_half(half)
        keepers[sign], outputs[sign] = hold_half(half, straps[sign]["setb"])
    axis(sheet)
    latch_crossings(sheet, straps)
    hold_crossings(sheet, keepers, straps)

    # ties, well and avss spines
    tie(sheet, "avss", "p", -EDGE, EDGE, LOW_TIE)
    tie(sheet, "avdd", "n", -MID_TIE_END, MID_TIE_END, MID_TIE)
    tie(sheet, "avss", "p", -EDGE, EDGE, TOP_TIE)
    sheet.draw("NWell", -WELL, LATCH_P_BOTTOM - 0.62, WELL, HOLD_P_TOP + 0.62)
    for sign in (-1, 1):
        half = Half(sheet, sign)
        riser(half, "M3", "avss", AVSS_SPINE, LOW_TIE + 0.15, TOP_TIE + 0.45)
        for y in (LOW_TIE + 0.3, TOP_TIE + 0.3):
            stack(half, "avss", AVSS_SPINE, y, ("M1", "M2"))

    # capacitors
    for sign in (-1, 1):
        half = Half(sheet, sign, rename=False)
        islands = {"keeper": keepers[sign], "setb": straps[sign]["setb"], "output": outputs[sign]}
        for name in HALF_CAPACITORS[sign]:
            u, y, strap = CAPACITOR_PLACES[name]
            capacitor(half, name, u, y, islands[strap])
        stack(Half(sheet, sign), "hold", keepers[sign], HOLD_LINK, ("M1", "M2", "M3"))
        stack(half, "avss", PLATE_TAP, TOP_TIE + 0.3, ("M1", "M2", "M3", "M4"))
    for sign, *place in PLATE_STRAPS:
        Half(sheet, sign).wire("M5", "avss", *place)

    check(sheet)
    join(sheet)
    sheet.fill_oxide()
    fill_implant(sheet)

    # ports
    for net, y in GATE_TRACKS.items():
        sheet.port("M2", net, 0.0, y)
    sheet.port("M3", "clk", 0.0, 0.15)
    sheet.port("M3", "qb", -outputs[-1], TOP_EDGE - 0.15)
    sheet.port("M3", "q", outputs[1], TOP_EDGE - 0.15)
    sheet.port("M1", "avdd", 0.0, MID_TIE + 0.3)
    sheet.port("M1", "avss", 0.0, LOW_TIE + 0.3)
    return sheet.cell


if __name__ == "__main__":
    write(draw, OUTPUT)
