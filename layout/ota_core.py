#------------------------------------------------------------------------------
# ota_core.py   OTA and CMFB core layout, mirrored half-cell
#------------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota_core.py
# Coordinates are in um. The tail line is y = 0, the half-cell lies above it
# and its MX copy below.
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "ota_core.gds")

#------------------------------------------------------------------------------
# Device sizes (spice/ota.spice, spice/cmfb.spice)
#------------------------------------------------------------------------------
# Split devices are drawn as two halves, one in each half-cell.
#  key        model    w(um)   l(um)  ng   schematic
SIZES = {
    "ntail":  ("nmos", 112.0,  1.0,    8),  # xntail
    "cmfb":   ("nmos",  14.0,  0.6,    2),  # xcmfb1, xcmfb2
    "input":  ("nmos", 100.0,  0.5,   10),  # xinput
    "ncas1":  ("nmos",  60.0,  0.5,    6),  # xncas1
    "ncas2":  ("nmos",  60.0,  0.6,    6),  # xncas2
    "pcas2":  ("pmos",  80.0,  0.5,    8),  # xpcas2
    "pcas1":  ("pmos",  80.0,  0.5,    8),  # xpcas1
    "pbias":  ("pmos", 160.0,  1.0,   16),  # xpbias
    "pair":   ("nmos",  40.0,  0.6,    4),  # xpa1, xpa2, xpb1, xpb2
    "sink":   ("nmos",  23.0,  1.0,    2),  # xsa1, xsa2, xsb1, xsb2
    "lsense": ("pmos",   4.0,  0.5,    2),  # xlsense, split
    "lsensc": ("pmos",  16.0,  0.5,    4),  # xlsensc, split
    "lmir":   ("pmos",   6.0,  0.5,    3),  # xlmir, on the axis
    "lmirc":  ("pmos",  24.0,  0.5,    6),  # xlmirc, split
    "shift":  ("nmos",   4.0,  0.6,    1),  # xshift, on the axis
    "dcasc":  ("nmos",  10.0,  0.5,    1),  # xdcasc, on the axis
    "drive":  ("nmos",  14.0,  0.6,    2),  # xdrive, split
    "vsrc":   ("pmos",   2.0,  1.0,    1),  # xvsrc, on the axis
    "vdio":   ("nmos",   1.6,  1.0,    1),  # xvdio, on the axis
}

#  key        w(um)   l(um)  segments
RESISTOR = (0.5,    40.0,   2)          # xra, xrb (rppd), folded in series
CAPACITOR = (20.0,   20.0)              # xccompp, xccompn (cap_cmim)

#------------------------------------------------------------------------------
# Layers and rules
#------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0),  "GatPoly": (5, 0), "Cont": (6, 0),  "pSD": (14, 0),
    "NWell": (31, 0), "M1": (8, 0),      "V1": (19, 0),   "M2": (10, 0),
    "V2": (29, 0),    "M3": (30, 0),     "V3": (49, 0),   "M4": (50, 0),
    "V4": (66, 0),    "M5": (67, 0),     "TV1": (125, 0), "TM1": (126, 0),
}
PIN, TEXT = 2, 25

VIA = 0.19                              # Via1 to Via4
VIA_PITCH = 0.48                        # 0.29 um space holds for any array
VIA_ENCLOSURE = 0.055
CONT = 0.16
CONT_PITCH = 0.36
WELL_MARGIN = 0.62                      # NWell rules around thick-oxide devices
CHANNEL = 1.4                           # row to row, active to active
LANE = 0.3                              # default M3 lane width

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
if db.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("ota_core: the SG13_dev PCell library is not loaded, set KLAYOUT_PATH to the kit's klayout folder")
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


class Sheet:
    """One cell and the nets of the wires drawn in it."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.wires = []                 # (layer, net, db.Box)

    def draw(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(name)).insert(box(x1, y1, x2, y2))

    def wire(self, name, net, x1, y1, x2, y2):
        shape = box(x1, y1, x2, y2)
        self.cell.shapes(layer(name)).insert(shape)
        self.wires.append((name, net, shape))

    def lane(self, net, x, y1, y2, width=LANE):
        self.wire("M3", net, x - width / 2, y1, x + width / 2, y2)

    def track(self, net, y, x1, x2, width=0.6):
        self.wire("M4", net, x1, y - width / 2, x2, y + width / 2)

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


PLACED = {}


def via_array(cell, name, area, size=VIA, pitch=VIA_PITCH, enclosure=VIA_ENCLOSURE):
    inner = area.enlarged(-um(enclosure), -um(enclosure))
    if inner.width() < um(size) or inner.height() < um(size):
        raise ValueError(f"no room for {name} in {area}")
    columns = 1 + (inner.width() - um(size)) // um(pitch)
    rows = 1 + (inner.height() - um(size)) // um(pitch)
    x0 = inner.left + (inner.width() - (columns - 1) * um(pitch) - um(size)) // 2
    y0 = inner.bottom + (inner.height() - (rows - 1) * um(pitch) - um(size)) // 2
    placed = PLACED.setdefault((cell.cell_index(), name), [])
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * um(pitch), y0 + row * um(pitch)
            via = db.Box(x, y, x + um(size), y + um(size))
            # Two straps of one net may overlap under a lane; keep one via array.
            if any(via.enlarged(um(0.29), um(0.29)).overlaps(other) for other in placed):
                continue
            placed.append(via)
            cell.shapes(layer(name)).insert(via)


STACK = (("M1", "V1", "M2"), ("M2", "V2", "M3"), ("M3", "V3", "M4"))


def join(cell, wires, owners=None):
    """Vias wherever two wires of one net cross on neighbouring layers.

    owners gives the copy that each wire came from; two wires of one half-cell
    copy were joined inside the half-cell already.
    """
    owners = owners or ["top"] * len(wires)
    for lower, via, upper in STACK:
        bottoms = [(w, o) for w, o in zip(wires, owners) if w[0] == lower]
        tops = [(w, o) for w, o in zip(wires, owners) if w[0] == upper]
        for first, first_owner in bottoms:
            for second, second_owner in tops:
                if first[1] != second[1] or (first_owner == second_owner != "top"):
                    continue
                # A sliver where a lane ends on a strap gets no via, the
                # crossing next to it carries the join.
                overlap = first[2] & second[2]
                room = um(VIA + 2 * VIA_ENCLOSURE)
                if not overlap.empty() and min(overlap.width(), overlap.height()) >= room:
                    via_array(cell, via, overlap)


def shorts(wires):
    """Pairs of wires of different nets that touch or sit closer than the wide-metal space."""
    found = []
    for index, (name, net, shape) in enumerate(wires):
        grown = shape.enlarged(um(0.24), um(0.24))
        for other_name, other_net, other in wires[index + 1:]:
            if other_name == name and other_net != net and grown.overlaps(other):
                found.append(f"{name} {net} {shape} against {other_net} {other}")
    return found


#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
PCELLS = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", parameters)
    return PCELLS[key]


def extent(cell, name):
    shapes = db.Region(cell.begin_shapes_rec(layer(name)))
    return sorted((b.left / 1000, b.right / 1000) for b in (p.bbox() for p in shapes.each()))


class Mos:
    """A PCell transistor with M2 straps on its two diffusion sets and its gate.

    The even diffusion stripes go to the bottom strap, the odd ones to the top
    strap. The gate strap runs above the active area. reach widens a strap to
    the x values given so that it crosses the lanes it needs. half draws one
    half of a split device.
    """

    def __init__(self, sheet, key, x, y, bottom, top, gate, half=False, reach=None):
        model, width, length, fingers = SIZES[key]
        if half:
            width, fingers = width / 2, fingers // 2
        name = "nmosHV" if model == "nmos" else "pmosHV"
        cell = pcell(name, w=f"{width:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
        sheet.place(cell, x, y)
        self.x1, self.y1 = x, y
        self.h = width / fingers
        stripes = [(x + left, x + right) for left, right in extent(cell, "M1")]
        gates = [(x + left, x + right) for left, right in extent(cell, "GatPoly")]
        self.x2 = stripes[-1][1] + 0.07
        self.y2 = y + self.h
        reach = reach or {}

        strap = 0.5 if self.h >= 2.4 else 0.4 if self.h >= 1.9 else 0.3
        spans = {"bottom": (y + 0.2, y + 0.2 + strap), "top": (self.y2 - 0.2 - strap, self.y2 - 0.2),
                 "gate": (self.y2 + 0.22, self.y2 + 0.52)}
        self.spans = spans

        # diffusion straps
        for side, net, chosen in (("bottom", bottom, stripes[0::2]), ("top", top, stripes[1::2])):
            low, high = spans[side]
            centre = (low + high) / 2
            for left, right in chosen:
                middle = (left + right) / 2
                sheet.draw("M1", middle - 0.13, centre - 0.145, middle + 0.13, centre + 0.145)
                sheet.draw("V1", middle - VIA / 2, centre - VIA / 2, middle + VIA / 2, centre + VIA / 2)
            x_low, x_high = reach.get(side, (x, self.x2))
            sheet.wire("M2", net, min(x, x_low), low, max(self.x2, x_high), high)

        # gate bar and strap
        poly_left, poly_right = gates[0][0], gates[-1][1]
        sheet.draw("GatPoly", poly_left, self.y2 + 0.12, poly_right, self.y2 + 0.62)
        low, high = spans["gate"]
        sheet.draw("M1", poly_left, low, poly_right, high)
        for left, right in gates:
            middle = (left + right) / 2
            sheet.draw("Cont", middle - CONT / 2, self.y2 + 0.29, middle + CONT / 2, self.y2 + 0.45)
            sheet.draw("V1", middle - VIA / 2, self.y2 + 0.275, middle + VIA / 2, self.y2 + 0.465)
        x_low, x_high = reach.get("gate", (poly_left, poly_right))
        sheet.wire("M2", gate, min(poly_left, x_low), low, max(poly_right, x_high), high)

    def y(self, side):
        return self.spans[side]


def tap(sheet, x1, y1, x2, y2, net, kind, contacts=True):
    """A plain substrate (p) or well (n) tie with its M1, registered on net."""
    sheet.draw("Activ", x1, y1, x2, y2)
    if kind == "p":
        sheet.draw("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    sheet.wire("M1", net, x1, y1, x2, y2)
    if not contacts:
        return
    columns = max(1, int((x2 - x1 - 0.14 - CONT) // CONT_PITCH) + 1)
    rows = max(1, int((y2 - y1 - 0.14 - CONT) // CONT_PITCH) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * CONT_PITCH + CONT) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * CONT_PITCH + CONT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * CONT_PITCH, y0 + row * CONT_PITCH
            sheet.draw("Cont", x, y, x + CONT, y + CONT)


#------------------------------------------------------------------------------
# Half-cell: OTA column
#------------------------------------------------------------------------------
half = Sheet("ota_half")
AXIS = 0.6                              # half-cell lanes stop here, the top cell joins them

# bias lanes, left of the column
# The CMFB gate lane runs over the column centre to keep that net short, and
# each input is labelled on its own gate strap.
CENTRE = 12.0
BUS = {"ntail": -1.0, "cmfb_gate": CENTRE, "ncas1": -1.7, "ncas2": -2.4,
       "pcas2": -3.1, "pcas1": -3.8, "pbias": -4.5}
PTAP_X = 19.5                           # NMOS substrate tie strip
AVSS_LANE = 20.0
AVDD_LANE = 26.8


def column_device(key, y, bottom, top, gate, reach=None):
    model, width, length, fingers = SIZES[key]
    pitch = length + 0.38
    span = fingers * pitch + 0.3
    reach = dict(reach or {})
    if gate in BUS:
        reach.setdefault("gate", (BUS[gate] - 0.15, CENTRE))
    return Mos(half, key, CENTRE - span / 2, y, bottom, top, gate, reach=reach)


# Stack order of "A Simplified Methodology for Complex Analog Module Layout
# Generation" (section 2), outward from the tail line.
OTA_ROWS = [
    # key      bottom   top      gate         reach of the diffusion straps
    ("ntail", "avss",  "tail",  "ntail",     {"bottom": (6.0, PTAP_X + 1.1)}),
    ("cmfb",  "avss",  "tail",  "cmfb_gate", {"bottom": (8.0, PTAP_X + 1.1), "top": (8.0, 16.0)}),
    ("input", "tail",  "x1",    "in",        {}),
    ("cmfb",  "tail",  "avss",  "cmfb_gate", {"bottom": (8.0, 16.0), "top": (8.0, PTAP_X + 1.1)}),
    ("ncas1", "x1",    "x2",    "ncas1",     {}),
    ("ncas2", "x2",    "out",   "ncas2",     {}),
    ("pcas2", "out",   "y2",    "pcas2",     {}),
    ("pcas1", "y2",    "y1",    "pcas1",     {}),
    ("pbias", "y1",    "avdd",  "pbias",     {}),
]

rows = []
y = 1.0
for key, bottom, top, gate, reach in OTA_ROWS:
    if key == "pcas2":
        y += 2.0 - CHANNEL              # room for the NWell edge
    device = column_device(key, y, bottom, top, gate, reach)
    rows.append(device)
    y = device.y2 + CHANNEL
ntail, cmfb1, input_, cmfb2, ncas1, ncas2, pcas2, pcas1, pbias = rows

# gate lanes
for device, (key, bottom, top, gate, reach) in zip(rows, OTA_ROWS):
    if gate in BUS:
        half.lane(gate, BUS[gate], AXIS, device.y("gate")[1])

# stack lanes
for x in (8.5, 15.5):
    half.lane("tail", x, AXIS, cmfb2.y("bottom")[1], width=0.6)
for x in (10.0, 14.0):
    half.lane("x1", x, input_.y("top")[0], ncas1.y("bottom")[1], width=0.6)
    half.lane("x2", x, ncas1.y("top")[0], ncas2.y("bottom")[1], width=0.6)
    half.lane("y2", x, pcas2.y("top")[0], pcas1.y("bottom")[1], width=0.6)
    half.lane("y1", x, pcas1.y("top")[0], pbias.y("bottom")[1], width=0.6)
OUT_TRACK = pcas2.y("bottom")[0] - 0.5
for x in (11.0, 13.0):
    half.lane("out", x, ncas2.y("top")[0], pcas2.y("bottom")[1], width=0.6)

# substrate ties and avss
NWELL_BOTTOM = pcas2.y1 - WELL_MARGIN
tap(half, PTAP_X, ntail.y1, PTAP_X + 1.0, NWELL_BOTTOM - WELL_MARGIN - 0.2, "avss", "p")
half.lane("avss", AVSS_LANE, AXIS, NWELL_BOTTOM - WELL_MARGIN - 0.2, width=0.6)

# well, well ties and avdd
RAIL = pbias.y2 + 1.6
half.draw("NWell", pbias.x1 - WELL_MARGIN, NWELL_BOTTOM, 25.2 + WELL_MARGIN, RAIL + 1.0 + WELL_MARGIN)
tap(half, pbias.x1, RAIL, 25.2, RAIL + 1.0, "avdd", "n")
tap(half, 24.2, pcas2.y1, 25.2, RAIL, "avdd", "n")
half.wire("M2", "avdd", pbias.x1, RAIL + 0.1, AVDD_LANE + 0.3, RAIL + 0.9)
for x in (3.0, 7.0, 12.0, 17.0, 21.0):
    half.lane("avdd", x, pbias.y("top")[0], RAIL + 0.9, width=0.6)
half.lane("avdd", AVDD_LANE, AXIS, RAIL + 0.9, width=0.6)

#------------------------------------------------------------------------------
# Half-cell: CMFB devices
#------------------------------------------------------------------------------
# Lanes of the CMFB side, by net. The near-axis ones carry on through the
# axis devices of the top cell.
CMFB_LANE = {"ntail": 28.4, "out": 29.1, "sense": 30.5, "mirt": 35.3, "senset": 37.0,
             "refd": 40.2, "vcasc": 44.6, "cmfb_drive": 47.7, "mirror": 48.4, "vcm": 49.3,
             "avss": 50.5}
P_X = 32.0                              # PMOS loads and the left pair
N_X = 41.0                              # NMOS loads
NTAP_X = 38.6
CMFB_PTAP_X = 50.0
RIGHT_X = 44.1                          # right pair

# PMOS loads, stacked
lsense = Mos(half, "lsense", P_X, 3.0, "avdd", "senset", "sense", half=True,
             reach={"bottom": (AVDD_LANE - 0.3, NTAP_X + 1.0), "top": (P_X, CMFB_LANE["senset"] + 0.15),
                    "gate": (CMFB_LANE["sense"] - 0.15, P_X)})
lsensc = Mos(half, "lsensc", P_X, lsense.y2 + CHANNEL, "senset", "sense", "sense", half=True,
             reach={"bottom": (P_X, CMFB_LANE["senset"] + 0.15), "top": (CMFB_LANE["sense"] - 0.15, P_X),
                    "gate": (CMFB_LANE["sense"] - 0.15, P_X)})
lmirc = Mos(half, "lmirc", P_X, lsensc.y2 + CHANNEL, "mirt", "refd", "sense", half=True,
            reach={"bottom": (P_X, CMFB_LANE["mirt"] + 0.15), "top": (P_X, CMFB_LANE["refd"] + 0.15),
                   "gate": (CMFB_LANE["sense"] - 0.15, P_X)})
half.lane("senset", CMFB_LANE["senset"], AXIS, lsensc.y("bottom")[1])
half.lane("mirt", CMFB_LANE["mirt"], AXIS, lmirc.y("bottom")[1])

# NMOS load
drive = Mos(half, "drive", N_X, 7.0, "avss", "mirror", "cmfb_drive", half=True,
            reach={"bottom": (N_X, CMFB_PTAP_X + 1.0), "top": (N_X, CMFB_LANE["mirror"] + 0.15),
                   "gate": (N_X, CMFB_LANE["cmfb_drive"] + 0.15)})
half.lane("cmfb_drive", CMFB_LANE["cmfb_drive"], AXIS, drive.y("gate")[1])
half.lane("mirror", CMFB_LANE["mirror"], AXIS, drive.y("top")[1])

# difference pair, next to its loads
PAIR_Y = max(lmirc.y2, drive.y2) + 2.2
pair1 = Mos(half, "pair", P_X, PAIR_Y, "sb1", "sense", "out",
            reach={"top": (CMFB_LANE["sense"] - 0.15, P_X), "gate": (CMFB_LANE["out"] - 0.15, P_X)})
pair2 = Mos(half, "pair", RIGHT_X, PAIR_Y, "sb2", "refd", "vcm",
            reach={"top": (CMFB_LANE["refd"] - 0.15, RIGHT_X), "gate": (RIGHT_X, CMFB_LANE["vcm"] + 0.15)})

# split-tail sinks above the pair, one strap each for avss and ntail
SINK_Y = pair1.y2 + CHANNEL
sink1 = Mos(half, "sink", P_X, SINK_Y, "sb1", "avss", "ntail",
            reach={"bottom": (P_X, 38.0), "top": (P_X, CMFB_PTAP_X + 1.0),
                   "gate": (CMFB_LANE["ntail"] - 0.15, RIGHT_X + 0.5)})
sink2 = Mos(half, "sink", RIGHT_X, SINK_Y, "sb2", "avss", "ntail",
            reach={"bottom": (37.5 + 1.6 * (RESISTOR[2] - 1), RIGHT_X)})
for pair, sink, net in ((pair1, sink1, "sb1"), (pair2, sink2, "sb2")):
    middle = (sink.x1 + sink.x2) / 2
    for x in (middle - 0.8, middle + 0.8):
        half.lane(net, x, pair.y("bottom")[0], sink.y("bottom")[1])

half.lane("ntail", CMFB_LANE["ntail"], AXIS, sink1.y("gate")[1])
half.lane("sense", CMFB_LANE["sense"], AXIS, pair1.y("top")[1])
half.lane("refd", CMFB_LANE["refd"], AXIS, pair2.y("top")[1])
half.lane("vcm", CMFB_LANE["vcm"], AXIS, pair2.y("gate")[1])

# degeneration, folded into series segments that LVS merges back
width, length, segments = RESISTOR
segment = pcell("rppd", w=f"{width}u", l=f"{length / segments}u", b="0")
head = extent(segment, "M1")[0]
low, high = sink1.y("bottom")
resistor_y = (low + high) / 2 + 0.28
for index in range(segments):
    x = 37.5 + 1.6 * index
    half.place(segment, x, resistor_y)
    for end, y_head in (("bottom", resistor_y - 0.28), ("top", resistor_y + length / segments + 0.28)):
        net = {0: "sb1", segments - 1: "sb2"}.get(index) if end == "bottom" else None
        if net:
            half.wire("M1", net, x + head[0], y_head - 0.15, x + head[1], y_head + 0.15)
for index in range(segments - 1):
    x = 37.5 + 1.6 * index
    y_head = resistor_y - 0.28 if index % 2 else resistor_y + length / segments + 0.28
    half.draw("M1", x + head[0], y_head - 0.15, x + 1.6 + head[1], y_head + 0.15)

# output compensation, beyond the output track, top plate on the output
cap_width, cap_length = CAPACITOR
capacitor = pcell("cmim", w=f"{cap_width}u", l=f"{cap_length}u")
CAP_X, CAP_Y = P_X + 0.6, OUT_TRACK + 2.5
half.place(capacitor, CAP_X, CAP_Y)
tab = CAP_X + cap_width / 2
half.draw("TM1", tab - 0.82, OUT_TRACK - 1.2, tab + 0.82, CAP_Y + 1.0)
half.draw("TV1", tab - 0.21, OUT_TRACK - 0.21, tab + 0.21, OUT_TRACK + 0.21)
half.draw("M5", tab - 0.5, OUT_TRACK - 0.5, tab + 0.5, OUT_TRACK + 0.5)
via_array(half.cell, "V4", box(tab - 0.5, OUT_TRACK - 0.3, tab + 0.5, OUT_TRACK + 0.3))
half.track("out", OUT_TRACK, 10.7, tab + 0.5)
half.lane("out", CMFB_LANE["out"], pair1.y("gate")[0], OUT_TRACK + 0.3)
if CAP_Y - 0.6 < OUT_TRACK + 1.5:
    raise RuntimeError("ota_core: the capacitor plate runs into the output track")

# bottom plate to avss
plate = box(CAP_X - 0.55, CAP_Y - 0.55, CAP_X - 0.05, CAP_Y + cap_length + 0.55)
half.cell.shapes(layer("M4")).insert(plate)
via_array(half.cell, "V4", plate)
half.track("avss", CAP_Y + 1.0, AVSS_LANE - 0.3, CAP_X - 0.05)
half.lane("avss", AVSS_LANE, NWELL_BOTTOM - WELL_MARGIN - 0.5, CAP_Y + 1.3, width=0.6)

# CMFB substrate tie
tap(half, CMFB_PTAP_X, AXIS, CMFB_PTAP_X + 1.0, sink2.y2, "avss", "p")

join(half.cell, half.wires)

#------------------------------------------------------------------------------
# Top cell: halves, axis devices, joins and ports
#------------------------------------------------------------------------------
top = Sheet("ota_core")
top.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
top.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M0, 0, 0)))

# unsplit load devices, centred on the axis
lmir = Mos(top, "lmir", P_X, -1.0, "avdd", "mirt", "sense",
           reach={"bottom": (AVDD_LANE - 0.3, NTAP_X + 1.0), "top": (P_X, CMFB_LANE["mirt"] + 0.15),
                  "gate": (CMFB_LANE["sense"] - 0.15, 37.3)})
vsrc = Mos(top, "vsrc", 35.8, -1.0, "avdd", "vcasc", "sense",
           reach={"top": (35.8, CMFB_LANE["vcasc"] + 0.15)})
shift = Mos(top, "shift", N_X, -2.0, "cmfb_drive", "refd", "refd",
            reach={"bottom": (N_X, CMFB_LANE["cmfb_drive"] + 0.15), "top": (CMFB_LANE["refd"] - 0.15, N_X),
                   "gate": (CMFB_LANE["refd"] - 0.15, N_X)})
dcasc = Mos(top, "dcasc", 43.0, -5.0, "mirror", "cmfb_drive", "vcasc",
            reach={"bottom": (43.0, CMFB_LANE["mirror"] + 0.15), "top": (43.0, CMFB_LANE["cmfb_drive"] + 0.15),
                   "gate": (43.0, CMFB_LANE["vcasc"] + 0.15)})
vdio = Mos(top, "vdio", 45.0, -0.8, "avss", "vcasc", "vcasc",
           reach={"bottom": (45.0, CMFB_LANE["avss"] + 0.3), "top": (CMFB_LANE["vcasc"] - 0.15, 45.0),
                  "gate": (CMFB_LANE["vcasc"] - 0.15, 45.0)})
top.lane("vcasc", CMFB_LANE["vcasc"], vdio.y("top")[0], dcasc.y("gate")[1])

# load well across the axis
top.draw("NWell", P_X - WELL_MARGIN, -lmirc.y2 - 0.7, NTAP_X + 1.0 + WELL_MARGIN, lmirc.y2 + 0.7)
tap(top, NTAP_X, -lmirc.y2, NTAP_X + 1.0, lmirc.y2, "avdd", "n")
tap(top, CMFB_PTAP_X, -AXIS - 0.3, CMFB_PTAP_X + 1.0, AXIS + 0.3, "avss", "p", contacts=False)
top.lane("avss", CMFB_LANE["avss"], -2.0, 2.0)

# joins across the axis
SHARED = ["ntail", "cmfb_gate", "ncas1", "ncas2", "pcas2", "pcas1", "pbias"]
for net in SHARED:
    top.lane(net, BUS[net], -AXIS - 0.1, AXIS + 0.1)
for x in (8.5, 15.5):
    top.lane("tail", x, -AXIS - 0.1, AXIS + 0.1, width=0.6)
top.lane("avss", AVSS_LANE, -AXIS - 0.1, AXIS + 0.1, width=0.6)
top.lane("avdd", AVDD_LANE, -AXIS - 0.1, AXIS + 0.1, width=0.6)
for net in ("ntail", "mirt", "sense", "senset", "refd", "cmfb_drive", "mirror", "vcm"):
    top.lane(net, CMFB_LANE[net], -AXIS - 0.1, AXIS + 0.1)
top.track("ntail", 0.0, BUS["ntail"] - 0.15, CMFB_LANE["ntail"] + 0.15)
top.track("avss", 1.3, AVSS_LANE - 0.3, CMFB_LANE["avss"] + 0.15)

# the two copies' wires, own nets kept apart
OWN = {"in", "out", "x1", "x2", "y1", "y2", "sb1", "sb2"}
copies = []
for suffix, trans in (("a", db.Trans(db.Trans.R0, 0, 0)), ("b", db.Trans(db.Trans.M0, 0, 0))):
    for name, net, shape in half.wires:
        copies.append((name, f"{net}.{suffix}" if net in OWN else net, shape.transformed(trans), suffix))
top_wires = [(name, net, shape, "top") for name, net, shape in top.wires]
everything = copies + top_wires
join(top.cell, [w[:3] for w in everything], [w[3] for w in everything])

# Thick oxide: the PCells' own ThickGateOx leaves gaps under the 0.86 um
# space between rows, so the gaps are filled.
oxide = layout.layer(44, 0)
drawn = db.Region(top.cell.begin_shapes_rec(oxide)).merged()
closed = drawn.sized(um(0.43), um(0.43), 5).sized(-um(0.43), -um(0.43), 5)
top.cell.shapes(oxide).insert(closed - drawn)

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
INPUT_GATE = sum(input_.y("gate")) / 2
PORTS = {
    "inp": (CENTRE - 3.0, INPUT_GATE, "M2"), "inn": (CENTRE - 3.0, -INPUT_GATE, "M2"),
    "outn": (CMFB_LANE["out"], OUT_TRACK - 5.0), "outp": (CMFB_LANE["out"], -OUT_TRACK + 5.0),
    "vcm": (CMFB_LANE["vcm"], 0.0), "cmfb_drive": (CMFB_LANE["cmfb_drive"], 0.0),
    "cmfb_gate": (BUS["cmfb_gate"], 0.0), "ntail": (BUS["ntail"], 0.0), "ncas1": (BUS["ncas1"], 0.0),
    "ncas2": (BUS["ncas2"], 0.0), "pcas2": (BUS["pcas2"], 0.0), "pcas1": (BUS["pcas1"], 0.0),
    "pbias": (BUS["pbias"], 0.0), "avdd": (AVDD_LANE, 0.0), "avss": (AVSS_LANE, 0.0),
}
for port, (x, y, *metal) in PORTS.items():
    number, _ = LAYERS[metal[0] if metal else "M3"]
    top.cell.shapes(layout.layer(number, PIN)).insert(box(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    top.cell.shapes(layout.layer(number, TEXT)).insert(db.Text(port, db.Trans(um(x), um(y))))

#------------------------------------------------------------------------------
# Checks and output
#------------------------------------------------------------------------------
# KLayout ends with status 0 on sys.exit, so failures raise instead.
problems = shorts([w[:3] for w in everything])
if problems:
    print("\n".join(problems[:40]))
    raise RuntimeError(f"ota_core: {len(problems)} wires of different nets touch")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
print(f"ota_core: wrote {OUTPUT}, {top.cell.dbbox().width():.1f} x {top.cell.dbbox().height():.1f} um")
