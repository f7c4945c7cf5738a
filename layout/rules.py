#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rules.py   latch-up and wide-metal spacing checks on a GDS
#------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers      (layer, datatype)
ACTIV           = (1, 0)
NSD_BLOCK       = (7, 21)
PSD             = (14, 0)
IND             = (27, 0)
NWELL           = (31, 0)
PWELL_BLOCK     = (46, 21)
DIGISUB         = (60, 0)
METAL1          = (8, 0)
METAL2          = (10, 0)
METAL3          = (30, 0)
METAL4          = (50, 0)
METAL5          = (67, 0)
TOPMETAL2       = (134, 0)

TIE_REACH       = 20.0
CIRCLE_POINTS   = 256
PLACES          = 5

# rule      layer name   layer      wider than  run above  space
SPACING = [
    ("M1.e",   "Metal1",    METAL1,     0.30,      1.0,   0.22),
    ("M1.f",   "Metal1",    METAL1,    10.0,      10.0,   0.60),
    ("M2.e",   "Metal2",    METAL2,     0.39,      1.0,   0.24),
    ("M2.f",   "Metal2",    METAL2,    10.0,      10.0,   0.60),
    ("M3.e",   "Metal3",    METAL3,     0.39,      1.0,   0.24),
    ("M3.f",   "Metal3",    METAL3,    10.0,      10.0,   0.60),
    ("M4.e",   "Metal4",    METAL4,     0.39,      1.0,   0.24),
    ("M4.f",   "Metal4",    METAL4,    10.0,      10.0,   0.60),
    ("M5.e",   "Metal5",    METAL5,     0.39,      1.0,   0.24),
    ("M5.f",   "Metal5",    METAL5,    10.0,      10.0,   0.60),
    ("TM2.bR", "TopMetal2", TOPMETAL2,  5.0,      50.0,   5.00),
]

NEEDED = [ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB, IND, METAL1,
          METAL2, METAL3, METAL4, METAL5, TOPMETAL2]


class RuleError(Exception):
    pass


# -- reading -------------------------------------------------------------------

def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} needs --top, its top cells are: {names}")
        cell = tops[0]
    return layout, cell


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def __call__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def dbu(self, microns):
        return round(microns / self.layout.dbu)


# -- LU.b ----------------------------------------------------------------------

def latchup(shapes):
    activ = shapes(ACTIV)
    psd = shapes(PSD)
    nwell = shapes(NWELL)

    # derived layers of the kit deck (pwell, nactiv, pactiv, ptap, nact_fet)
    digisub = shapes(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(shapes.cell.bbox()) - shapes(PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (psd | shapes(NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nplus = nactiv & pwell

    # Every part of an N+ area must lie within a true circle of the reach,
    # whereas the kit deck flags only areas wholly beyond its octagon sizing.
    # The circle is inscribed, so the reach is short by at most 2 nm.
    radius = shapes.dbu(TIE_REACH)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    reach = ptap.minkowski_sum(circle).merged() if not ptap.is_empty() else db.Region()

    far = (nplus - reach).merged()
    if nplus.is_empty():
        note = "no N+ active outside a well"
    else:
        note = (f"{plural(nplus.merged().count(), 'N+ area')} outside a well, "
                f"{plural(ptap.merged().count(), 'substrate tie')}, reach {TIE_REACH:g} um")
    return far, note


# -- M1.e M1.f Mn.e Mn.f TM2.bR ------------------------------------------------

def wide_spacing(shapes, layer, width, run, space, exclude=None):
    metal = shapes(layer)

    # wide part by the kit's opening at half the width, so a line exactly as
    # wide as the bound is not wide
    half = shapes.dbu(width / 2)
    wide = metal - exclude if exclude is not None else metal
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region(), metal

    # Space is checked on the metal alone and kept where one edge is wide.
    # The kit deck checks the metal against its wide part, where coincident
    # edges shield, so it never flags two wide lines at a short space.
    pairs = metal.space_check(shapes.dbu(space), False, db.Metrics.Euclidian,
                              None, shapes.dbu(run) + 1, None)
    markers = db.Region()
    for pair in pairs.each():
        if any((db.Edges(edge) & wide).length() > 0 for edge in (pair.first, pair.second)):
            markers.insert(pair.normalized().polygon(0))
    return markers.merged(), metal


# -- all rules -----------------------------------------------------------------

def check(path, top=None):
    """Violation regions and a note for every rule, in rule order."""
    layout, cell = load(path, top)
    shapes = Shapes(layout, cell)
    if all(shapes(layer).is_empty() for layer in NEEDED):
        raise RuleError(f"{cell.name} in {path} has none of the layers the rules need")

    results = [("LU.b", *latchup(shapes))]
    for rule, name, layer, width, run, space in SPACING:
        exclude = shapes(IND) if layer == TOPMETAL2 else None
        markers, metal = wide_spacing(shapes, layer, width, run, space, exclude)
        if metal.is_empty():
            note = f"no {name} drawn"
        else:
            note = f"{name} wider than {width:g} um, run above {run:g} um, space {space:.2f} um"
        results.append((rule, markers, note))
    return layout, cell, results


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args(argv)

    try:
        layout, cell, results = check(args.gds, args.top)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    total = 0
    for rule, markers, note in results:
        count = markers.count()
        total += count
        print(f"{rule:<7} {count:>5}  {note}")
        for polygon in list(markers.each())[:PLACES]:
            print(f"{'':<15}at {place(polygon.bbox(), layout.dbu)}")
        if count > PLACES:
            print(f"{'':<15}and {count - PLACES} more")

    print(f"rules.py: {plural(total, 'violation')} in {cell.name} of {args.gds}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
