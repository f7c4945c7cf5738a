#------------------------------------------------------------------------------
# test_power.py   tests of the mean supply power
#------------------------------------------------------------------------------

import math

import pytest

from inicasc import MeasurementError
from inicasc import power

PERIOD = 100e-9

# The case supply is 3.3 V behind 0.5 ohm with 1 mA and 10 mA pulses, so a
# period holds 89 ns at 1 mA, 9 ns at 10 mA and two 1 ns edges, trapezoidal
# between samples.
P_LOW  = (3.3 - 0.5 * 1e-3) * 1e-3
P_HIGH = (3.3 - 0.5 * 10e-3) * 10e-3
EXPECTED_MW = (89 * P_LOW + 9 * P_HIGH + (P_LOW + P_HIGH)) / 100 * 1e3


@pytest.fixture
def supply(table):
    data = table("supply.txt")
    return data["time"], data["v(avdd)"], -data["i(vavdd)"]


@pytest.mark.parametrize("start", [0.0, 30e-9, 50e-9, 149.5e-9])
def test_whole_periods(supply, start):
    assert power.mean_power_mw(*supply, start, PERIOD) == pytest.approx(EXPECTED_MW, rel=1e-9)


def test_known_answer():
    assert EXPECTED_MW == pytest.approx(6.26455, rel=1e-9)


def test_partial_period_is_left_out(supply):
    t, v, i = supply

    # Two periods from 0, where the data run on to 250 ns
    assert power.mean_power_mw(t, v, i, 0.0, 2 * PERIOD) == pytest.approx(EXPECTED_MW, rel=1e-9)
    assert power.mean_power_mw(t, v, i, 0.0, 250e-9) != pytest.approx(EXPECTED_MW, rel=1e-3)


def test_scales_with_current(supply):
    t, v, i = supply
    assert power.mean_power_mw(t, v, 2 * i, 0.0, PERIOD) == pytest.approx(2 * EXPECTED_MW, rel=1e-9)


def test_current_into_the_supply(supply):
    t, v, i = supply
    with pytest.raises(MeasurementError, match="flowing out of the supply"):
        power.mean_power_mw(t, v, -i, 0.0, PERIOD)


@pytest.mark.parametrize("start, period, message", [
    (-10e-9, PERIOD, "outside"),
    (250e-9, PERIOD, "outside"),
    (0.0, 300e-9, "no whole period"),
    (200e-9, PERIOD, "no whole period"),
    (0.0, 0.0, "positive"),
    (0.0, math.nan, "not finite"),
])
def test_bad_windows(supply, start, period, message):
    with pytest.raises(MeasurementError, match=message):
        power.mean_power_mw(*supply, start, period)


def test_bad_data(supply):
    t, v, i = supply
    with pytest.raises(MeasurementError, match="points but i has"):
        power.mean_power_mw(t, v, i[:-1], 0.0, PERIOD)
    broken = i.copy()
    broken[7] = math.nan
    with pytest.raises(MeasurementError, match="nan"):
        power.mean_power_mw(t, v, broken, 0.0, PERIOD)
    with pytest.raises(MeasurementError):
        power.mean_power_mw([], [], [], 0.0, PERIOD)
