#------------------------------------------------------------------------------
# test_linearity.py   tests of the code-density DNL and INL
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import linearity

# Every phase of the sine is visited once, so the histogram carries no noise.
SAMPLES   = 2 ** 20
CYCLES    = 104851
AMPLITUDE = 1.03
CODES     = 1024
LSB       = 2.0 / CODES

# Histogram rounding of the record above, in LSB
TOLERANCE = 0.01


def convert(widths=None, bow=0.0, amplitude=AMPLITUDE, offset=0.0):
    """Codes of a quantiser with the given inner code widths and INL bow, in LSB."""
    widths = np.ones(CODES - 2) if widths is None else np.asarray(widths, dtype=float)
    steps = np.concatenate([[0.0], np.cumsum(widths / widths.mean())])
    steps += bow * np.sin(np.pi * np.arange(CODES - 1) / (CODES - 2))
    levels = -1 + LSB * (1 + steps)

    phase = CYCLES * np.arange(SAMPLES, dtype=np.int64) % SAMPLES
    vin = offset + amplitude * np.sin(2 * np.pi * phase / SAMPLES)
    return np.searchsorted(levels, vin, side="right")


def widths_with(changes):
    widths = np.ones(CODES - 2)
    for code, width in changes.items():
        widths[code - 1] = width
    return widths


# -- known answers -------------------------------------------------------------

def test_ideal():
    dnl, inl = linearity.dnl_inl(convert())
    assert len(dnl) == CODES - 2
    assert len(inl) == CODES - 1
    assert np.max(np.abs(dnl)) < TOLERANCE
    assert np.max(np.abs(inl)) < TOLERANCE
    assert linearity.figures(convert())["missing_codes"] == 0


def test_wide_code():
    widths = widths_with({300: 1.5, 301: 0.5})
    dnl, inl = linearity.dnl_inl(convert(widths))
    assert dnl[300 - 1] == pytest.approx(0.5, abs=TOLERANCE)
    assert dnl[301 - 1] == pytest.approx(-0.5, abs=TOLERANCE)
    # transition k is entry k - 1
    assert inl[301 - 1] == pytest.approx(0.5, abs=TOLERANCE)
    assert inl[302 - 1] == pytest.approx(0.0, abs=TOLERANCE)


@pytest.mark.parametrize("first, second", [(1.6, 1.3), (1.3, 1.6), (0.4, 0.7), (0.7, 0.4)])
def test_worst_code_in_either_order(first, second):
    widths = widths_with({200: first, 700: second})
    result = linearity.figures(convert(widths))
    expected = widths / widths.mean() - 1
    assert result["dnl_max_lsb"] == pytest.approx(expected.max(), abs=TOLERANCE)
    assert result["dnl_min_lsb"] == pytest.approx(expected.min(), abs=TOLERANCE)


@pytest.mark.parametrize("bow", [0.5, -0.5])
def test_inl_bow(bow):
    result = linearity.figures(convert(bow=bow))
    assert result["inl_max_lsb"] == pytest.approx(max(bow, 0.0), abs=TOLERANCE)
    assert result["inl_min_lsb"] == pytest.approx(min(bow, 0.0), abs=TOLERANCE)
    # the bow spreads over 1022 codes, so no single code steps far
    assert abs(result["dnl_max_lsb"]) < TOLERANCE + math.pi * abs(bow) / 1022


def test_missing_code():
    widths = widths_with({500: 0.0, 501: 2.0})
    result = linearity.figures(convert(widths))
    assert result["missing_codes"] == 1
    assert result["dnl_min_lsb"] == pytest.approx(-1.0, abs=TOLERANCE)
    assert result["dnl_max_lsb"] == pytest.approx(1.0, abs=TOLERANCE)


def test_offset_and_gain_do_not_count():
    for record in (convert(amplitude=AMPLITUDE * 1.05), convert(offset=0.01)):
        result = linearity.figures(record)
        assert max(abs(result["dnl_min_lsb"]), result["dnl_max_lsb"]) < TOLERANCE
        assert max(abs(result["inl_min_lsb"]), result["inl_max_lsb"]) < TOLERANCE


# -- bad records ---------------------------------------------------------------

def test_sine_must_overdrive():
    with pytest.raises(MeasurementError, match="does not overdrive"):
        linearity.figures(convert(amplitude=0.95))


@pytest.mark.parametrize("codes, message", [
    ([],                      "at least 1"),
    ([0, 512, math.nan],      "nan"),
    ([0, 512.5, 1023],        "not a whole number"),
    ([0, 512, 1024],          "outside 0 to 1023"),
    ([-1, 512, 1023],         "outside 0 to 1023"),
    (["0", "512", "1023"],    "real numbers"),
    (None,                    "sequence"),
])
def test_bad_records(codes, message):
    with pytest.raises(MeasurementError, match=message):
        linearity.figures(codes)


def test_command_needs_a_folder(capsys):
    assert linearity.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_command_without_a_parameter_log_fails(tmp_path, capsys):
    assert linearity.main([str(tmp_path / "codes"), str(tmp_path / "none.log")]) == 1
    assert "error" in capsys.readouterr().err
