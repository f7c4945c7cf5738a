#------------------------------------------------------------------------------
# mdac.py   MDAC capacitor arrays and switches, mirrored layout
#------------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mdac.py
# Coordinates are in um. The axis is y = 0 with the P side above it and its
# mirror image, the N side, below. The switches sit on the west side and the
# top plates of the arrays face east.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import CONT, CONT_PITCH, LAYERS, PIN, TEXT, VIA, Sheet, box, um, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "mdac.gds")

#------------------------------------------------------------------------------
# Capacitor arrays (spice/mdac.spice)
#------------------------------------------------------------------------------
UNIT = 9.08                             # cap_cmim side, 125 fF
GAP = 2.2                               # MIM to MIM
CENTRE_GAP = 5.2                        # holds the summing-node finger
COLUMNS = 6
ROWS = 4
ACTIVE_ROWS = (1, 2)                    # rows count outward from the axis
ACTIVE_COLUMNS = (1, 2, 3, 4)

# The sites outside the active rows and columns hold dummy units with both
# plates on avss.
#  instance  side  row  column  bottom plate
UNITS = [
    ("xcsp1",  "p",   1,   1,     "cs"),
    ("xcfp1",  "p",   1,   2,     "cf"),
    ("xcfp2",  "p",   1,   3,     "cf"),
    ("xcsp2",  "p",   1,   4,     "cs"),
    ("xcfp3",  "p",   2,   1,     "cf"),
    ("xcsp3",  "p",   2,   2,     "cs"),
    ("xcsp4",  "p",   2,   3,     "cs"),
    ("xcfp4",  "p",   2,   4,     "cf"),
    ("xcsn1",  "n",   1,   1,     "cs"),
    ("xcfn1",  "n",   1,   2,     "cf"),
    ("xcfn2",  "n",   1,   3,     "cf"),
    ("xcsn2",  "n",   1,   4,     "cs"),
    ("xcfn3",  "n",   2,   1,     "cf"),
    ("xcsn3",  "n",   2,   2,     "cs"),
    ("xcsn4",  "n",   2,   3,     "cs"),
    ("xcfn4",  "n",   2,   4,     "cf"),
]

#------------------------------------------------------------------------------
# Switches (spice/mdac.spice)
#------------------------------------------------------------------------------
# Nets are named for the P side and renamed for the N side by SIDES. Each
# slot is one column of the switch rows, NMOS first.
#  slot        P side    N side    model   w(um)  l(um)  ng  outer      inner  gate
SWITCHES = [
    ("reference", "xrefnp", "xrefnn", "nmos", 20.0, 0.6,  2, "refn",    "cs",  "select_n"),
    ("reference", "xrefpp", "xrefpn", "pmos", 40.0, 0.5,  4, "refp",    "cs",  "select_p"),
    ("common",    "xvcmpn", "xvcmnn", "nmos", 20.0, 0.6,  2, "vcm",     "cs",  "mid"),
    ("common",    "xvcmpp", "xvcmnp", "pmos", 40.0, 0.5,  4, "vcm",     "cs",  "midb"),
    ("sample",    "xinsp",  "xinsn",  "nmos",  8.0, 0.6,  2, "in",      "cs",  "phi1"),
    ("sample",    "xinsq",  "xinsr",  "pmos", 16.0, 0.5,  2, "in",      "cs",  "phi1b"),
    ("track",     "xinfp",  "xinfn",  "nmos",  8.0, 0.6,  2, "in",      "cf",  "phi1"),
    ("track",     "xinfq",  "xinfr",  "pmos", 16.0, 0.5,  2, "in",      "cf",  "phi1b"),
    ("feedback",  "xfbp",   "xfbn",   "nmos", 20.0, 0.6,  2, "out",     "cf",  "phi2"),
    ("feedback",  "xfbq",   "xfbr",   "pmos", 40.0, 0.5,  4, "out",     "cf",  "phi2b"),
    ("reset",     "xsump",  "xsumn",  "nmos",  4.0, 0.6,  1, "vcmi",    "sum", "phi1e"),
    ("reset",     "xdump",  "xdumn",  "nmos",  2.0, 0.6,  1, "sum",     "sum", "phi1eb"),
]

# Clock complements and the output short sit once, on the axis.
#  instance   model   w(um)  l(um)  ng  outer   inner    gate
AXIS_DEVICES = [
    ("xphi1p",  "pmos", 16.0,  0.5,   2, "avdd",  "phi1b",  "phi1"),
    ("xphi1ep", "pmos",  4.0,  0.5,   1, "avdd",  "phi1eb", "phi1e"),
    ("xphi2p",  "pmos", 16.0,  0.5,   2, "avdd",  "phi2b",  "phi2"),
    ("xshortp", "pmos", 32.0,  0.5,   4, "outp",  "outn",   "phi2"),
    ("xshortn", "nmos", 16.0,  0.6,   2, "outp",  "outn",   "phi2b"),
    ("xphi2n",  "nmos",  8.0,  0.6,   2, "avss",  "phi2b",  "phi2"),
    ("xphi1en", "nmos",  2.0,  0.6,   1, "avss",  "phi1eb", "phi1e"),
    ("xphi1n",  "nmos",  8.0,  0.6,   2, "avss",  "phi1b",  "phi1"),
]

SIDES = {
    "p": {"sign": 1, "cs": "cs_p", "cf": "cf_p", "sum": "sump", "in": "inp", "out": "outp", "cross": "inn",
          "select_n": "down", "select_p": "upb", "shield": "avss"},
    "n": {"sign": -1, "cs": "cs_n", "cf": "cf_n", "sum": "sumn", "in": "inn", "out": "outn", "cross": "inp",
          "select_n": "up", "select_p": "downb", "shield": "avss"},
}

# A clock edge couples into its own complement while the complement still
# sits at the opposite rail, and drives it past that rail. An avss shield or a
# quiet net parts each complement from its clock. This matters most for
# phi1eb, whose small inverter loads only two dummy gates.
COMPLEMENTS = {"phi1b": "phi1", "phi1eb": "phi1e", "phi2b": "phi2"}

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------
# channel tracks (M4), outward from the axis, with a row between the input
# and the plates that holds the cs neutralizing line and an avss shield
TRACKS = ["phi2b", "vcmi", "phi1b", "shield", "phi2", "phi1", "phi1e", "mid", "midb",
          "select_n", "select_p", "vcm", "refn", "refp", "in", "avss", "cs", "sum", "cf"]
TRACK_Y = 6.6
TRACK_PITCH = 0.85
TRACK_WIDTH = 0.5
OUT_Y = 5.4                             # output track along the axis band
OUT_WIDTH = 0.8

# lanes (M3) that join the two channels at the west edge
WEST_LANES = ["avdd", "phi1b", "vcm", "phi2b", "refn", "refp", "vcmi", "mid", "midb",
              "phi1", "phi1e", "phi2"]
WEST_X = 0.7
WEST_PITCH = 0.8
PIN_X = 0.5                             # west ends of the side's own tracks

# The input switches couple each input to its own plates through their own
# Metal1 stripes, about 1.3 fF to each plate, which no routing removes. Lines
# of the other side's input run along the west ends of the plate tracks and
# cancel it for a differential input step. The lengths were set on the Magic
# extraction, leaving under 0.2 fF of own less other input on each plate.
NEUTRAL = {"cs": 6.0, "cf": 6.3}
NEUTRAL_GAP = 0.25                      # cf line to the cf track

# switch rows
SLOT_X = 13.0
SLOT_GAP = 1.2
STUB_PITCH = 0.7
STUB = 0.3
GUARD = 0.3                             # avss Metal1 between slots
PTAP_Y = (23.0, 23.8)
ROW_N = 24.6
NWELL_Y = 36.2
ROW_P = 36.9
NTAP_Y = (48.2, 49.2)

# axis band
AXIS_Y = -4.0                           # common base of the axis devices
AXIS_X = 12.8
AXIS_GAP = 1.4
# Band tracks (M4) over the axis devices, upward. phi1eb takes no west lane
# and no channel track. It rises straight from the band row on the axis to
# the reset slots.
AXIS_TRACKS = ["phi2b", "avss", "phi1b", "avss", "phi1eb", "avss", "phi2", "phi1", "phi1e"]
AXIS_TRACK_Y = -3.4

ARRAY_Y = 6.8                           # MIM edge of the dummy row next to the axis
FINGER = 2.0                            # summing-node finger, TopMetal1
ISLAND = 2.2

#------------------------------------------------------------------------------
# Rules
#------------------------------------------------------------------------------
TOP_VIA = 0.42
WELL_MARGIN = 0.62
SPACE = 0.24                            # M1 to M5 space of wide lines


#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------
class Drawing(Sheet):
    """The top cell and the nets of the wires drawn in it."""

    def __init__(self, layout):
        super().__init__(layout, "mdac")
        self.tracks = {}                # (side, net): x values the track must reach
        self.risers = {}                # net: x values of stubs that run down to the band

    def place(self, cell, x, y, sign=1):
        rotation = db.Trans.R0 if sign > 0 else db.Trans.M0
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, um(x), um(sign * y))))

    def label(self, name, text, x, y):
        number, _ = LAYERS[name]
        self.cell.shapes(self.layout.layer(number, PIN)).insert(box(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def free(self, net, x_low, x_high, y_low, y_high):
        """The first stub position in x_low to x_high clear of all M3 drawn."""
        x = x_low + STUB / 2
        while x <= x_high - STUB / 2 + 1e-6:
            grown = box(x - STUB / 2, y_low, x + STUB / 2, y_high).enlarged(um(SPACE + 0.01), um(SPACE + 0.01))
            if not any(name == "M3" and grown.overlaps(shape) for name, _, shape in self.wires):
                return x
            x += 0.05
        raise RuntimeError(f"mdac: no room for a {net} stub between x = {x_low} and {x_high}")


class Side:
    """One half of the drawing, in P-side coordinates and P-side net names."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.name = name
        self.sign = SIDES[name]["sign"] if name in SIDES else 1
        self.nets = SIDES.get(name, {})

    def net(self, local):
        return self.nets.get(local, local)

    def draw(self, layer, x1, y1, x2, y2):
        self.drawing.draw(layer, x1, self.sign * y1, x2, self.sign * y2)

    def wire(self, layer, net, x1, y1, x2, y2):
        self.drawing.wire(layer, self.net(net), x1, self.sign * y1, x2, self.sign * y2)

    def place(self, cell, x, y):
        self.drawing.place(cell, x, y, self.sign)

    def reach(self, net, x):
        self.drawing.tracks.setdefault((self.name, net), []).append(x)

    def stub(self, net, x, y_top):
        """An M3 stub from a strap down to the net's track."""
        y_track = track_y(net)
        low = min(y_track - TRACK_WIDTH / 2, y_top)
        high = max(y_track + TRACK_WIDTH / 2, y_top)
        self.wire("M3", net, x - STUB / 2, low, x + STUB / 2, high)
        if net in TRACKS:
            self.reach(net, x)
        else:
            self.drawing.risers.setdefault(net, []).append(x)


def track_y(net):
    if net not in TRACKS and net in AXIS_TRACKS:
        return axis_track_y(net)
    if net == "cross":
        return track_y("cf") + TRACK_WIDTH + NEUTRAL_GAP
    return OUT_Y if net == "out" else TRACK_Y + TRACK_PITCH * TRACKS.index(net)


def axis_track_y(net):
    return AXIS_TRACK_Y + TRACK_PITCH * AXIS_TRACKS.index(net)


def extent(cell, name, drawing):
    shapes = db.Region(cell.begin_shapes_rec(drawing.layer(name)))
    return sorted((b.left / 1000, b.right / 1000) for b in (p.bbox() for p in shapes.each()))


def tap(sheet, x1, y1, x2, y2, net, kind):
    """A substrate (p) or well (n) tie with its M1."""
    sheet.draw("Activ", x1, y1, x2, y2)
    if kind == "p":
        sheet.draw("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    sheet.wire("M1", net, x1, y1, x2, y2)
    columns = max(1, int((x2 - x1 - 0.14 - CONT) // CONT_PITCH) + 1)
    rows = max(1, int((y2 - y1 - 0.14 - CONT) // CONT_PITCH) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * CONT_PITCH + CONT) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * CONT_PITCH + CONT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * CONT_PITCH, y0 + row * CONT_PITCH
            sheet.draw("Cont", x, y, x + CONT, y + CONT)


class Mos:
    """A PCell transistor with M2 straps on its two diffusion sets and its gate.

    The even diffusion stripes go to the bottom strap, the odd ones to the top
    strap, and the gate strap runs above the active area. reach widens a strap
    to the x values given.
    """

    def __init__(self, sheet, model, width, length, fingers, x, y, bottom, top, gate, reach=None):
        name = "nmosHV" if model == "nmos" else "pmosHV"
        cell = sheet.drawing.pcell(name, w=f"{width:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
        sheet.place(cell, x, y)
        self.h = width / fingers
        stripes = [(x + left, x + right) for left, right in extent(cell, "M1", sheet.drawing)]
        gates = [(x + left, x + right) for left, right in extent(cell, "GatPoly", sheet.drawing)]
        self.x1, self.y1 = x, y
        self.x2 = stripes[-1][1] + 0.07
        self.y2 = y + self.h
        self.nets = {"bottom": bottom, "top": top, "gate": gate}
        self.extents = {}
        reach = reach or {}

        strap = 0.5 if self.h >= 2.4 else 0.4 if self.h >= 1.9 else 0.3
        self.spans = {"bottom": (y + 0.2, y + 0.2 + strap), "top": (self.y2 - 0.2 - strap, self.y2 - 0.2),
                      "gate": (self.y2 + 0.22, self.y2 + 0.52)}

        # diffusion straps
        for side, net, chosen in (("bottom", bottom, stripes[0::2]), ("top", top, stripes[1::2])):
            low, high = self.spans[side]
            centre = (low + high) / 2
            for left, right in chosen:
                middle = (left + right) / 2
                sheet.draw("M1", middle - 0.13, centre - 0.145, middle + 0.13, centre + 0.145)
                sheet.draw("V1", middle - VIA / 2, centre - VIA / 2, middle + VIA / 2, centre + VIA / 2)
            x_low, x_high = reach.get(side, (x, self.x2))
            self.extents[side] = (min(x, x_low), max(self.x2, x_high))
            sheet.wire("M2", net, self.extents[side][0], low, self.extents[side][1], high)

        # gate bar and strap
        poly_left, poly_right = gates[0][0], gates[-1][1]
        sheet.draw("GatPoly", poly_left, self.y2 + 0.12, poly_right, self.y2 + 0.62)
        low, high = self.spans["gate"]
        sheet.draw("M1", poly_left, low, poly_right, high)
        for left, right in gates:
            middle = (left + right) / 2
            sheet.draw("Cont", middle - CONT / 2, self.y2 + 0.29, middle + CONT / 2, self.y2 + 0.45)
            sheet.draw("V1", middle - VIA / 2, self.y2 + 0.275, middle + VIA / 2, self.y2 + 0.465)
        x_low, x_high = reach.get("gate", (poly_left, poly_right))
        self.extents["gate"] = (min(poly_left, x_low), max(poly_right, x_high))
        sheet.wire("M2", gate, self.extents["gate"][0], low, self.extents["gate"][1], high)

    def side_of(self, net):
        return [side for side, name in self.nets.items() if name == net]


#------------------------------------------------------------------------------
# Switch rows
#------------------------------------------------------------------------------
def stub_x(x, index):
    return x + 0.3 + STUB_PITCH * index


def draw_slot(sheet, x, devices):
    """One column of switches: the first device on the NMOS row, then either a
    PMOS above it or a second NMOS stacked on the first.

    Each net of the slot gets one stub, at the slot's next stub position,
    and an avss stub parts a clock from its own complement.
    """
    order = []
    for device in devices:
        for net in (device[8], device[7], device[9]):
            if net not in order:
                order.append(net)

    # The input stub is kept away from the plate stub, with the gate stubs
    # between them, and faces the other input slot's, since every fF from the
    # input to a plate couples the input step into the residue.
    if "in" in order:
        plate = devices[0][8]
        order = [plate] + [net for net in order if net not in ("in", plate)] + ["in"]
        if devices[0][0] == "track":
            order.reverse()
    pairs = {frozenset(pair) for pair in COMPLEMENTS.items()}
    for index in range(len(order) - 1, 0, -1):
        if frozenset(order[index - 1:index + 1]) in pairs:
            order.insert(index, "shield")
    stubs = {net: stub_x(x, index) for index, net in enumerate(order)}

    drawn = []
    y = ROW_N
    for _, _, _, model, width, length, fingers, outer, inner, gate in devices:
        if model == "pmos":
            y = ROW_P
        reach = {"bottom": (x, stubs[outer] + STUB / 2 + 0.05), "top": (x, stubs[inner] + STUB / 2 + 0.05),
                 "gate": (x + 0.3, stubs[gate] + STUB / 2 + 0.05)}
        device = Mos(sheet, model, width, length, fingers, x, y, outer, inner, gate, reach)
        drawn.append(device)
        y = device.y2 + 2.0

    tops = {}
    for net, position in stubs.items():
        if net != "shield":
            tops[net] = max(device.spans[side][1] for device in drawn for side in device.side_of(net))
            sheet.stub(net, position, tops[net])

    # The shield runs from the lower of its neighbours' tracks to the shorter
    # stub's end, and meets avss on the tie strap and the channel shield.
    if "shield" in stubs:
        index = order.index("shield")
        neighbours = order[index - 1], order[index + 1]
        low = min(track_y(net) for net in neighbours if net in TRACKS) - TRACK_WIDTH / 2
        high = min(tops[net] for net in neighbours) + 0.3
        position = stubs["shield"]
        sheet.wire("M3", "shield", position - STUB / 2, low, position + STUB / 2, high)
    return max(max(device.x2 for device in drawn), max(stubs.values()) + STUB / 2)


def draw_switches(sheet):
    """The slots of one side with guards between them, the substrate tie
    under them and the well over the PMOS row. Returns the east end of the
    slots and of the well."""
    slots = []
    for device in SWITCHES:
        if not slots or slots[-1][0] != device[0]:
            slots.append((device[0], []))
        slots[-1][1].append(device)

    x = SLOT_X
    well_east = SLOT_X
    for index, (_, devices) in enumerate(slots):
        # The guard stops the Metal1 coupling from one slot's edge stripe to
        # the next, such as input to output between the track and feedback slots.
        if index:
            middle = x - SLOT_GAP / 2
            sheet.wire("M1", "avss", middle - GUARD / 2, PTAP_Y[0], middle + GUARD / 2, NTAP_Y[0] - 0.6)
        east = draw_slot(sheet, x, devices)
        if any(device[3] == "pmos" for device in devices):
            well_east = east
        x = east + SLOT_GAP
    east = x - SLOT_GAP

    tap(sheet, SLOT_X, PTAP_Y[0], east, PTAP_Y[1], "avss", "p")
    sheet.draw("NWell", SLOT_X - WELL_MARGIN, NWELL_Y, well_east + WELL_MARGIN, NTAP_Y[1] + WELL_MARGIN)
    tap(sheet, SLOT_X, NTAP_Y[0], well_east, NTAP_Y[1], "avdd", "n")
    return east, well_east


#------------------------------------------------------------------------------
# Axis band
#------------------------------------------------------------------------------
def draw_axis(drawing):
    """Clock complements and output short, one row on the axis, PMOS in the
    west well. Returns the devices and the x of the substrate tie."""
    axis = Side(drawing, "axis")
    height = max(width / fingers for _, _, width, _, fingers, *_ in AXIS_DEVICES)
    tap(axis, AXIS_X, AXIS_Y, AXIS_X + 1.0, AXIS_Y + height, "avdd", "n")

    x = AXIS_X + 1.0 + AXIS_GAP
    devices = []
    well_east = None
    for name, model, width, length, fingers, outer, inner, gate in AXIS_DEVICES:
        if model == "nmos" and well_east is None:
            well_east = devices[-1].x2 + WELL_MARGIN
            x = well_east + 1.8
        pitch = length + 0.38
        reach = {"gate": (x, x + fingers * pitch + 0.3)}
        device = Mos(axis, model, width, length, fingers, x, AXIS_Y, outer, inner, gate, reach)
        devices.append(device)
        x = device.x2 + AXIS_GAP
    axis.draw("NWell", AXIS_X - WELL_MARGIN, AXIS_Y - WELL_MARGIN, well_east, AXIS_Y + height + 0.8)
    tap(axis, x, AXIS_Y, x + 1.0, AXIS_Y + height, "avss", "p")
    return devices, x


def axis_stubs(drawing, devices, west, avss_x):
    """Stubs from the axis devices to the band tracks, and to the output
    tracks. The avss rows run east to the avss lane at avss_x."""
    band = {net: [west[net]] if net in west else list(drawing.risers[net]) for net in AXIS_TRACKS if net != "avss"}
    for device in devices:
        for side, net in device.nets.items():
            if net in ("avdd", "avss"):
                continue
            if net in ("outp", "outn"):
                sheet = Side(drawing, "p" if net == "outp" else "n")
                target = sheet.sign * track_y("out")
            else:
                target = axis_track_y(net)
            low, high = device.spans[side]
            y_low, y_high = min(low, target - TRACK_WIDTH / 2), max(high, target + TRACK_WIDTH / 2)
            x = drawing.free(net, *device.extents[side], y_low, y_high)
            drawing.wire("M3", net, x - STUB / 2, y_low, x + STUB / 2, y_high)
            if net in ("outp", "outn"):
                sheet.reach("out", x)
            else:
                band[net].append(x)
    west_end = min(min(xs) for xs in band.values())
    for index, net in enumerate(AXIS_TRACKS):
        y = AXIS_TRACK_Y + TRACK_PITCH * index
        x1, x2 = (west_end, avss_x) if net == "avss" else (min(band[net]), max(band[net]))
        drawing.wire("M4", net, x1 - STUB / 2, y - TRACK_WIDTH / 2, x2 + STUB / 2, y + TRACK_WIDTH / 2)


#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------
def rows_y():
    first = ARRAY_Y
    second = first + UNIT + GAP
    third = second + UNIT + CENTRE_GAP
    return [first, second, third, third + UNIT + GAP]


def draw_array(sheet, x0, lanes, east):
    """One side's units, dummy ring, summing-node plate and bottom-plate lines."""
    drawing = sheet.drawing
    rows = rows_y()
    columns = [x0 + index * (UNIT + GAP) for index in range(COLUMNS)]
    unit = drawing.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    margin = 0.6                        # Metal5 around the MIM, as the PCell draws it
    inset = 0.13                        # TopMetal1 inside the MIM, likewise

    nets = {(row, column): net for _, side, row, column, net in UNITS if side == sheet.name}
    dummy = {(row, column) for row in range(ROWS) for column in range(COLUMNS)
             if row not in ACTIVE_ROWS or column not in ACTIVE_COLUMNS}
    for (row, column) in sorted(dummy | set(nets)):
        x, y = columns[column], rows[row]
        sheet.place(unit, x, y)
        net = "avss" if (row, column) in dummy else nets[(row, column)]
        sheet.wire("M5", net, x - margin, y - margin, x + UNIT + margin, y + UNIT + margin)

    # dummy ring, both plates on avss, open across the centre gap
    for (row, column) in dummy:
        x, y = columns[column], rows[row]
        for step_row, step_column in ((0, 1), (1, 0)):
            other = (row + step_row, column + step_column)
            if other not in dummy or (row, other[0]) == ACTIVE_ROWS:
                continue
            if step_column:
                x1, x2 = x + UNIT - inset, columns[other[1]] + inset
                y1, y2 = y + inset, y + UNIT - inset
            else:
                x1, x2 = x + inset, x + UNIT - inset
                y1, y2 = y + UNIT - inset, rows[other[0]] + inset
            sheet.draw("TM1", x1, y1, x2, y2)
            if step_column:
                sheet.wire("M5", "avss", x1 - margin, y1 - inset - margin, x2 + margin, y2 + inset + margin)
            else:
                sheet.wire("M5", "avss", x1 - inset - margin, y1 - margin, x2 + inset + margin, y2 + margin)
            middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
            sheet.draw("TV1", middle_x - TOP_VIA / 2, middle_y - TOP_VIA / 2,
                       middle_x + TOP_VIA / 2, middle_y + TOP_VIA / 2)

    # summing-node plate over the active units and the centre gap
    first, last = columns[ACTIVE_COLUMNS[0]], columns[ACTIVE_COLUMNS[-1]] + UNIT
    bottom, top = rows[ACTIVE_ROWS[0]], rows[ACTIVE_ROWS[-1]] + UNIT
    sheet.draw("TM1", first + inset, bottom + inset, last - inset, top - inset)
    finger_y = (rows[ACTIVE_ROWS[0]] + UNIT + rows[ACTIVE_ROWS[1]]) / 2
    sheet.draw("TM1", lanes["sum"] - ISLAND / 2, finger_y - FINGER / 2, east + ISLAND / 2, finger_y + FINGER / 2)
    for x in (lanes["sum"], east):
        sheet.wire("M5", "sum", x - ISLAND / 2, finger_y - ISLAND / 2, x + ISLAND / 2, finger_y + ISLAND / 2)
        sheet.wire("M4", "sum", x - ISLAND / 2, finger_y - ISLAND / 2, x + ISLAND / 2, finger_y + ISLAND / 2)
        sheet.draw("TV1", x - TOP_VIA / 2, finger_y - TOP_VIA / 2, x + TOP_VIA / 2, finger_y + TOP_VIA / 2)
    # The lane runs on over the cs track, since the cf track crosses it too.
    sheet.wire("M3", "sum", lanes["sum"] - 0.3, track_y("cs") - TRACK_WIDTH / 2,
               lanes["sum"] + 0.3, finger_y + ISLAND / 2)
    sheet.reach("sum", lanes["sum"])

    # Bottom-plate lines under the active rows, mirrored about the centre gap
    # with cf next to it in one row and cs in the other, so that the
    # summing-node plate sees both alike.
    line_y = {"cs": [], "cf": []}
    for index, row in enumerate(ACTIVE_ROWS):
        edge, step = (rows[row] + UNIT, -1) if index == 0 else (rows[row], 1)
        for offset, net in zip((1.96, 3.96), ("cf", "cs") if index == 0 else ("cs", "cf")):
            sites = [columns[c] for (r, c), name in nets.items() if r == row and name == net]
            y = edge + step * offset
            line_y[net].append(y)
            if sites:
                sheet.wire("M4", net, lanes["cs"] - 0.3, y - 0.5, max(sites) + UNIT, y + 0.5)
    for net in ("cs", "cf"):
        sheet.wire("M3", net, lanes[net] - 0.3, track_y(net) - TRACK_WIDTH / 2,
                   lanes[net] + 0.3, max(line_y[net]) + 0.5)
        sheet.reach(net, lanes[net])
    sheet.reach("cs", lanes["cf"])

    # avss lines under the dummy rows
    for row in range(ROWS):
        if row not in ACTIVE_ROWS:
            centre = rows[row] + UNIT / 2
            sheet.wire("M4", "avss", lanes["avss"] - 0.3, centre - 1.0, columns[-1] + UNIT, centre + 1.0)
    return finger_y


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------
def draw(layout):
    """Draw the cell mdac into layout and return it."""
    if abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError("mdac: the layout must have a database unit of 1 nm")
    drawing = Drawing(layout)
    sides = {name: Side(drawing, name) for name in SIDES}

    # switches, then the axis band
    for sheet in sides.values():
        slots_east, well_east = draw_switches(sheet)
    devices, axis_tie = draw_axis(drawing)

    # lanes west and east of the switches
    cross_x = {name: WEST_X + WEST_PITCH * index for index, name in enumerate(sides)}
    west = {net: WEST_X + WEST_PITCH * (index + len(sides)) for index, net in enumerate(WEST_LANES)}
    lanes = {"cs": slots_east + 1.2}
    lanes["sum"] = lanes["cs"] + 1.8
    lanes["cf"] = lanes["sum"] + 1.8
    lanes["avss"] = max(lanes["cf"] + 1.2, axis_tie + 1.0 + 0.8)
    x0 = lanes["sum"] + ISLAND / 2 + 1.2 + 0.6
    east = x0 + COLUMNS * UNIT + (COLUMNS - 1) * GAP + 0.6 + 1.2 + ISLAND / 2

    for net, x in west.items():
        width = 0.6 if net == "avdd" else STUB
        reach = NTAP_Y[1] if net == "avdd" else track_y(net) + TRACK_WIDTH / 2
        drawing.wire("M3", net, x - width / 2, -reach, x + width / 2, reach)
        if net != "avdd":
            for sheet in sides.values():
                sheet.reach(net, x)
    drawing.wire("M3", "avss", lanes["avss"] - 0.3, -NTAP_Y[1], lanes["avss"] + 0.3, NTAP_Y[1])

    # lanes of the other side's input, across the axis
    for name, sheet in sides.items():
        x = cross_x[name]
        sheet.wire("M3", "cross", x - STUB / 2, -track_y("in") - TRACK_WIDTH / 2,
                   x + STUB / 2, track_y("cross") + TRACK_WIDTH / 2)
        sides["n" if name == "p" else "p"].reach("in", x)

    # rails and tie straps
    for sheet in sides.values():
        sheet.wire("M2", "avss", SLOT_X, PTAP_Y[0], lanes["avss"] + 0.3, PTAP_Y[1])
        sheet.wire("M2", "avdd", west["avdd"] - 0.3, NTAP_Y[0], well_east, NTAP_Y[1])
    rail = (AXIS_Y + 0.2, AXIS_Y + 0.6)
    last_avdd = max(device.x2 for device in devices if device.nets["bottom"] == "avdd")
    first_avss = min(device.x1 for device in devices if device.nets["bottom"] == "avss")
    drawing.wire("M2", "avdd", west["avdd"] - 0.3, rail[0], last_avdd, rail[1])
    drawing.wire("M2", "avss", first_avss, rail[0], lanes["avss"] + 0.3, rail[1])

    axis_stubs(drawing, devices, west, lanes["avss"])

    # arrays
    for sheet in sides.values():
        finger_y = draw_array(sheet, x0, lanes, east)
        sheet.reach("out", east + ISLAND / 2)

    # channel tracks, the shield as long as the complements beside it
    for name, sheet in sides.items():
        for net in ("in", "select_n", "select_p"):
            sheet.reach(net, PIN_X)
        guarded = [x for net in ("phi1b", "phi2") for x in drawing.tracks[(name, net)]]
        sheet.reach("shield", min(guarded))
        sheet.reach("shield", max(guarded))
    for (name, net), xs in drawing.tracks.items():
        width = OUT_WIDTH if net == "out" else TRACK_WIDTH
        y = track_y(net)
        sides[name].wire("M4", net, min(xs) - STUB / 2, y - width / 2, max(xs) + STUB / 2, y + width / 2)

    # neutralizing lines, the cs one in the avss shield's row
    for name, sheet in sides.items():
        start = {net: min(drawing.tracks[(name, net)]) - STUB / 2 for net in ("cs", "sum", "cf")}
        ends = {net: start[net] + NEUTRAL[net] for net in NEUTRAL}
        if ends["cf"] > start["sum"] - 0.3:
            raise RuntimeError("mdac: the cf neutralizing line reaches the sum stub")
        x = cross_x[name] - STUB / 2
        for net, row in (("cs", "avss"), ("cf", "cross")):
            y = track_y(row)
            sheet.wire("M4", "cross", x, y - TRACK_WIDTH / 2, ends[net], y + TRACK_WIDTH / 2)
        y = track_y("avss")
        sheet.wire("M4", "avss", ends["cs"] + 0.6, y - TRACK_WIDTH / 2, lanes["avss"] + 0.3, y + TRACK_WIDTH / 2)

    # ports
    for name, sheet in sides.items():
        sign = sheet.sign
        for net in ("in", "select_n", "select_p"):
            drawing.label("M4", sheet.net(net), PIN_X, sign * track_y(net))
        drawing.label("M4", sheet.net("sum"), east, sign * finger_y)
        drawing.label("M4", sheet.net("out"), east, sign * OUT_Y)
    for net in ("avdd", "vcm", "refn", "refp", "vcmi", "mid", "midb", "phi1", "phi1e", "phi2"):
        drawing.label("M3", net, west[net], 0.0)
    drawing.label("M3", "avss", lanes["avss"], 0.0)

    drawing.join()

    drawing.fill_oxide()

    drawing.check()
    return drawing.cell


if __name__ == "__main__":
    write(draw, OUTPUT)
