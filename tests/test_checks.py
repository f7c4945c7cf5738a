#------------------------------------------------------------------------------
# test_checks.py   tests of the shared input checks
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import checks


# -- scalars -------------------------------------------------------------------

@pytest.mark.parametrize("value", [3, 2.5, np.float64(-1.25), np.int32(7)])
def test_number_accepts_real_scalars(value):
    assert checks.number(value, "x") == float(value)
    assert isinstance(checks.number(value, "x"), float)


@pytest.mark.parametrize("value", [True, np.bool_(False), "1.0", b"1", None, 1 + 2j,
                                   np.complex128(1), math.nan, math.inf, -math.inf,
                                   [1.0], object()])
def test_number_rejects(value):
    with pytest.raises(MeasurementError):
        checks.number(value, "x")


def test_positive_and_not_negative():
    assert checks.positive(1e-12, "c") == 1e-12
    assert checks.not_negative(0, "t") == 0.0
    for value in (0, -1e-12):
        with pytest.raises(MeasurementError, match="positive"):
            checks.positive(value, "c")
    with pytest.raises(MeasurementError, match="negative"):
        checks.not_negative(-1e-12, "t")


# -- arrays --------------------------------------------------------------------

def test_values_converts():
    result = checks.values([1, 2, 3], "v")
    assert result.dtype == float
    assert list(result) == [1.0, 2.0, 3.0]
    assert checks.values([1 + 1j, 2], "v", complex_ok=True).dtype == complex


@pytest.mark.parametrize("sequence, message", [
    ([], "0 values"),
    ([[1.0, 2.0], [3.0, 4.0]], "one-dimensional"),
    ("123", "sequence"),
    (None, "sequence"),
    ([1.0, None], "real numbers"),
    ([True, False], "real numbers"),
    ([1.0, math.nan], "nan"),
    ([1.0, math.inf], "nan or infinite"),
    ([1.0, 1j], "real numbers"),
])
def test_values_rejects(sequence, message):
    with pytest.raises(MeasurementError, match=message):
        checks.values(sequence, "v")


def test_values_minimum_and_complex_nan():
    with pytest.raises(MeasurementError, match="at least 3"):
        checks.values([1.0, 2.0], "v", minimum=3)
    with pytest.raises(MeasurementError, match="nan"):
        checks.values([1.0, complex(math.nan, 0)], "v", complex_ok=True)


def test_axis_and_signal():
    t, v = checks.axis_and_signal([0, 1, 2], [5, 6, 7])
    assert list(t) == [0, 1, 2] and list(v) == [5, 6, 7]
    with pytest.raises(MeasurementError, match="3 points but v has 2"):
        checks.axis_and_signal([0, 1, 2], [5, 6])
    for axis in ([0, 2, 1], [0, 1, 1]):
        with pytest.raises(MeasurementError, match="strictly increasing"):
            checks.axis_and_signal(axis, [5, 6, 7])
    with pytest.raises(MeasurementError, match="real"):
        checks.axis_and_signal([0, 1j], [5, 6], complex_ok=True)


# -- windows -------------------------------------------------------------------

AXIS = np.linspace(0, 100e-9, 11)


def test_window_inside():
    assert checks.window(AXIS, 10e-9, 90e-9) == (10e-9, 90e-9)


def test_window_slack_moves_edges_onto_the_data():
    start, stop = checks.window(AXIS, -50e-15, 100e-9 + 50e-15)
    assert start == 0 and stop == 100e-9


@pytest.mark.parametrize("start, stop, message", [
    (50e-9, 50e-9, "not before"),
    (60e-9, 40e-9, "not before"),
    (-1e-9, 50e-9, "outside"),
    (50e-9, 101e-9, "outside"),
    (math.nan, 50e-9, "not finite"),
])
def test_window_rejects(start, stop, message):
    with pytest.raises(MeasurementError, match=message):
        checks.window(AXIS, start, stop)
