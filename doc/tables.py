#!/usr/bin/env python3
#------------------------------------------------------------------------------
# tables.py   electrical characteristics table from signoff values
#------------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# What each bench of inicasc.toml simulates. values.csv calls every row
# schematic because not every block is drawn, so the netlist is taken from
# the bench.
#  bench        netlist
NETLISTS = {
    "stage":     "extracted",
    "settle":    "extracted",
    "loop_dm":   "extracted",
    "loop_cm":   "extracted",
    "noise":     "extracted",
    "startup":   "extracted",
    "powerdown": "extracted",
    "wake":      "extracted",
    "ota_gain":  "extracted",
    "threshold": "extracted",
    "decision":  "extracted",
    "model":     "model",
    "pipeline":  "model",
}

# Configurations in the order of the table. The rows of a block's own
# configuration carry its name, and there that block alone is extracted.
CONFIGS = ("ota_core", "mdac", "bias", "strongarm", "decoder", "inicasc")
MAIN    = "inicasc"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DIGITS = 4


class TableError(Exception):
    pass


#------------------------------------------------------------------------------
# inputs
#------------------------------------------------------------------------------

def load_config(path):
    """Corner tables and [[spec]] rows of a configuration and its includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None

    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(ROOT / name)
        corners += more_corners
        rows += more_rows
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


def read_values(text, source):
    """Values by row name, each a list of (where, value, unit)."""
    lines = list(csv.reader(io.StringIO(text)))
    if not lines:
        raise TableError(f"{source}: empty")
    if lines[0] != VALUES_HEADER:
        raise TableError(f"{source}, line 1: header {','.join(lines[0])!r}, "
                         f"expected {','.join(VALUES_HEADER)!r}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{source}, line {number}: {len(fields)} fields, "
                             f"expected {len(VALUES_HEADER)}")
        row, where, text_value, unit, _ = fields
        try:
            value = float(text_value)
        except ValueError:
            raise TableError(f"{source}, line {number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise TableError(f"{source}, line {number}: incomplete line")
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_values_file(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    return read_values(text, path)


#------------------------------------------------------------------------------
# cells
#------------------------------------------------------------------------------

def number(value):
    """Four significant digits, with no exponent."""
    if value == 0:
        return "0"
    decimals = max(0, DIGITS - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        raise TableError(f"row {spec['name']}: no limit")
    return text + " (stretch)" if spec.get("stretch") else text


def shortfall(spec, value):
    """How far a value lies towards or past its limit. Larger is worse."""
    parts = []
    if "max" in spec:
        parts.append(value - spec["max"])
    if "min" in spec:
        parts.append(spec["min"] - value)
    return max(parts)


def split_where(where, corners):
    """Corner, settings and sample number of a values.csv location."""
    corner, _, rest = where.partition(" ")
    if corner not in corners:
        raise TableError(f"location {where!r} names no corner of {', '.join(corners)}")
    found = re.fullmatch(r"(.*?)\s*sample (\d+)", rest)
    if found:
        return corner, found.group(1), int(found.group(2))
    return corner, rest, None


def worst(spec, entries, corners):
    """The entry with the largest shortfall, ties broken by corner and sample."""
    def key(entry):
        corner, settings, sample = split_where(entry[0], corners)
        return (-shortfall(spec, entry[1]), corners.index(corner), settings, sample or 0)
    return min(entries, key=key)


def netlist(spec, config=MAIN):
    if config != MAIN:
        return f"{config} extracted"
    bench = spec["figure"].split(".")[0]
    if bench not in NETLISTS:
        raise TableError(f"row {spec['name']}: bench {bench} is not in the NETLISTS table of tables.py")
    return NETLISTS[bench]


def covered(spec, corner_tables):
    """Corners that a row must hold at. Sampled rows default to the typical ones."""
    if "corners" in spec:
        return spec["corners"]
    if "samples" in spec:
        return [corner["name"] for corner in corner_tables if corner.get("process") == "tt"]
    return [corner["name"] for corner in corner_tables]


def row_cells(spec, entries, corner_tables, label, config=MAIN):
    """Cells of one row: name, parameter, limit, corners, worst, unit, netlist."""
    corners = [corner["name"] for corner in corner_tables]
    unit = spec.get("unit", "")
    for where, _, found_unit in entries:
        if found_unit != unit:
            raise TableError(f"row {spec['name']} at {where}: unit {found_unit!r}, "
                             f"the limit is in {unit!r}")
    required = covered(spec, corner_tables)

    by_corner = {}
    for entry in entries:
        corner, _, _ = split_where(entry[0], corners)
        if corner not in required:
            raise TableError(f"row {spec['name']}: a value at {corner}, which the row does not cover")
        by_corner.setdefault(corner, []).append(entry)

    cells = [label, spec.get("about", ""), limit_text(spec)]
    for corner in corners:
        if corner not in required:
            cells.append("n/a")
        elif corner not in by_corner:
            cells.append("not run")
        else:
            found = by_corner[corner]
            text = number(worst(spec, found, corners)[1])
            if "samples" in spec:
                text += f" ({len(found)} samples)"
            cells.append(text)

    if entries:
        where, value, _ = worst(spec, entries, corners)
        corner, settings, sample = split_where(where, corners)
        place = corner + (f" ({settings})" if settings else "")
        place += f" sample {sample}" if sample is not None else ""
        cells.append(f"{number(value)} at {place}")
    else:
        cells.append("not run")
    return cells + [unit, netlist(spec, config)]


def characteristics(configs):
    """Table rows from (name, corner tables, specs, values) of each configuration."""
    table = []
    for name, corner_tables, specs, values in configs:
        known = {spec["name"] for spec in specs}
        unknown = sorted(set(values) - known)
        if unknown:
            raise TableError(f"{name}: values.csv holds rows that the configuration does not "
                             f"({', '.join(unknown)})")
        for spec in specs:
            label = spec["name"] if name == MAIN else f"{spec['name']} ({name})"
            table.append(row_cells(spec, values.get(spec["name"], []), corner_tables, label, name))
    return table


#------------------------------------------------------------------------------
# RST
#------------------------------------------------------------------------------

def render(run, corners, table):
    header = ["Row", "Parameter", "Limit", *corners, "Worst", "Unit", "Netlist"]
    widths = [12, 24, 10, *[8] * len(corners), 12, 5, 8]
    intro = (f"The electrical characteristics below were measured by {run}, at each "
             "corner that a row covers and in the unit of its limit. A sampled row gives "
             "the worst of its mismatch samples at each corner. The column Netlist names "
             "what was simulated: extracted (every leaf block from its layout and the "
             "routes between blocks estimated), one block extracted in its own "
             "configuration with the others as schematics, or the stage model. "
             "Not run marks a row or corner that the run did not measure, and n/a a corner "
             "that the row does not cover.")
    lines = [
        f".. Generated by doc/tables.py from the values.csv of {run}. Do not edit.",
        "",
        *textwrap.wrap(intro, 79),
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        f"   :widths: {' '.join(str(width) for width in widths)}",
        "",
    ]
    for cells in [header, *table]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# command
#------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Electrical characteristics from signoff values.")
    parser.add_argument("--run", required=True,
                        help='the run that wrote the values, e.g. "make check on a clean clone of abc1234"')
    parser.add_argument("--signoff", default="build/signoff",
                        help="folder holding NAME/spec/values.csv of each configuration "
                             "(default build/signoff)")
    parser.add_argument("--out", default="doc/characteristics.rst")
    args = parser.parse_args(argv)

    signoff = Path(args.signoff)
    try:
        configs = []
        for name in CONFIGS:
            corner_tables, specs = load_config(ROOT / "signoff" / f"{name}.toml")
            if configs and corner_tables != configs[0][1]:
                raise TableError(f"signoff/{name}.toml: its corners differ from those of "
                                 f"signoff/{configs[0][0]}.toml, so one table cannot hold both")
            values = read_values_file(signoff / name / "spec" / "values.csv")
            configs.append((name, corner_tables, specs, values))
        corners = [corner["name"] for corner in configs[0][1]]
        text = render(args.run, corners, characteristics(configs))
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out = out if out.is_absolute() else ROOT / out
    out.write_text(text)
    print(f"{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}: {len(configs)} "
          f"configurations, {text.count('   * - ') - 1} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
