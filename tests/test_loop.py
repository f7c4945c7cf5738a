#------------------------------------------------------------------------------
# test_loop.py   tests of the loop gain figures
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import loop

# Two-pole loop of the case, its second pole and gain set by the crossing
UNITY  = 50e6
MARGIN = 60.0
POLE   = 2e3


def model(freq):
    second = UNITY / math.tan(math.radians(180 - MARGIN - math.degrees(math.atan(UNITY / POLE))))
    gain = abs((1 + 1j * UNITY / POLE) * (1 + 1j * UNITY / second))
    return gain / ((1 + 1j * freq / POLE) * (1 + 1j * freq / second))


@pytest.fixture
def runs(table):
    voltage, current = table("loop_vrun.txt"), table("loop_irun.txt")
    assert np.array_equal(voltage.scale, current.scale)
    return voltage.scale, (voltage["v(x)"], voltage["i(vprobe)"], current["v(x)"], current["i(vprobe)"])


@pytest.fixture
def loop_gain(runs):
    freq, probes = runs
    return freq, loop.tian(*probes)


# -- probe ---------------------------------------------------------------------

def test_tian_matches_the_model(loop_gain):
    freq, gain = loop_gain
    assert np.allclose(gain, model(freq), rtol=1e-5, atol=0)


def test_tian_needs_both_runs_in_order(runs):
    freq, (v_vrun, i_vrun, v_irun, i_irun) = runs
    swapped = loop.tian(v_irun, i_irun, v_vrun, i_vrun)
    assert not np.allclose(swapped, model(freq), rtol=0.1)
    reversed_current = loop.tian(v_vrun, -i_vrun, v_irun, -i_irun)
    assert not np.allclose(reversed_current, model(freq), rtol=0.1)


def test_tian_known_point():
    # Inverting gain of 2 with no output resistance and no load
    assert loop.tian([1 / 3], [0.0], [0.0], [1.0])[0] == pytest.approx(2.0)


def test_tian_rejects(runs):
    _, (v_vrun, i_vrun, v_irun, i_irun) = runs
    with pytest.raises(MeasurementError, match="differ in length"):
        loop.tian(v_vrun, i_vrun, v_irun[:-1], i_irun)
    broken = v_irun.copy()
    broken[3] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="nan"):
        loop.tian(v_vrun, i_vrun, broken, i_irun)
    with pytest.raises(MeasurementError):
        loop.tian([], [], [], [])
    with pytest.raises(MeasurementError, match="no finite loop gain"):
        loop.tian([1.0], [0.0], [0.0], [0.0])


# -- figures -------------------------------------------------------------------

def test_unity_gain(loop_gain):
    assert loop.unity_gain_hz(*loop_gain) == pytest.approx(UNITY, rel=0.01)


def test_phase_margin(loop_gain):
    assert loop.phase_margin_deg(*loop_gain) == pytest.approx(MARGIN, abs=0.5)


def test_dc_gain(loop_gain):
    freq, gain = loop_gain
    expected = 20 * math.log10(abs(model(freq[0])))
    assert loop.dc_gain_db(freq, gain) == pytest.approx(expected, abs=0.01)
    assert loop.dc_gain_db(freq, gain / 10) == pytest.approx(expected - 20, abs=0.01)


def test_three_poles_past_180():
    # |1 + jf/p| cubed is 100 at f/p = sqrt(100^(2/3) - 1), where the phase is
    # already beyond -180 deg.
    freq = np.logspace(3, 9, 241)
    gain = 100 / (1 + 1j * freq / 1e6) ** 3
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    assert loop.unity_gain_hz(freq, gain) == pytest.approx(ratio * 1e6, rel=0.01)
    expected = 180 - 3 * math.degrees(math.atan(ratio))
    assert expected < 0
    assert loop.phase_margin_deg(freq, gain) == pytest.approx(expected, abs=0.5)


def test_first_crossing_counts():
    freq = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    gain = np.array([10.0, 0.1, 10.0, 0.1, 0.01], dtype=complex)
    assert loop.unity_gain_hz(freq, gain) == pytest.approx(math.sqrt(10.0))


def test_dominant_pole_below_the_sweep():
    # A sweep that starts a decade above the dominant pole begins near -84 deg
    # and must still be read, while the same loop with its sign flipped must not.
    freq = np.logspace(5, 10, 201)
    gain = 1e4 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 1e9))
    crossing = loop.unity_gain_hz(freq, gain)
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e9))
    assert loop.phase_margin_deg(freq, gain) == pytest.approx(expected, abs=0.5)
    assert expected == pytest.approx(84.3, abs=0.5)
    with pytest.raises(MeasurementError, match="negative feedback"):
        loop.phase_margin_deg(freq, -gain)


def test_wrong_sign(loop_gain):
    freq, gain = loop_gain
    with pytest.raises(MeasurementError, match="negative feedback"):
        loop.phase_margin_deg(freq, -gain)
    assert loop.unity_gain_hz(freq, -gain) == pytest.approx(UNITY, rel=0.01)


def test_starts_below_unity(loop_gain):
    freq, gain = loop_gain
    for figure in (loop.unity_gain_hz, loop.phase_margin_deg):
        with pytest.raises(MeasurementError, match="below unity"):
            figure(freq, gain * 1e-6)


def test_never_crosses(loop_gain):
    freq, gain = loop_gain
    for figure in (loop.unity_gain_hz, loop.phase_margin_deg):
        with pytest.raises(MeasurementError, match="never falls below unity"):
            figure(freq[:60], gain[:60])


@pytest.mark.parametrize("figure", [loop.dc_gain_db, loop.unity_gain_hz, loop.phase_margin_deg])
def test_bad_data(loop_gain, figure):
    freq, gain = loop_gain
    with pytest.raises(MeasurementError, match="points but t has|points but h has"):
        figure(freq, gain[:-1])
    with pytest.raises(MeasurementError, match="strictly increasing"):
        figure(freq[::-1], gain)
    with pytest.raises(MeasurementError, match="positive"):
        figure(freq - freq[0], gain)
    broken = gain.copy()
    broken[5] = complex(0, math.inf)
    with pytest.raises(MeasurementError, match="infinite"):
        figure(freq, broken)
    with pytest.raises(MeasurementError):
        figure([], [])


def test_zero_gain(loop_gain):
    freq, gain = loop_gain
    with pytest.raises(MeasurementError, match="zero"):
        loop.dc_gain_db(freq, np.zeros_like(gain))
    broken = gain.copy()
    broken[80] = 0
    with pytest.raises(MeasurementError, match="zero"):
        loop.unity_gain_hz(freq, broken)


# -- worst case ----------------------------------------------------------------

def test_worse_pm():
    assert loop.worse_pm(62.0, 55.5) == 55.5
    assert loop.worse_pm(55.5, 62.0) == 55.5
    assert loop.worse_pm(-5.0, 10.0) == -5.0


@pytest.mark.parametrize("margins", [(), (60.0, math.nan), (None,), (60.0, 1j)])
def test_worse_pm_rejects(margins):
    with pytest.raises(MeasurementError):
        loop.worse_pm(*margins)
