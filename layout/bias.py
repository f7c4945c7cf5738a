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

import klayout.db as db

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
# Layers and rules
#------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0),  "GatPoly": (5, 0), "Cont": (6, 0),  "pSD": (14, 0),
    "NWell": (31, 0), "M1": (8, 0),      "V1": (19, 0),   "M2": (10, 0),
    "V2": (29, 0),    "M3": (30, 0),     "V3": (49, 0),   "M4": (50, 0),
    "V4": (66, 0),    "M5": (67, 0),     "TV1": (125, 0), "TM1": (126, 0),
    "ThickGateOx": (44, 0),
}
PIN, TEXT = 2, 25

VIA = 0.19                              # Via1 to Via4
VIA_PITCH = 0.48
VIA_ENCLOSURE = 0.055
CONT = 0.16
CONT_PITCH = 0.36
WIRE = 0.3                              # stubs, tracks and lanes
PITCH = 0.6                             # stub, track and lane pitch
DEVICE_GAP = 0.9                        # strap end to next device
WELL_GAP = 2.5                          # between wells of different bulk nets
TAP = 0.6                               # tie strip height
ACTIVE_ABOVE_TAP = 1.7                  # tie strip bottom to device active
CHANNEL_GAP = 0.6                       # gate strap to first track, last track to next row
STACK = (("M1", "V1", "M2"), ("M2", "V2", "M3"), ("M3", "V3", "M4"), ("M4", "V4", "M5"))


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
class Sheet:
    """The cell, its PCell variants and the nets of its wires."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = []                 # (layer, net, db.Box)
        self.pcells = {}
        self.vias = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def draw(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(box(x1, y1, x2, y2))

    def wire(self, name, net, x1, y1, x2, y2):
        shape = box(x1, y1, x2, y2)
        self.cell.shapes(self.layer(name)).insert(shape)
        self.wires.append((name, net, shape))

    def via(self, name, x, y, size=VIA):
        self.draw(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=db.Trans.R0):
        trans = db.Trans(rotation, um(x), um(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def extent(self, cell, name, trans=None):
        region = db.Region(cell.begin_shapes_rec(self.layer(name)))
        if trans is not None:
            region.transform(trans)
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)

    def via_array(self, name, area):
        inner = area.enlarged(-um(VIA_ENCLOSURE), -um(VIA_ENCLOSURE))
        if inner.width() < um(VIA) or inner.height() < um(VIA):
            raise ValueError(f"bias: no room for {name} in {area}")
        columns = 1 + (inner.width() - um(VIA)) // um(VIA_PITCH)
        rows = 1 + (inner.height() - um(VIA)) // um(VIA_PITCH)
        x0 = inner.left + (inner.width() - (columns - 1) * um(VIA_PITCH) - um(VIA)) // 2
        y0 = inner.bottom + (inner.height() - (rows - 1) * um(VIA_PITCH) - um(VIA)) // 2
        placed = self.vias.setdefault(name, [])
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * um(VIA_PITCH), y0 + row * um(VIA_PITCH)
                via = db.Box(x, y, x + um(VIA), y + um(VIA))
                if any(via.enlarged(um(0.29), um(0.29)).overlaps(other) for other in placed):
                    continue
                placed.append(via)
                self.cell.shapes(self.layer(name)).insert(via)

    def join(self):
        """Vias wherever two wires of one net overlap on neighbouring layers."""
        room = um(VIA + 2 * VIA_ENCLOSURE)
        for lower, via, upper in STACK:
            bottoms = [w for w in self.wires if w[0] == lower]
            tops = [w for w in self.wires if w[0] == upper]
            for _, net, first in bottoms:
                for _, other_net, second in tops:
                    overlap = first & second
                    if net == other_net and not overlap.empty() \
                            and min(overlap.width(), overlap.height()) >= room:
                        self.via_array(via, overlap)

    def shorts(self):
        found = []
        for index, (name, net, shape) in enumerate(self.wires):
            grown = shape.enlarged(um(0.24), um(0.24))
            for other_name, other_net, other in self.wires[index + 1:]:
                if other_name == name and other_net != net and grown.overlaps(other):
                    found.append(f"{name} {net} {shape} against {other_net} {other}")
        return found


def tie(sheet, x1, y, x2, net, kind):
    """A tie strip with its contacts and a Metal2 pad at the right end."""
    y2 = y + TAP
    sheet.draw("Activ", x1, y, x2, y2)
    if kind == "p":
        sheet.draw("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y2 + 0.03)
    sheet.draw("M1", x1, y, x2, y2)
    columns = max(1, int((x2 - x1 - 0.14 - CONT) // CONT_PITCH) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * CONT_PITCH + CONT) / 2
    for column in range(columns):
        x = x0 + column * CONT_PITCH
        sheet.draw("Cont", x, y + 0.22, x + CONT, y + 0.38)
    sheet.wire("M2", net, x2 - 0.6, y, x2, y2)
    sheet.via("V1", x2 - 0.3, y + 0.3)
    return (x2 - 0.3, y, net)


#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
def transistor(sheet, name, x, y, units=1):
    """One PCell of a device (or one of its units) with its three straps.

    The source strap runs below the active area, the drain strap across it
    and the gate strap above the poly bar. Returns the right end of the
    straps, the top of the poly bar and the stubs (x, strap bottom, net)
    that climb to the channel.
    """
    model, width, length, fingers, drain, gate, source, bulk = DEVICES[name]
    width, fingers = width / units, fingers // units
    cell = sheet.pcell("nmosHV" if model == "nmos" else "pmosHV",
                       w=f"{width:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    sheet.place(cell, x, y)
    finger = width / fingers
    top = y + finger
    stripes = [(x + left, x + right) for left, _, right, _ in sheet.extent(cell, "M1")]
    gates = [(x + left, x + right) for left, _, right, _ in sheet.extent(cell, "GatPoly")]
    right = max(stripes[-1][1] + 0.07, x + 3 * PITCH)

    # source strap below
    for left, stripe_right in stripes[0::2]:
        middle = (left + stripe_right) / 2
        sheet.draw("M1", middle - 0.13, y - 0.80, middle + 0.13, y + 0.1)
        sheet.via("V1", middle, y - 0.6)
    sheet.wire("M2", source, x, y - 0.75, right, y - 0.45)

    # drain strap across
    strap = 0.4 if finger >= 1.5 else WIRE
    centre = y + finger / 2
    for left, stripe_right in stripes[1::2]:
        middle = (left + stripe_right) / 2
        sheet.draw("M1", middle - 0.13, centre - strap / 2, middle + 0.13, centre + strap / 2)
        sheet.via("V1", middle, centre)
    sheet.wire("M2", drain, x, centre - strap / 2, right, centre + strap / 2)

    # gate bar and strap
    poly_left, poly_right = gates[0][0], gates[-1][1]
    sheet.draw("GatPoly", poly_left, top + 0.12, poly_right, top + 0.62)
    sheet.draw("M1", poly_left, top + 0.22, poly_right, top + 0.52)
    for left, gate_right in gates:
        middle = (left + gate_right) / 2
        sheet.draw("Cont", middle - CONT / 2, top + 0.29, middle + CONT / 2, top + 0.45)
        sheet.via("V1", middle, top + 0.37)
    sheet.wire("M2", gate, min(x, poly_left), top + 0.22, right, top + 0.52)

    stubs = [(x + 0.3, y - 0.75, source), (x + 0.3 + PITCH, centre - strap / 2, drain),
             (x + 0.3 + 2 * PITCH, top + 0.22, gate)]
    return right, top + 0.62, stubs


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
def device_row(sheet, kind, names, y):
    """Devices of one row on their tie strips. Returns stubs and the row top."""
    matched = kind in MATCHED
    units = {name: DEVICES[name][3] // 2 for name in names} if matched else {}
    if matched:
        for name in set(names):
            if names.count(name) != units[name]:
                raise RuntimeError(f"bias: {name} needs {units[name]} units in row {kind}")
    model = DEVICES[names[0]][0]
    active = y + ACTIVE_ABOVE_TAP

    # devices, grouped by bulk net, one tie strip each
    stubs, groups = [], []
    x, top = 0.0, active
    for name in names:
        bulk = DEVICES[name][7]
        if groups and groups[-1][0] != bulk:
            x += WELL_GAP
        if not groups or groups[-1][0] != bulk:
            groups.append([bulk, x, x])
        right, gate_top, device_stubs = transistor(sheet, name, x, active, units.get(name, 1))
        stubs += device_stubs
        groups[-1][2] = right
        top = max(top, gate_top)
        x = right + DEVICE_GAP

    for bulk, left, right in groups:
        end = right + 1.0
        stubs.append(tie(sheet, left, y, end, bulk, "n" if model == "pmos" else "p"))
        if model == "pmos":
            sheet.draw("NWell", left - 0.8, y - 0.4, end + 0.4, top)
    return stubs, top


def resistor_row(sheet, names, y):
    stubs = []
    for index, name in enumerate(names):
        stubs += resistor(sheet, name, 0.6 + PITCH * index, y + 1.6 * index)
    return stubs, y + 1.6 * len(names)


def channel(stubs, y):
    """One Metal4 track for each net of a row, stacked from y up."""
    nets = []
    for _, _, net in stubs:
        if net not in nets:
            nets.append(net)
    tracks = {net: y + WIRE / 2 + PITCH * index for index, net in enumerate(nets)}
    return tracks, y + PITCH * len(nets)


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------
def draw(layout):
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("bias: the SG13_dev PCell library is not loaded, set KLAYOUT_PATH to the kit's klayout folder")
    sheet = Sheet(layout, "bias")

    # rows and their channels
    channels = []                       # (tracks, stubs)
    y = 0.0
    for kind, names in ROWS:
        if kind == "resistors":
            stubs, top = resistor_row(sheet, names, y + 0.8)
        else:
            stubs, top = device_row(sheet, kind, names, y)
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

    # Thick oxide: the PCells' own ThickGateOx leaves gaps under the space
    # between neighbours in a row, so the gaps are filled.
    oxide = sheet.layer("ThickGateOx")
    drawn = db.Region(sheet.cell.begin_shapes_rec(oxide)).merged()
    closed = drawn.sized(um(0.43), um(0.43), 5).sized(-um(0.43), -um(0.43), 5)
    sheet.cell.shapes(oxide).insert(closed - drawn)

    # ports
    for net in TOP_PORTS + BOTTOM_PORTS:
        x = lanes[net]
        y = top - 0.15 if net in TOP_PORTS else bottom + 0.15
        sheet.cell.shapes(sheet.layer("M3", PIN)).insert(box(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        sheet.cell.shapes(sheet.layer("M3", TEXT)).insert(db.Text(net, db.Trans(um(x), um(y))))

    # KLayout ends with status 0 on sys.exit, so failures raise instead.
    problems = sheet.shorts()
    if problems:
        print("\n".join(problems[:40]))
        raise RuntimeError(f"bias: {len(problems)} wires of different nets touch")
    return sheet.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(OUTPUT, options)
    print(f"bias: wrote {OUTPUT}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
