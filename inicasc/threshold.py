#------------------------------------------------------------------------------
# threshold.py   comparator threshold errors of the sub-ADC
#------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import is_number, number, read_text, values


def error_mv(found, nominal):
    """Worst distance of the found thresholds from their nominal values, in mV."""
    found = values(found, "found")
    nominal = values(nominal, "nominal")
    if len(found) != len(nominal):
        raise MeasurementError(f"found has {len(found)} thresholds but nominal has {len(nominal)}")
    return float(np.max(np.abs(found - nominal)) * 1e3)


def read(path):
    """Thresholds from lines of name, found volts and nominal volts."""
    path = Path(path)
    text = read_text(path)

    thresholds = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasurementError(f"{path}, line {line_number}: {len(fields)} fields where "
                                   f"name, found and nominal are expected")
        name = fields[0]
        if is_number(name):
            raise MeasurementError(f"{path}, line {line_number}: the line starts with a number "
                                   f"where a threshold name is expected")
        if name in thresholds:
            raise MeasurementError(f"{path}, line {line_number}: threshold {name!r} appears twice")
        try:
            levels = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}, line {line_number}: a level is not a number") from None
        found, nominal = (number(level, f"{path}, line {line_number}: {label}")
                          for level, label in zip(levels, ("found", "nominal")))
        thresholds[name] = (found, nominal)
    if not thresholds:
        raise MeasurementError(f"{path}: the file holds no threshold")
    return thresholds
