#------------------------------------------------------------------------------
# wrdata.py   reader for ngspice wrdata tables
#------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import is_number, read_text

# Scales that must rise strictly from row to row
SWEPT_SCALES = ("time", "frequency")


class Table:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = list(names)
        self._columns = dict(zip(names, columns))
        for column in columns:
            column.flags.writeable = False

    @property
    def scale(self):
        return self._columns[self.names[0]]

    def __getitem__(self, name):
        if name not in self._columns:
            raise MeasurementError(f"{self.path}: no vector {name!r}, "
                                   f"the file holds {', '.join(self.names)}")
        return self._columns[name]

    def __contains__(self, name):
        return name in self._columns

    def __len__(self):
        return len(self.scale)


def _group(path, header):
    """Pair adjacent equal names into complex vectors."""
    groups = []
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if index + width < len(header) and header[index + width] == name:
            raise MeasurementError(f"{path}: {name!r} heads more than two adjacent columns")
        if any(name == seen for seen, _, _ in groups):
            raise MeasurementError(f"{path}: {name!r} appears twice in the header")
        groups.append((name, index, width))
        index += width
    return groups


def read(path):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    text = read_text(path)

    lines = [(line_number, line.split()) for line_number, line in enumerate(text.splitlines(), 1)]
    lines = [(line_number, fields) for line_number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: the file is empty")

    # header
    _, header = lines[0]
    if any(is_number(name) for name in header):
        raise MeasurementError(f"{path}: the first line is not a header of vector names")
    groups = _group(path, header)
    if groups[0][2] != 1:
        raise MeasurementError(f"{path}: the scale {header[0]!r} is written as a complex pair")

    # rows
    rows = []
    for line_number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}, line {line_number}: {len(fields)} fields "
                                   f"where the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {line_number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}, line {line_number}: a field is nan or infinite")
        rows.append(row)

    scale_name = header[0]
    needed = 2 if scale_name in SWEPT_SCALES else 1
    if len(rows) < needed:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {needed} needed")
    data = np.array(rows, dtype=float)
    if scale_name in SWEPT_SCALES and not np.all(np.diff(data[:, 0]) > 0):
        raise MeasurementError(f"{path}: the {scale_name} scale is not strictly increasing")

    # columns
    columns = []
    for _, index, width in groups:
        if width == 2:
            columns.append(data[:, index] + 1j * data[:, index + 1])
        else:
            columns.append(data[:, index].copy())
    return Table(path, [name for name, _, _ in groups], columns)
