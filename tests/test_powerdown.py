#------------------------------------------------------------------------------
# test_powerdown.py   tests of the power-down and wake-up measures
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import powerdown

VDD = 3.3


# -- edges ---------------------------------------------------------------------

def step(rising, at=100e-9):
    t = np.linspace(0, 400e-9, 401)
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return t, np.interp(t, [0, at, at + 2e-9, 400e-9], [low, low, high, high])


@pytest.mark.parametrize("rising", [True, False])
def test_edge_known_answer(rising):
    t, v = step(rising)
    assert powerdown.edge(t, v, VDD / 2, rising) == pytest.approx(101e-9, rel=1e-9)

    # a quarter of the swing is a quarter of the 2 ns edge
    level = VDD / 4 if rising else 3 * VDD / 4
    assert powerdown.edge(t, v, level, rising) == pytest.approx(100.5e-9, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_wrong_direction(rising):
    t, v = step(not rising)
    with pytest.raises(MeasurementError, match="starts"):
        powerdown.edge(t, v, VDD / 2, rising)


def test_edge_missing_or_repeated():
    t = np.linspace(0, 400e-9, 401)
    with pytest.raises(MeasurementError, match="never crosses"):
        powerdown.edge(t, np.zeros_like(t), VDD / 2, rising=True)
    pulses = np.where((t > 100e-9) & (t < 150e-9) | (t > 250e-9), VDD, 0.0)
    with pytest.raises(MeasurementError, match="3 times"):
        powerdown.edge(t, pulses, VDD / 2, rising=True)
    with pytest.raises(MeasurementError):
        powerdown.edge(t, np.full(400, VDD), VDD / 2, rising=False)


# -- power-down current --------------------------------------------------------

def test_mean_current():
    t = np.linspace(0, 2e-6, 201)
    i = np.where(t < 1e-6, 800e-6, 40e-9)
    assert powerdown.mean_current_ua(t, i, 1e-6, 2e-6) == pytest.approx(0.04, rel=1e-6)
    assert powerdown.mean_current_ua(t, i, 0.5e-6, 1e-6) == pytest.approx(800, rel=1e-2)


def test_mean_current_sign_and_window():
    t = np.linspace(0, 2e-6, 201)
    i = np.full_like(t, 40e-9)
    with pytest.raises(MeasurementError, match="flowing out"):
        powerdown.mean_current_ua(t, -i, 1e-6, 2e-6)
    with pytest.raises(MeasurementError, match="outside"):
        powerdown.mean_current_ua(t, i, 1e-6, 3e-6)
    broken = i.copy()
    broken[50] = math.nan
    with pytest.raises(MeasurementError, match="nan"):
        powerdown.mean_current_ua(t, broken, 1e-6, 2e-6)


# -- codes ---------------------------------------------------------------------

@pytest.mark.parametrize("dh, dl, code", [
    (3.3, 3.3, +1),
    (0.0, 3.3, 0),
    (0.0, 0.0, -1),
    (3.3, 0.0, None),
    (1.65, 3.3, None),
    (0.0, 1.65, None),
])
def test_read_code(dh, dl, code):
    assert powerdown.read_code(dh, dl, VDD) == code


def test_read_code_bad_input():
    with pytest.raises(MeasurementError):
        powerdown.read_code(3.3, 3.3, 0.0)
    with pytest.raises(MeasurementError):
        powerdown.read_code(None, 3.3, VDD)


def test_conversion_error():
    # 0.6 V in the +1 region gives 0.2 V, and 3.906 mV off it is 1 LSB
    assert powerdown.conversion_error_lsb(0.6, 0.2, +1) == pytest.approx(0, abs=1e-9)
    assert powerdown.conversion_error_lsb(0.6, 0.2 + 3.906e-3, +1) == pytest.approx(1.0, rel=1e-3)
    assert powerdown.conversion_error_lsb(0.6, 0.2, None) > 200
    assert powerdown.conversion_error_lsb(0.6, 0.2, 0) > 200


# -- wake-up -------------------------------------------------------------------

@pytest.mark.parametrize("good, index", [
    ([False, False, True, True], 2),
    ([True, False, True, True, True], 2),
    ([True, True], 0),
    ([False, True], 1),
])
def test_first_of_good_run(good, index):
    assert powerdown.first_of_good_run(good) == index


def test_first_of_good_run_fails():
    with pytest.raises(MeasurementError, match="did not wake"):
        powerdown.first_of_good_run([True, True, False])
    with pytest.raises(MeasurementError, match="no conversion"):
        powerdown.first_of_good_run([])
    with pytest.raises(MeasurementError, match="true or false"):
        powerdown.first_of_good_run([1, 0, 1])


PERIOD = 100e-9
READ   = 97e-9
FALL   = 100e-9
I_RUN  = 0.8e-3


def conversions(errors, currents):
    """Conversions of periods 1 on, reference over the last three periods."""
    count = len(errors)
    starts = np.arange(1, count + 1) * PERIOD
    reference_start = (count + 1 - 3) * PERIOD
    return (FALL, starts + READ, starts + PERIOD, errors, currents, I_RUN, reference_start)


def test_wake_known_answer():
    errors = [500, 80, 0.5, 0.2, 0.1, 0.1, 0.1, 0.1]
    currents = [0.05e-3, 0.7e-3, 0.78e-3, 0.8e-3, 0.8e-3, 0.8e-3, 0.8e-3, 0.8e-3]
    # the third conversion after pd falls, read at 300 + 97 ns
    assert powerdown.wake_up_s(*conversions(errors, currents)) == (pytest.approx(297e-9, rel=1e-9), True)


@pytest.mark.parametrize("late_current", [0.8e-3 * 1.06, 0.8e-3 * 0.94])
def test_wake_current_outside_tolerance(late_current):
    errors = [0.1] * 8
    currents = [0.8e-3] * 8
    currents[2] = late_current
    assert powerdown.wake_up_s(*conversions(errors, currents)) == (pytest.approx(397e-9, rel=1e-9), True)
    currents[2] = 0.8e-3 * 1.04
    assert powerdown.wake_up_s(*conversions(errors, currents)) == (pytest.approx(97e-9, rel=1e-9), True)


def test_wake_residue_relapse():
    # a single bad residue after a good stretch moves the wake-up past it
    errors = [0.1, 0.1, 1.2, 0.1, 0.1, 0.1, 0.1, 0.1]
    assert powerdown.wake_up_s(*conversions(errors, [I_RUN] * 8)) == (pytest.approx(397e-9, rel=1e-9), True)


def test_wake_ignores_conversions_before_the_edge():
    errors = [900, 900, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1]
    fall, reads, stops, errors, currents, reference, reference_start = conversions(errors, [I_RUN] * 8)
    assert powerdown.wake_up_s(250e-9, reads, stops, errors, currents, reference,
                               reference_start) == (pytest.approx(397e-9 - 250e-9, rel=1e-9), True)


def test_wake_never():
    # a dead stage repeats one wrong residue at a low current, so the figure is
    # the lower bound to the end of the last period, 900 ns less the fall
    assert powerdown.wake_up_s(*conversions([40.0] * 8, [0.03e-3] * 8)) == (
        pytest.approx(800e-9, rel=1e-9), False)


def test_wake_relapse_at_the_end():
    errors = [0.1] * 7 + [3.0]
    assert powerdown.wake_up_s(*conversions(errors, [I_RUN] * 8)) == (
        pytest.approx(800e-9, rel=1e-9), False)


def test_wake_inside_reference():
    errors = [500] * 6 + [0.1, 0.1]
    with pytest.raises(MeasurementError, match="too early"):
        powerdown.wake_up_s(*conversions(errors, [I_RUN] * 8))


def test_wake_bad_input():
    fall, reads, stops, errors, currents, reference, reference_start = conversions([0.1] * 8, [I_RUN] * 8)
    with pytest.raises(MeasurementError, match="entries"):
        powerdown.wake_up_s(fall, reads, stops, errors[:-1], currents, reference, reference_start)
    with pytest.raises(MeasurementError, match="not in order"):
        powerdown.wake_up_s(fall, reads[::-1], stops[::-1], errors, currents, reference, reference_start)
    with pytest.raises(MeasurementError, match="ends before"):
        powerdown.wake_up_s(fall, reads, reads - 1e-9, errors, currents, reference, reference_start)
    with pytest.raises(MeasurementError, match="positive"):
        powerdown.wake_up_s(fall, reads, stops, errors, currents, -reference, reference_start)
    with pytest.raises(MeasurementError, match="nan"):
        powerdown.wake_up_s(fall, reads, stops, [math.nan] * 8, currents, reference, reference_start)
