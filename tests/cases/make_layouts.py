#!/usr/bin/env python3
#------------------------------------------------------------------------------
# make_layouts.py   known-answer layouts for the layout rule tests
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

TOP = "top"
DBU = 0.001

# GDS layers      (layer, datatype)
ACTIV           = (1, 0)
PSD             = (14, 0)
IND             = (27, 0)
NWELL           = (31, 0)
PWELL_BLOCK     = (46, 21)
METAL1          = (8, 0)
METAL2          = (10, 0)
METAL3          = (30, 0)
METAL4          = (50, 0)
METAL5          = (67, 0)
TOPMETAL2       = (134, 0)
UNUSED          = (63, 0)

# wide-line pairs   layer       wide   narrow  space  run    length
PAIRS = {
    "m1e_fail":    (METAL1,     0.31,  0.16,   0.21,   1.1,   4.0),
    "m1e_space":   (METAL1,     0.31,  0.16,   0.22,   1.1,   4.0),
    "m1e_width":   (METAL1,     0.30,  0.16,   0.21,   1.1,   4.0),
    "m1e_run":     (METAL1,     0.31,  0.16,   0.21,   1.0,   4.0),
    "m1e_both":    (METAL1,     0.31,  0.31,   0.21,   1.1,   4.0),
    "m1f_fail":    (METAL1,    10.1,   0.16,   0.59,  10.1,  14.0),
    "m1f_space":   (METAL1,    10.1,   0.16,   0.60,  10.1,  14.0),
    "m1f_width":   (METAL1,    10.0,   0.16,   0.59,  10.1,  14.0),
    "m1f_run":     (METAL1,    10.1,   0.16,   0.59,  10.0,  14.0),
    "m2e_fail":    (METAL2,     0.40,  0.20,   0.23,   1.1,   4.0),
    "m2e_space":   (METAL2,     0.40,  0.20,   0.24,   1.1,   4.0),
    "m2e_width":   (METAL2,     0.39,  0.20,   0.23,   1.1,   4.0),
    "m2e_run":     (METAL2,     0.40,  0.20,   0.23,   1.0,   4.0),
    "m2e_both":    (METAL2,     0.40,  0.40,   0.23,   1.1,   4.0),
    "m2f_fail":    (METAL2,    10.1,   0.20,   0.59,  10.1,  14.0),
    "m2f_space":   (METAL2,    10.1,   0.20,   0.60,  10.1,  14.0),
    "m2f_width":   (METAL2,    10.0,   0.20,   0.59,  10.1,  14.0),
    "m2f_run":     (METAL2,    10.1,   0.20,   0.59,  10.0,  14.0),
    "m3e_fail":    (METAL3,     0.40,  0.20,   0.23,   1.1,   4.0),
    "m4e_fail":    (METAL4,     0.40,  0.20,   0.23,   1.1,   4.0),
    "m5e_fail":    (METAL5,     0.40,  0.20,   0.23,   1.1,   4.0),
    "m5e_space":   (METAL5,     0.40,  0.20,   0.24,   1.1,   4.0),
    "m5e_width":   (METAL5,     0.39,  0.20,   0.23,   1.1,   4.0),
    "m5e_run":     (METAL5,     0.40,  0.20,   0.23,   1.0,   4.0),
    "m5f_fail":    (METAL5,    10.1,   0.20,   0.59,  10.1,  14.0),
    "m5f_space":   (METAL5,    10.1,   0.20,   0.60,  10.1,  14.0),
    "m5f_width":   (METAL5,    10.0,   0.20,   0.59,  10.1,  14.0),
    "m5f_run":     (METAL5,    10.1,   0.20,   0.59,  10.0,  14.0),
    "tm2_fail":    (TOPMETAL2,  5.1,   2.0,    4.9,   50.1,  60.0),
    "tm2_space":   (TOPMETAL2,  5.1,   2.0,    5.0,   50.1,  60.0),
    "tm2_width":   (TOPMETAL2,  5.0,   2.0,    4.9,   50.1,  60.0),
    "tm2_run":     (TOPMETAL2,  5.1,   2.0,    4.9,   50.0,  60.0),
}


# -- drawing -------------------------------------------------------------------

def new():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell(TOP)


def box(cell, layer, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(cell, left, bottom, right, top):
    box(cell, ACTIV, left, bottom, right, top)
    box(cell, PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)


def nplus(cell, left, bottom, right, top):
    box(cell, ACTIV, left, bottom, right, top)


def pair(cell, layer, wide, narrow, space, run, length, x=0.0, y=0.0):
    """A wide line along x and a shorter line centred above it."""
    box(cell, layer, x, y, x + length, y + wide)
    start = x + (length - run) / 2
    box(cell, layer, start, y + wide + space, start + run, y + wide + space + narrow)


# -- LU.b ----------------------------------------------------------------------

# A 1 um tie at the origin and an N+ bar whose far end is `reach` um beyond
# the tie's right edge.
def tie_and_bar(reach):
    layout, cell = new()
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 3, 0, 1 + reach, 1)
    return layout


# An N+ square whose far corner lies `offset` um beyond the tie's corner on
# both axes, at sqrt(2) * offset from it.
def tie_and_corner(offset):
    layout, cell = new()
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 1 + offset - 0.5, 1 + offset - 0.5, 1 + offset, 1 + offset)
    return layout


def bars_no_tie(count):
    layout, cell = new()
    for index in range(count):
        nplus(cell, 0, 10 * index, 2, 10 * index + 1)
    return layout


def tie_in_nwell():
    layout, cell = new()
    box(cell, NWELL, -2, -2, 3, 3)
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 6, 0, 8, 1)
    return layout


def tie_under_pwell_block():
    layout, cell = new()
    box(cell, PWELL_BLOCK, -2, -2, 3, 3)
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 6, 0, 8, 1)
    return layout


def nplus_in_nwell():
    layout, cell = new()
    tie(cell, 0, 0, 1, 1)
    box(cell, NWELL, 40, -2, 50, 8)
    nplus(cell, 43, 0, 47, 5)
    return layout


# A square tie ring whose inner edges lie `inner` um from the centre of a
# 2 um N+ square.
def ring(inner):
    layout, cell = new()
    outer = inner + 1
    tie(cell, -outer, -outer, outer, -inner)
    tie(cell, -outer, inner, outer, outer)
    tie(cell, -outer, -inner, -inner, inner)
    tie(cell, inner, -inner, outer, inner)
    nplus(cell, -1, -1, 1, 1)
    return layout


# -- wide metal ----------------------------------------------------------------

def wide_pair(layer, wide, narrow, space, run, length):
    layout, cell = new()
    pair(cell, layer, wide, narrow, space, run, length)
    return layout


def rotated(layout):
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    return layout


# A narrow Metal1 line between two wide ones, 0.21 um from each.
def m1e_between():
    layout, cell = new()
    box(cell, METAL1, 0, 0, 4, 0.31)
    box(cell, METAL1, 1, 0.52, 3, 0.68)
    box(cell, METAL1, 0, 0.89, 4, 1.20)
    return layout


# A narrow Metal1 arm folded back over its own wide line.
def m1e_notch():
    layout, cell = new()
    box(cell, METAL1, 0, 0, 4, 0.31)
    box(cell, METAL1, 3.84, 0.31, 4, 0.68)
    box(cell, METAL1, 1, 0.52, 4, 0.68)
    return layout


# A 3 um line that overlaps the end of the wide line by `run` um.
def m1e_offset(run):
    layout, cell = new()
    box(cell, METAL1, 0, 0, 4, 0.31)
    box(cell, METAL1, 4 - run, 0.52, 7 - run, 0.68)
    return layout


def tm2_inductor():
    layout = wide_pair(*PAIRS["tm2_fail"])
    box(layout.top_cell(), IND, -5, -5, 65, 20)
    return layout


# every rule once, placed apart
def mixed():
    layout, cell = new()
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 3, 0, 21.1, 1)
    pair(cell, *PAIRS["m1e_fail"], y=100)
    pair(cell, *PAIRS["m4e_fail"], y=200)
    pair(cell, *PAIRS["m2f_fail"], y=300)
    pair(cell, *PAIRS["tm2_fail"], y=400)
    return layout


# a clean layout on every layer
def clean():
    layout, cell = new()
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 3, 0, 20.9, 1)
    for offset, (layer, wide, narrow) in enumerate([
            (METAL1, 2.0, 0.16), (METAL2, 2.0, 0.2), (METAL3, 2.0, 0.2),
            (METAL4, 2.0, 0.2), (METAL5, 2.0, 0.2)]):
        pair(cell, layer, wide, narrow, 0.3, 10.0, 12.0, y=20 + 20 * offset)
    pair(cell, TOPMETAL2, 6.0, 2.0, 5.0, 55.0, 60.0, y=200)
    return layout


# -- unusable inputs -----------------------------------------------------------

def empty():
    return new()[0]


def foreign():
    layout, cell = new()
    box(cell, UNUSED, 0, 0, 5, 5)
    return layout


def two_tops():
    layout = wide_pair(*PAIRS["m1e_fail"])
    other = layout.create_cell("other")
    box(other, METAL1, 0, 0, 1, 1)
    return layout


LAYOUTS = {name: (lambda values=values: wide_pair(*values)) for name, values in PAIRS.items()}
LAYOUTS.update({
    "lu_pass":            lambda: tie_and_bar(19.9),
    "lu_fail":            lambda: tie_and_bar(20.1),
    "lu_corner_pass":     lambda: tie_and_corner(14.1),
    "lu_corner_fail":     lambda: tie_and_corner(14.2),
    "lu_no_tie":          lambda: bars_no_tie(2),
    "lu_many":            lambda: bars_no_tie(7),
    "lu_nwell_tie":       tie_in_nwell,
    "lu_pwell_block":     tie_under_pwell_block,
    "lu_nwell_nplus":     nplus_in_nwell,
    "lu_ring_pass":       lambda: ring(19),
    "lu_ring_fail":       lambda: ring(22),
    "m1e_vertical":       lambda: rotated(wide_pair(*PAIRS["m1e_fail"])),
    "m1e_between":        m1e_between,
    "m1e_notch":          m1e_notch,
    "m1e_offset_fail":    lambda: m1e_offset(1.1),
    "m1e_offset_pass":    lambda: m1e_offset(1.0),
    "tm2_inductor":       tm2_inductor,
    "mixed":              mixed,
    "clean":              clean,
    "empty":              empty,
    "foreign":            foreign,
    "two_tops":           two_tops,
})


# -- writing -------------------------------------------------------------------

def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in LAYOUTS.items():
        build().write(str(folder / f"{name}.gds"))

    # broken files
    (folder / "garbled.gds").write_text("this is not a GDS stream\n" * 8)
    whole = (folder / "m1e_fail.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    (folder / "zero.gds").write_bytes(b"")
    (folder / "missing.gds").unlink(missing_ok=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_layouts.py FOLDER")
    write(sys.argv[1])
