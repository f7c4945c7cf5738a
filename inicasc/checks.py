#------------------------------------------------------------------------------
# checks.py   input checks shared by the measurements
#------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from inicasc import MeasurementError

# Edges this close to the ends of the data (relative to its span) are moved
# onto them, because wrdata prints nine significant digits and a stop time
# computed from periods can land a rounding error past the last sample.
EDGE_SLACK = 1e-6


def number(value, name):
    """A finite real scalar as a float."""
    if isinstance(value, (bool, np.bool_, str, bytes)) or value is None:
        raise MeasurementError(f"{name} must be a number, got {value!r}")
    if isinstance(value, (complex, np.complexfloating)):
        raise MeasurementError(f"{name} must be real, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name} is not finite ({result})")
    return result


def positive(value, name):
    result = number(value, name)
    if result <= 0:
        raise MeasurementError(f"{name} must be positive, got {result:g}")
    return result


def not_negative(value, name):
    result = number(value, name)
    if result < 0:
        raise MeasurementError(f"{name} must not be negative, got {result:g}")
    return result


def values(sequence, name, minimum=1, complex_ok=False):
    """A one-dimensional array of finite numbers."""
    if isinstance(sequence, (str, bytes)) or sequence is None:
        raise MeasurementError(f"{name} must be a sequence of numbers")
    array = np.asarray(sequence)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise MeasurementError(f"{name} must hold {'numbers' if complex_ok else 'real numbers'}, "
                               f"got {array.dtype}")
    if len(array) < minimum:
        raise MeasurementError(f"{name} has {len(array)} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a nan or infinite value")
    return array.astype(complex if array.dtype.kind == "c" else float)


def axis_and_signal(axis, signal, axis_name="t", signal_name="v", complex_ok=False):
    """A strictly increasing axis and a signal of the same length."""
    axis = values(axis, axis_name, minimum=2)
    signal = values(signal, signal_name, minimum=2, complex_ok=complex_ok)
    if len(axis) != len(signal):
        raise MeasurementError(f"{axis_name} has {len(axis)} points but {signal_name} has {len(signal)}")
    if not np.all(np.diff(axis) > 0):
        raise MeasurementError(f"{axis_name} is not strictly increasing")
    return axis, signal


def slack(axis):
    return EDGE_SLACK * (axis[-1] - axis[0])


def window(axis, start, stop, axis_name="t"):
    """Window edges inside the axis, with start before stop."""
    start = number(start, "start")
    stop = number(stop, "stop")
    if not start < stop:
        raise MeasurementError(f"window start {start:g} is not before its stop {stop:g}")
    if start < axis[0] - slack(axis) or stop > axis[-1] + slack(axis):
        raise MeasurementError(f"window [{start:g}, {stop:g}] lies outside the data "
                               f"({axis_name} from {axis[0]:g} to {axis[-1]:g})")
    return max(start, axis[0]), min(stop, axis[-1])


def read_text(path):
    """Text of a result file, with a clear error where it is missing or unreadable."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None


def is_number(text):
    """True where the text reads as a float."""
    try:
        float(text)
    except ValueError:
        return False
    return True
