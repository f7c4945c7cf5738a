#------------------------------------------------------------------------------
# bias.py   bias generator layout, interdigitated mirror rows
#------------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py
# Coordinates are in um. Devices sit in rows, each with a channel of Metal4
# tracks above it. Nets that leave a row run on Metal3 lanes between the rows
# and the capacitor column. Every wire is drawn from the nets in the tables,
# so a change of net or width there redraws its own wiring.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import CHANNEL_GAP, PITCH, WIRE, Sheet, channel, device_row, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "bias.gds")

#------------------------------------------------------------------------------
# Devices (spice/bias.spice)
#------------------------------------------------------------------------------
#  name          model   w(um)  l(um)  ng   drain     gate      source    bulk
DEVICES = {
    "xrefin":   ("nmos",  10.0,  0.5,   1,  "ibias",  "vcmi",   "nref",   "avss"),
    "xreftl":   ("nmos",  16.0,  1.0,   2,  "nref",   "ibias",  "avss",   "avss"),
    "xpsnkt":   ("nmos",  64.0,  1.0,   8,  "psnk",   "ntail",  "avss",   "avss"),
    "xpsnki":   ("nmos",  40.0,  0.5,   4,  "pbias",  "vcmi",   "psnk",   "avss"),
    "xprefc":   ("pmos",  32.0,  0.5,   4,  "pbias",  "pcas1",  "prefs",  "avdd"),
    "xprefb":   ("pmos",  64.0,  1.0,   8,  "prefs",  "pbias",  "avdd",   "avdd"),
    "xvsrcb":   ("pmos",  16.0,  1.0,   2,  "vsrc",   "pbias",  "avdd",   "avdd"),
    "xvsrcc":   ("pmos",   8.0,  0.5,   1,  "vcmi",   "pcas1",  "vsrc",   "avdd"),
    "xvdiode":  ("nmos",   1.6,  1.0,   1,  "vcmi",   "vcmi",   "avss",   "avss"),
    "xn1srcb":  ("pmos",  16.0,  1.0,   2,  "n1src",  "pbias",  "avdd",   "avdd"),
    "xn1srcc":  ("pmos",   8.0,  0.5,   1,  "ncas1",  "pcas1",  "n1src",  "avdd"),
    "xn1bot":   ("nmos",   1.6,  1.0,   1,  "n1mid",  "n1mid",  "avss",   "avss"),
    "xn2srcb":  ("pmos",  16.0,  1.0,   2,  "n2src",  "pbias",  "avdd",   "avdd"),
    "xn2srcc":  ("pmos",   8.0,  0.5,   1,  "ncas2",  "pcas1",  "n2src",  "avdd"),
    "xn2top":   ("nmos",   4.0,  0.5,   1,  "n2dio",  "n2dio",  "n2mid",  "avss"),
    "xn2fol":   ("nmos",  40.0,  0.5,   4,  "avdd",   "ncas1",  "n2mid",  "avss"),
    "xn2sink":  ("nmos",  32.0,  1.0,   4,  "n2mid",  "ntail",  "avss",   "avss"),
    "xp1snkt":  ("nmos",  16.0,  1.0,   2,  "p1snk",  "ntail",  "avss",   "avss"),
    "xp1snki":  ("nmos",  10.0,  0.5,   1,  "pcas1",  "vcmi",   "p1snk",  "avss"),
    "xp1dio":   ("pmos",   1.0,  0.5,   1,  "pcas1",  "pcas1",  "avdd",   "avdd"),
    "xp2srcb":  ("pmos",  32.0,  1.0,   4,  "p2mid",  "pbias",  "avdd",   "avdd"),
    "xp2fol":   ("pmos",  16.0,  0.5,   2,  "avss",   "pcas1",  "p2mid",  "avdd"),
    "xp2top":   ("pmos",  16.0,  2.0,   2,  "p2dio",  "p2dio",  "p2mid",  "p2mid"),
    "xp2snkt":  ("nmos",  16.0,  1.0,   2,  "p2snk",  "ntail",  "avss",   "avss"),
    "xp2snki":  ("nmos",  10.0,  0.5,   1,  "pcas2",  "vcmi",   "p2snk",  "avss"),
    "xsupull":  ("pmos",   2.0, 20.0,   1,  "start",  "avss",   "suen",   "avdd"),
    "xsusense": ("nmos",   2.0,  1.0,   1,  "start",  "vcmi",   "avss",   "avss"),
    "xsukickb": ("nmos",   1.0,  1.0,   1,  "pbias",  "start",  "avss",   "avss"),
    "xsukickc": ("nmos",   1.0,  1.0,   1,  "pcas1",  "start",  "avss",   "avss"),
    "xsuen":    ("pmos",   2.0,  0.5,   1,  "suen",   "pd",     "avdd",   "avdd"),
    "xpdinvp":  ("pmos",   1.0,  0.5,   1,  "pdb",    "pd",     "avdd",   "avdd"),
    "xpdinvn":  ("nmos",   1.0,  0.6,   1,  "pdb",    "pd",     "avss",   "avss"),
    "xpdibias": ("nmos",   2.0,  0.6,   1,  "ibias",  "pd",     "avss",   "avss"),
    "xpdntail": ("nmos",   1.0,  0.6,   1,  "ntail",  "pd",     "avss",   "avss"),
    "xpdncas1": ("nmos",   1.0,  0.6,   1,  "ncas1",  "pd",     "avss",   "avss"),
    "xpdncas2": ("nmos",   1.0,  0.6,   1,  "ncas2",  "pd",     "avss",   "avss"),
    "xpdvcmi":  ("nmos",   1.0,  0.6,   1,  "vcmi",   "pd",     "avss",   "avss"),
    "xpdstart": ("nmos",   1.0,  0.6,   1,  "start",  "pd",     "avss",   "avss"),
    "xpdpbias": ("pmos",   1.0,  0.5,   1,  "pbias",  "pdb",    "avdd",   "avdd"),
    "xpdpcas1": ("pmos",   1.0,  0.5,   1,  "pcas1",  "pdb",    "avdd",   "avdd"),
    "xpdpcas2": ("pmos",   1.0,  0.5,   1,  "pcas2",  "pdb",    "avdd",   "avdd"),
}

# rppd, drawn straight along x, first net at the left head
#  name          w(um)  l(um)  left      right
RESISTORS = {
    "xn1shift": (0.5,   32.0,  "ncas1",  "n1mid"),
    "xp2shift": (0.5,   27.0,  "p2dio",  "pcas2"),
    "xrfilt":   (0.5,   20.0,  "ibias",  "ntail"),
    "xn2shift": (0.5,   11.0,  "ncas2",  "n2dio"),
}

# cap_cmim, stacked in one column
#  name          w(um)  l(um)  top       bottom
CAPACITORS = {
    "xcfilt":   (20.0,  20.0,  "ntail",  "avss"),
    "xcvcmi":   (20.0,  20.0,  "vcmi",   "avss"),
    "xcncas1":  (10.0,  10.0,  "ncas1",  "avss"),
    "xcncas2":  (10.0,  10.0,  "ncas2",  "avss"),
    "xcpcas2":  (10.0,  10.0,  "pcas2",  "avdd"),
    "xcpcas1":  (10.0,  10.0,  "pcas1",  "avdd"),
    "xcpbias":  (10.0,  10.0,  "pbias",  "avdd"),
}

#------------------------------------------------------------------------------
# Rows, bottom to top
#------------------------------------------------------------------------------
# The two mirror rows hold ng = 2 units, interdigitated about the reference
# unit in the middle, and every unit in one orientation.
ROWS = [
    ("resistors", ["xn1shift", "xp2shift", "xrfilt", "xn2shift"]),
    ("ntail",     ["xpsnkt", "xn2sink", "xp1snkt", "xpsnkt", "xreftl",
                   "xpsnkt", "xp2snkt", "xn2sink", "xpsnkt"]),
    ("ncascode",  ["xrefin", "xpsnki", "xp1snki", "xp2snki", "xn2fol", "xn2top"]),
    ("nsmall",    ["xvdiode", "xn1bot", "xsusense", "xsukickb", "xsukickc", "xpdinvn",
                   "xpdibias", "xpdntail", "xpdncas1", "xpdncas2", "xpdvcmi", "xpdstart"]),
    ("psmall",    ["xp1dio", "xsuen", "xpdinvp", "xpdpbias", "xpdpcas1", "xpdpcas2", "xsupull"]),
    ("pcascode",  ["xprefc", "xvsrcc", "xn1srcc", "xn2srcc", "xp2fol", "xp2top"]),
    ("pbias",     ["xprefb", "xp2srcb", "xvsrcb", "xprefb", "xn1srcb",
                   "xprefb", "xn2srcb", "xp2srcb", "xprefb"]),
]
MATCHED = {"ntail", "pbias"}

# ports, bias lines on the top edge, the rest on the bottom edge
TOP_PORTS = ["ntail", "ncas1", "ncas2", "pcas2", "pcas1", "pbias", "vcmi"]
BOTTOM_PORTS = ["ibias", "pd", "avdd", "avss"]

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
def resistor(sheet, name, x, y):
    """A straight rppd along x from x, with a Metal2 pad on each head."""
    width, length, left_net, right_net = RESISTORS[name]
    cell = sheet.pcell("rppd", w=f"{width}u", l=f"{length}u", b="0")
    # turned by 90 degrees, the body runs from x to x + length
    trans = sheet.place(cell, x + length, y, db.Trans.R90)
    heads = sheet.extent(cell, "M1", trans)
    stubs = []
    for (x1, y1, x2, y2), net in zip(heads, (left_net, right_net)):
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        sheet.via("V1", middle_x, middle_y)
        sheet.wire("M2", net, middle_x - 0.25, middle_y - 0.3, middle_x + 0.25, middle_y + 0.3)
        stubs.append((middle_x, middle_y - 0.3, net))
    return stubs


#------------------------------------------------------------------------------
# Rows and channels
#------------------------------------------------------------------------------
def resistor_row(sheet, names, y):
    stubs = []
    for index, name in enumerate(names):
        stubs += resistor(sheet, name, 0.6 + PITCH * index, y + 1.6 * index)
    return stubs, y + 1.6 * len(names)


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------
def draw(layout):
    sheet = Sheet(layout, "bias")

    # rows and their channels
    channels = []                       # (tracks, stubs)
    y = 0.0
    for kind, names in ROWS:
        if kind == "resistors":
            stubs, top = resistor_row(sheet, names, y + 0.8)
        else:
            stubs, top = device_row(sheet, DEVICES, names, y, kind in MATCHED)
        tracks, y = channel(stubs, top + CHANNEL_GAP)
        channels.append((tracks, stubs))
        y += CHANNEL_GAP + 0.8
    rows_right = max(shape.right for _, _, shape in sheet.wires) / 1000

    # lanes for nets that leave their row, internal nets nearest the rows
    count = {}
    for tracks, _ in channels:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    ports = BOTTOM_PORTS + TOP_PORTS[::-1]
    internal = sorted(net for net, rows in count.items() if rows > 1 and net not in ports)
    lanes = {net: rows_right + 1.2 + PITCH * index for index, net in enumerate(internal + ports)}
    reach = {net: [] for net in lanes}

    # stubs and tracks
    for tracks, stubs in channels:
        for x, bottom, net in stubs:
            sheet.wire("M3", net, x - WIRE / 2, bottom, x + WIRE / 2, tracks[net] + WIRE / 2)
        for net, track in tracks.items():
            xs = [x for x, _, stub_net in stubs if stub_net == net]
            left, right = min(xs), max(xs)
            if net in lanes:
                right = lanes[net]
                reach[net].append(track)
            sheet.wire("M4", net, left - WIRE / 2, track - WIRE / 2, right + WIRE / 2 + 0.1, track + WIRE / 2)

    # capacitors, each plate joined to its lane on a Metal4 strip at a free height
    cap_x = max(lanes.values()) + 3.6
    busy = [shape.to_dtype(layout.dbu) for name, _, shape in sheet.wires if name == "M4"]

    def free(low, high, left):
        y = low
        while y <= high:
            if all(y + 0.5 < other.bottom or y - 0.5 > other.top or left - 0.3 > other.right for other in busy):
                busy.append(db.DBox(left, y - 0.3, cap_x + 2.0, y + 0.3))
                return y
            y += 0.1
        raise RuntimeError("bias: no free height for a capacitor strip")

    y = 0.6
    for name, (width, length, top_net, bottom_net) in CAPACITORS.items():
        cell = sheet.pcell("cmim", w=f"{width}u", l=f"{length}u")
        sheet.place(cell, cap_x, y)
        sheet.wire("M5", bottom_net, cap_x - 0.6, y - 0.6, cap_x + width + 0.6, y + length + 0.6)

        # bottom plate from below its left edge
        strip = free(y + 1.0, y + length - 1.0, lanes[bottom_net] - WIRE / 2 - 0.1)
        sheet.wire("M4", bottom_net, lanes[bottom_net] - WIRE / 2 - 0.1, strip - 0.2, cap_x + 2.0, strip + 0.2)
        reach[bottom_net].append(strip)

        # top plate through a TopMetal1 tab to a Metal5 island left of the plate
        tab = free(y + 1.0, y + length - 1.0, lanes[top_net] - WIRE / 2 - 0.1)
        island = cap_x - 2.1
        sheet.draw("TM1", island - 0.82, tab - 0.82, cap_x + 1.0, tab + 0.82)
        sheet.draw("TV1", island - 0.21, tab - 0.21, island + 0.21, tab + 0.21)
        sheet.wire("M5", top_net, island - 0.5, tab - 0.5, island + 0.5, tab + 0.5)
        sheet.wire("M4", top_net, lanes[top_net] - WIRE / 2 - 0.1, tab - 0.2, island + 0.5, tab + 0.2)
        reach[top_net].append(tab)
        y += length + 2.0

    # lanes, ports run out to their edge
    bottom = min(0.0, min(shape.bottom for _, _, shape in sheet.wires) / 1000) - 0.5
    top = max(y, max(shape.top for _, _, shape in sheet.wires) / 1000) + 0.5
    for net, x in lanes.items():
        low, high = min(reach[net]) - WIRE / 2, max(reach[net]) + WIRE / 2
        if net in TOP_PORTS:
            high = top
        if net in BOTTOM_PORTS:
            low = bottom
        sheet.wire("M3", net, x - WIRE / 2, low, x + WIRE / 2, high)
    sheet.join()

    sheet.fill_oxide()

    # ports
    for net in TOP_PORTS + BOTTOM_PORTS:
        sheet.port("M3", net, lanes[net], top - 0.15 if net in TOP_PORTS else bottom + 0.15)
    sheet.check()
    return sheet.cell

if __name__ == "__main__":
    write(draw, OUTPUT)
