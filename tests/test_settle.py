#------------------------------------------------------------------------------
# test_settle.py   tests of the settling time
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import settle

TAU     = 4e-9
STEP_AT = 5e-9
STOP    = 105e-9


@pytest.fixture
def steps(table):
    return table("settle_step.txt")


@pytest.fixture
def glitches(table):
    return table("settle_glitch.txt")


# -- first-order steps ---------------------------------------------------------

@pytest.mark.parametrize("vector", ["v(rise)", "v(fall)"])
@pytest.mark.parametrize("tol", [5e-4, 1e-3, 1e-2])
def test_first_order(steps, vector, tol):
    expected = TAU * math.log(1 / tol) * 1e9
    measured = settle.settling_time_ns(steps["time"], steps[vector], STEP_AT, STOP, tol=tol)
    assert measured == pytest.approx(expected, rel=0.01)


def test_default_tolerance(steps):
    measured = settle.settling_time_ns(steps["time"], steps["v(rise)"], STEP_AT, STOP)
    assert measured == pytest.approx(TAU * math.log(2000) * 1e9, rel=0.01)


def test_counted_from_start(steps):
    measured = settle.settling_time_ns(steps["time"], steps["v(rise)"], 0.0, STOP)
    assert measured == pytest.approx((STEP_AT + TAU * math.log(2000)) * 1e9, rel=0.01)


def test_final_window(steps):
    measured = settle.settling_time_ns(steps["time"], steps["v(fall)"], STEP_AT, STOP,
                                       final_window=40e-9)
    assert measured == pytest.approx(TAU * math.log(2000) * 1e9, rel=0.01)


# -- glitches ------------------------------------------------------------------

# The 0.8 V level is left by -2 bands from 40 to 43 ns and by +3 bands from 60
# to 63 ns, both peaking 1 ns after they start.
@pytest.mark.parametrize("start, expected", [
    (0.0, 61 + 2 * 2 / 3),
    (50e-9, 11 + 2 * 2 / 3),
    (65e-9, 0.0),
])
def test_last_entry(glitches, start, expected):
    measured = settle.settling_time_ns(glitches["time"], glitches["v(glitch)"], start, STOP)
    assert measured == pytest.approx(expected, abs=1e-6)


def test_earlier_glitch_alone(glitches):
    measured = settle.settling_time_ns(glitches["time"], glitches["v(glitch)"], 0.0, 55e-9)
    assert measured == pytest.approx(42.0, abs=1e-6)


def test_wider_band_hides_the_glitch(glitches):
    measured = settle.settling_time_ns(glitches["time"], glitches["v(glitch)"], 0.0, STOP,
                                       tol=2e-3)
    assert measured == pytest.approx(2 + 2 * (1 - 2e-3), abs=1e-6)


def test_not_settled(glitches):
    with pytest.raises(MeasurementError, match="inside the final window"):
        settle.settling_time_ns(glitches["time"], glitches["v(late)"], 0.0, STOP)


def test_still_moving_at_the_end(steps):
    t = steps["time"]
    ramp = t / t[-1]
    with pytest.raises(MeasurementError, match="not settled"):
        settle.settling_time_ns(t, ramp, 0.0, STOP)


def test_no_step(glitches):
    with pytest.raises(MeasurementError, match="no step"):
        settle.settling_time_ns(glitches["time"], glitches["v(flat)"], 0.0, STOP)


# -- bad input -----------------------------------------------------------------

@pytest.mark.parametrize("start, stop, message", [
    (0.0, 110e-9, "outside"),
    (-1e-9, STOP, "outside"),
    (60e-9, 50e-9, "not before"),
    (96e-9, STOP, "not shorter"),
])
def test_bad_window(steps, start, stop, message):
    with pytest.raises(MeasurementError, match=message):
        settle.settling_time_ns(steps["time"], steps["v(rise)"], start, stop)


def test_bad_arguments(steps):
    t, v = steps["time"], steps["v(rise)"]
    for tol in (0.0, -1e-3, math.nan):
        with pytest.raises(MeasurementError):
            settle.settling_time_ns(t, v, STEP_AT, STOP, tol=tol)
    with pytest.raises(MeasurementError):
        settle.settling_time_ns(t, v, STEP_AT, STOP, final_window=0.0)


def test_too_few_samples(steps):
    t, v = steps["time"], steps["v(rise)"]
    with pytest.raises(MeasurementError, match="samples"):
        settle.settling_time_ns(t[::30], v[::30], 0.0, t[::30][-1])
    with pytest.raises(MeasurementError, match="final window"):
        settle.settling_time_ns(t[::12], v[::12], 0.0, t[::12][-1])


def test_bad_data(steps):
    t, v = steps["time"], steps["v(rise)"].copy()
    with pytest.raises(MeasurementError, match="points but v has"):
        settle.settling_time_ns(t, v[:-1], STEP_AT, STOP)
    with pytest.raises(MeasurementError):
        settle.settling_time_ns([], [], STEP_AT, STOP)
    v[100] = math.nan
    with pytest.raises(MeasurementError, match="nan"):
        settle.settling_time_ns(t, v, STEP_AT, STOP)
    with pytest.raises(MeasurementError, match="strictly increasing"):
        settle.settling_time_ns(t[::-1], steps["v(rise)"], STEP_AT, STOP)


# -- worst case ----------------------------------------------------------------

def test_worse_ns():
    assert settle.worse_ns(31.5, 42.25) == 42.25
    assert settle.worse_ns(42.25, 31.5) == 42.25
    assert settle.worse_ns(0.0) == 0.0
    assert settle.worse_ns(np.float64(3.0), 2) == 3.0


@pytest.mark.parametrize("times", [(), (1.0, -0.5), (math.nan, 1.0), (1.0, None), (1.0, "2")])
def test_worse_ns_rejects(times):
    with pytest.raises(MeasurementError):
        settle.worse_ns(*times)
