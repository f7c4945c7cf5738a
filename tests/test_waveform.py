#------------------------------------------------------------------------------
# test_waveform.py   tests of point values and window means
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import waveform

# Supply current of the case: 1 mA with 10 mA pulses from 1 to 10 ns of every
# 100 ns, edges 1 ns long.
I_LOW  = 1e-3
I_HIGH = 10e-3


@pytest.fixture
def current(table):
    supply = table("supply.txt")
    return supply["time"], -supply["i(vavdd)"]


# -- point values --------------------------------------------------------------

@pytest.mark.parametrize("when, expected", [
    (0.0, I_LOW),
    (0.5e-9, 5.5e-3),
    (5e-9, I_HIGH),
    (10.25e-9, 7.75e-3),
    (50e-9, I_LOW),
    (100.5e-9, 5.5e-3),
    (250e-9, I_LOW),
])
def test_value_at(current, when, expected):
    assert waveform.value_at(*current, when) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("when", [-1e-9, 251e-9, math.nan])
def test_value_at_outside(current, when):
    with pytest.raises(MeasurementError):
        waveform.value_at(*current, when)


# -- window means --------------------------------------------------------------

@pytest.mark.parametrize("start, stop, expected", [
    (1e-9, 10e-9, I_HIGH),
    (11e-9, 100e-9, I_LOW),
    (5e-9, 15e-9, (5 * 10 + 5.5 + 4 * 1) / 10 * 1e-3),
    (0.5e-9, 1.5e-9, 8.875e-3),
    (0.0, 100e-9, 1.9e-3),
    (0.0, 200e-9, 1.9e-3),
])
def test_mean_between(current, start, stop, expected):
    assert waveform.mean_between(*current, start, stop) == pytest.approx(expected, rel=1e-9)


def test_mean_between_is_time_weighted():
    t = [0.0, 1.0, 10.0]
    v = [0.0, 0.0, 9.0]
    assert waveform.mean_between(t, v, 0.0, 10.0) == pytest.approx(4.05)


@pytest.mark.parametrize("start, stop", [
    (10e-9, 5e-9),
    (5e-9, 5e-9),
    (-5e-9, 50e-9),
    (200e-9, 300e-9),
])
def test_mean_between_bad_window(current, start, stop):
    with pytest.raises(MeasurementError):
        waveform.mean_between(*current, start, stop)


def test_bad_data():
    with pytest.raises(MeasurementError, match="nan"):
        waveform.mean_between([0, 1, 2], [1, math.nan, 1], 0, 2)
    with pytest.raises(MeasurementError, match="3 points but v has 2"):
        waveform.value_at([0, 1, 2], [1, 1], 1)
    with pytest.raises(MeasurementError, match="0 values"):
        waveform.value_at([], [], 0)


def test_clip_interpolates_edges():
    times, levels = waveform.clip(np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 2.0, 4.0, 6.0]),
                                  0.5, 2.0)
    assert list(times) == [0.5, 1.0, 2.0]
    assert list(levels) == [1.0, 2.0, 4.0]
