#------------------------------------------------------------------------------
# test_residue.py   tests of the residue, code and common-mode figures
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import residue

VDD = 3.3
LSB = 2.0 / 1024

# The case levels run from -0.975 V to 0.975 V in 50 mV steps, with gain errors
# of +0.2 %, -0.4 % and +0.1 % in the -1, 0 and +1 regions. The worst residue
# error is at -0.975 V, where 2 x 0.2 % of 0.95 V is 1.9 mV at the output.
GAIN_ERROR_PCT = 0.4
RESIDUE_ERROR_LSB = 0.002 * 0.95 / 2 / LSB


@pytest.fixture
def levels(table):
    data = table("residue.txt")
    codes = [residue.pin_code(residue.logic_level(dh, VDD), residue.logic_level(dl, VDD))
             for dh, dl in zip(data["v(dh)"], data["v(dl)"])]
    return data["vin"], data["vres"], codes


# -- codes ---------------------------------------------------------------------

@pytest.mark.parametrize("vin, code", [
    (0.3, +1), (0.2501, +1), (0.25, 0), (0.1, 0), (0.0, 0), (-0.25, 0), (-0.2501, -1), (-0.9, -1),
])
def test_ideal_code(vin, code):
    assert residue.ideal_code(vin) == code


def test_ideal_code_threshold():
    assert residue.ideal_code(0.2, threshold=0.1) == +1
    assert residue.ideal_code(-0.2, threshold=0.1) == -1
    with pytest.raises(MeasurementError):
        residue.ideal_code(0.2, threshold=0)
    with pytest.raises(MeasurementError):
        residue.ideal_code(math.nan)


@pytest.mark.parametrize("dh, dl, code", [
    (True, True, +1), (False, True, 0), (False, False, -1), (True, False, None),
    (1, 1, +1), (0, 1, 0), (np.bool_(False), np.bool_(False), -1),
])
def test_pin_code(dh, dl, code):
    assert residue.pin_code(dh, dl) == code


@pytest.mark.parametrize("dh, dl", [(2, 1), ("1", 1), (1.0, 1), (None, 0)])
def test_pin_code_rejects(dh, dl):
    with pytest.raises(MeasurementError, match="logic level"):
        residue.pin_code(dh, dl)


def test_logic_level():
    assert residue.logic_level(3.0, VDD) is True
    assert residue.logic_level(0.2, VDD) is False
    with pytest.raises(MeasurementError, match="undecided"):
        residue.logic_level(1.65, VDD)
    with pytest.raises(MeasurementError):
        residue.logic_level(3.0, 0)


def test_pin_level():
    assert residue.pin_level(3.0, VDD) is True
    assert residue.pin_level(0.2, VDD) is False
    assert residue.pin_level(1.65, VDD) is None
    assert residue.pin_level(0.7 * VDD, VDD) is None
    assert residue.pin_level(0.3 * VDD, VDD) is None
    with pytest.raises(MeasurementError):
        residue.pin_level(3.0, 0)
    with pytest.raises(MeasurementError):
        residue.pin_level(None, VDD)


# -- residue -------------------------------------------------------------------

def test_case_codes(levels):
    vin, _, codes = levels
    assert codes == [residue.ideal_code(level) for level in vin]
    assert codes.count(+1) == codes.count(-1) == 15


def test_gain_error(levels):
    assert residue.gain_error_pct(*levels) == pytest.approx(GAIN_ERROR_PCT, rel=1e-6)


def test_gain_error_worst_in_either_region():
    vin = np.array([-0.6, -0.4, 0.4, 0.6])
    codes = [-1, -1, +1, +1]
    for low, high in ((0.01, 0.03), (0.03, 0.01)):
        errors = np.array([low, low, high, high])
        vres = (1 + errors) * (2 * vin - np.array(codes))
        assert residue.gain_error_pct(vin, vres, codes) == pytest.approx(3.0, rel=1e-9)


def test_gain_error_needs_two_levels():
    with pytest.raises(MeasurementError, match="two distinct"):
        residue.gain_error_pct([-0.5, 0.0, 0.5], [0.0, 0.0, 0.0], [-1, 0, 1])


def test_residue_error(levels):
    assert residue.residue_error_lsb(*levels) == pytest.approx(RESIDUE_ERROR_LSB, rel=1e-6)


def test_residue_error_in_either_order(levels):
    vin, vres, codes = levels
    reverse = residue.residue_error_lsb(vin[::-1], vres[::-1], codes[::-1])
    assert reverse == pytest.approx(RESIDUE_ERROR_LSB, rel=1e-6)


def test_residue_error_sign():
    exact = residue.residue_error_lsb([0.1, 0.5], [0.2, 0.0], [0, 1])
    assert exact == pytest.approx(0.0, abs=1e-9)
    for shift in (+2 * LSB, -2 * LSB):
        error = residue.residue_error_lsb([0.1, 0.5], [0.2 + shift, 0.0], [0, 1])
        assert error == pytest.approx(1.0, rel=1e-9)


def test_code_errors(levels):
    vin, vres, codes = levels
    wrong = list(codes)
    wrong[20] = +1
    assert residue.residue_error_lsb(vin, vres, wrong) == pytest.approx(0.5 / LSB, rel=1e-9)
    wrong[20] = None
    assert residue.residue_error_lsb(vin, vres, wrong) == pytest.approx(1.0 / LSB, rel=1e-9)


@pytest.mark.parametrize("vin, vres, codes, message", [
    ([0.1, 0.2], [0.2], [0, 0], "entries"),
    ([0.1, 0.2], [0.2, 0.4], [0], "entries"),
    ([0.1, 0.2], [0.2, math.nan], [0, 0], "nan"),
    ([0.1, 0.2], [0.2, 0.4], [0, 2], "not -1, 0"),
    ([0.1, 0.2], [0.2, 0.4], [0, True], "not -1, 0"),
    ([0.1, 0.2], [0.2, 0.4], "00", "sequence"),
    ([], [], [], "0 values"),
])
def test_bad_levels(vin, vres, codes, message):
    with pytest.raises(MeasurementError, match=message):
        residue.residue_error_lsb(vin, vres, codes)
    with pytest.raises(MeasurementError, match=message):
        residue.gain_error_pct(vin, vres, codes)


# -- common mode ---------------------------------------------------------------

@pytest.mark.parametrize("outputs", [[1.600, 1.612, 1.595], [1.595, 1.612, 1.600],
                                     [1.612, 1.588, 1.6], [1.588, 1.612, 1.6]])
def test_cm_error(outputs):
    assert residue.cm_error_mv(outputs, 1.6) == pytest.approx(12.0, rel=1e-9)


def test_cm_error_rejects():
    with pytest.raises(MeasurementError):
        residue.cm_error_mv([1.6, math.nan], 1.6)
    with pytest.raises(MeasurementError):
        residue.cm_error_mv([], 1.6)
    with pytest.raises(MeasurementError):
        residue.cm_error_mv([1.6], math.nan)


def test_cm_offset_signed():
    assert residue.cm_offset_mv([1.59, 1.61, 1.63], 1.6) == pytest.approx(10.0, rel=1e-9)
    assert residue.cm_offset_mv([1.57, 1.59], 1.6) == pytest.approx(-20.0, rel=1e-9)
    with pytest.raises(MeasurementError):
        residue.cm_offset_mv([1.6, math.nan], 1.6)
    with pytest.raises(MeasurementError):
        residue.cm_offset_mv([], 1.6)


def test_offset():
    levels = [-0.8, -0.1, 0.1, 0.8]
    ideal = [2 * x - residue.ideal_code(x) for x in levels]
    assert residue.offset_mv(levels, [r + 0.004 for r in ideal], [residue.ideal_code(x) for x in levels]) \
        == pytest.approx(2.0, rel=1e-9)
    assert residue.offset_mv(levels, [r - 0.010 for r in ideal], [residue.ideal_code(x) for x in levels]) \
        == pytest.approx(-5.0, rel=1e-9)
    with pytest.raises(MeasurementError):
        residue.offset_mv(levels, ideal[:-1], [0, 0, 0])


def test_cmfb_share():
    assert residue.cmfb_share(2e-6, 10e-6) == pytest.approx(0.2)
    with pytest.raises(MeasurementError, match="swapped"):
        residue.cmfb_share(10e-6, 2e-6)
    for bad in (0.0, -1e-6, math.nan):
        with pytest.raises(MeasurementError):
            residue.cmfb_share(bad, 10e-6)


# -- held residue ----------------------------------------------------------------

def test_held_residue_known():
    # +1 V residue held on plates at 1.1 V, with a 20 mV kick on one Cs plate
    value = residue.held_residue(2.12, 2.10, 1.1, 1.10, 1.10, 1.1)
    assert value == pytest.approx(1.01)


def test_held_residue_sign():
    assert residue.held_residue(1.1, 1.1, 1.1, 2.1, 2.1, 1.1) == pytest.approx(-1.0)


def test_held_residue_summing_plate():
    # a summing plate 10 mV high holds 10 mV less
    assert residue.held_residue(2.1, 2.1, 1.11, 1.1, 1.1, 1.1) == pytest.approx(0.99)


def test_held_residue_garbled():
    with pytest.raises(MeasurementError):
        residue.held_residue(2.1, "x", 1.1, 1.1, 1.1, 1.1)
    with pytest.raises(MeasurementError):
        residue.held_residue(2.1, float("nan"), 1.1, 1.1, 1.1, 1.1)
