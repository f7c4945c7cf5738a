#------------------------------------------------------------------------------
# sheet.py   drawing primitives shared by the leaf layouts
#------------------------------------------------------------------------------
# Every wire carries its net, so join() puts vias where one net's wires
# overlap on neighbouring layers and shorts() lists wires of different nets
# that touch. device_row() and channel() draw rows of kit PCells on tie
# strips, each row with a channel of Metal4 tracks above it. Coordinates are
# in um.
import klayout.db as db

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
# Sheet
#------------------------------------------------------------------------------
class Sheet:
    """The cell, its PCell variants and the nets of its wires."""

    def __init__(self, layout, name):
        if db.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError(f"{name}: the SG13_dev PCell library is not loaded, "
                               "set KLAYOUT_PATH to the kit's klayout folder")
        self.name = name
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
            raise ValueError(f"{self.name}: no room for {name} in {area}")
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

    def fill_oxide(self):
        """Thick oxide over the gaps that the PCells' own ThickGateOx leaves
        under the space between neighbours in a row."""
        oxide = self.layer("ThickGateOx")
        drawn = db.Region(self.cell.begin_shapes_rec(oxide)).merged()
        closed = drawn.sized(um(0.43), um(0.43), 5).sized(-um(0.43), -um(0.43), 5)
        self.cell.shapes(oxide).insert(closed - drawn)

    def port(self, layer, net, x, y):
        """A pin square and its label on the given metal, centred at (x, y)."""
        self.cell.shapes(self.layer(layer, PIN)).insert(box(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        self.cell.shapes(self.layer(layer, TEXT)).insert(db.Text(net, db.Trans(um(x), um(y))))

    def check(self):
        """KLayout ends with status 0 on sys.exit, so failures raise instead."""
        problems = self.shorts()
        if problems:
            print("\n".join(problems[:40]))
            raise RuntimeError(f"{self.name}: {len(problems)} wires of different nets touch")


def write(draw, output):
    """Draw one cell into a fresh layout and write it, for a script's main."""
    import os
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(output, options)
    print(f"{cell.name}: wrote {output}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


#------------------------------------------------------------------------------
# Ties and devices
#------------------------------------------------------------------------------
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


def transistor(sheet, device, x, y, units=1):
    """One PCell of a device (or one of its units) with its three straps.

    device is (model, w, l, ng, drain, gate, source, bulk) in um. The source
    strap runs below the active area, the drain strap across it and the gate
    strap above the poly bar. Returns the right end of the straps, the top of
    the poly bar and the stubs (x, strap bottom, net) that climb to the
    channel.
    """
    model, width, length, fingers, drain, gate, source, bulk = device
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
    # A finger under 0.34 um puts the drain strap too close to the gate
    # strap, so the drain strap moves down into the active area, and its
    # Metal1 pad widens to the minimum Metal1 area.
    strap = 0.4 if finger >= 1.5 else WIRE
    centre = min(y + finger / 2, top + 0.22 - 0.24 - strap / 2)
    pad = 0.13 if finger >= 0.34 else 0.16
    for left, stripe_right in stripes[1::2]:
        middle = (left + stripe_right) / 2
        sheet.draw("M1", middle - pad, centre - strap / 2, middle + pad, centre + strap / 2)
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


#------------------------------------------------------------------------------
# Rows and channels
#------------------------------------------------------------------------------
def device_row(sheet, devices, names, y, matched=False):
    """Devices of one row on their tie strips. Returns stubs and the row top.

    devices maps each name to its tuple for transistor(). A row may hold
    both models, each group on its own tie strip. In a matched row every
    device is split into units of ng = 2, and a name stands in the row once
    for each unit.
    """
    units = {name: devices[name][3] // 2 for name in names} if matched else {}
    if matched:
        for name in set(names):
            if names.count(name) != units[name]:
                raise RuntimeError(f"{sheet.name}: {name} needs {units[name]} units in its row")
    active = y + ACTIVE_ABOVE_TAP

    # devices, grouped by model and bulk net, one tie strip each
    stubs, groups = [], []
    x, top = 0.0, active
    for name in names:
        kind = (devices[name][0], devices[name][7])
        if groups and groups[-1][0] != kind:
            x += WELL_GAP
        if not groups or groups[-1][0] != kind:
            groups.append([kind, x, x])
        right, gate_top, device_stubs = transistor(sheet, devices[name], x, active, units.get(name, 1))
        stubs += device_stubs
        groups[-1][2] = right
        top = max(top, gate_top)
        x = right + DEVICE_GAP

    for (model, bulk), left, right in groups:
        end = right + 1.0
        stubs.append(tie(sheet, left, y, end, bulk, "n" if model == "pmos" else "p"))
        if model == "pmos":
            sheet.draw("NWell", left - 0.8, y - 0.4, end + 0.4, top)
    return stubs, top


def channel(stubs, y):
    """One Metal4 track for each net of a row, stacked from y up."""
    nets = []
    for _, _, net in stubs:
        if net not in nets:
            nets.append(net)
    tracks = {net: y + WIRE / 2 + PITCH * index for index, net in enumerate(nets)}
    return tracks, y + PITCH * len(nets)
