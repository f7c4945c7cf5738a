#------------------------------------------------------------------------------
# test_noise.py   tests of the noise figures
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import noise

# onoise of the case is white, inoise squared rises linearly with frequency
WHITE = 20e-9
SLOPE = 1e-18


@pytest.fixture
def spectra(table):
    data = table("noise.txt")
    return data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"]


def rising_rms(f_start, f_stop):
    return math.sqrt(SLOPE / 2 * (f_stop ** 2 - f_start ** 2))


# -- integration ---------------------------------------------------------------

@pytest.mark.parametrize("f_start, f_stop", [(1e3, 1e6), (1.5e3, 2.5e6), (1.0, 1e9), (7.0, 13.0)])
def test_white_band(spectra, f_start, f_stop):
    freq, white, _ = spectra
    expected = WHITE * math.sqrt(f_stop - f_start)
    assert noise.integrate_rms(freq, white, f_start, f_stop) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("f_start, f_stop", [(1e3, 1e6), (1.5e3, 2.5e6), (1.0, 1e9)])
def test_rising_band(spectra, f_start, f_stop):
    freq, _, rising = spectra
    measured = noise.integrate_rms(freq, rising, f_start, f_stop)
    assert measured == pytest.approx(rising_rms(f_start, f_stop), rel=1e-6)


def test_open_band_edges(spectra):
    freq, white, rising = spectra
    assert noise.integrate_rms(freq, white) == pytest.approx(WHITE * math.sqrt(1e9 - 1), rel=1e-6)
    assert noise.integrate_rms(freq, rising, f_start=1e8) == pytest.approx(rising_rms(1e8, 1e9),
                                                                          rel=1e-6)
    assert noise.integrate_rms(freq, rising, f_stop=1e4) == pytest.approx(rising_rms(1.0, 1e4),
                                                                         rel=1e-6)


def test_rounded_band_edges(spectra):
    freq, white, _ = spectra
    measured = noise.integrate_rms(freq, white, 1 - 5e-7, 1e9 * (1 + 5e-7))
    assert measured == pytest.approx(WHITE * math.sqrt(1e9 - 1), rel=1e-6)


def test_doubled_density(spectra):
    freq, white, _ = spectra
    single = noise.integrate_rms(freq, white, 1e3, 1e6)
    assert noise.integrate_rms(freq, 2 * white, 1e3, 1e6) == pytest.approx(2 * single, rel=1e-9)


@pytest.mark.parametrize("f_start, f_stop, message", [
    (1e6, 1e3, "not before"),
    (1e3, 1e3, "not before"),
    (0.5, 1e6, "outside"),
    (1e3, 2e9, "outside"),
    (math.nan, 1e6, "not finite"),
])
def test_bad_band(spectra, f_start, f_stop, message):
    freq, white, _ = spectra
    with pytest.raises(MeasurementError, match=message):
        noise.integrate_rms(freq, white, f_start, f_stop)


def test_bad_spectra(spectra):
    freq, white, _ = spectra
    with pytest.raises(MeasurementError, match="points but density has"):
        noise.integrate_rms(freq, white[:-1])
    broken = white.copy()
    broken[10] = math.nan
    with pytest.raises(MeasurementError, match="nan"):
        noise.integrate_rms(freq, broken)
    broken[10] = -WHITE
    with pytest.raises(MeasurementError, match="negative"):
        noise.integrate_rms(freq, broken)
    with pytest.raises(MeasurementError):
        noise.integrate_rms([], [])
    with pytest.raises(MeasurementError, match="below zero"):
        noise.integrate_rms(freq - 10.0, white)
    with pytest.raises(MeasurementError, match="real"):
        noise.integrate_rms(freq, white + 0j)


# -- sampled noise -------------------------------------------------------------

def test_ktc():
    assert noise.ktc_uv(1e-12, 85) == pytest.approx(99.4, abs=0.05)
    assert noise.ktc_uv(4e-12, 85) == pytest.approx(noise.ktc_uv(1e-12, 85) / 2, rel=1e-12)
    expected = math.sqrt(2 * 1.380649e-23 * 233.15 / 2e-12) * 1e6
    assert noise.ktc_uv(2e-12, -40) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("capacitance, temperature", [
    (0.0, 27), (-1e-12, 27), (math.nan, 27), (1e-12, -273.15), (1e-12, -300), (1e-12, math.inf),
])
def test_ktc_rejects(capacitance, temperature):
    with pytest.raises(MeasurementError):
        noise.ktc_uv(capacitance, temperature)


# -- referred and total --------------------------------------------------------

def test_refer():
    assert noise.refer_uv(1e-3, 2) == pytest.approx(500.0)
    assert noise.refer_uv(1e-3, -2) == pytest.approx(500.0)
    assert noise.refer_uv(0.0, 2) == 0.0
    for vout_rms, gain in ((1e-3, 0), (-1e-3, 2), (math.nan, 2), (1e-3, math.nan)):
        with pytest.raises(MeasurementError):
            noise.refer_uv(vout_rms, gain)


def test_total():
    assert noise.total_uv(30.0, 40.0) == pytest.approx(50.0)
    assert noise.total_uv(40.0, 30.0) == pytest.approx(50.0)
    assert noise.total_uv(99.4) == pytest.approx(99.4)
    assert noise.total_uv(np.float64(12.0), 5, 0.0) == pytest.approx(13.0)


@pytest.mark.parametrize("parts", [(), (10.0, -1.0), (10.0, math.nan), (10.0, None)])
def test_total_rejects(parts):
    with pytest.raises(MeasurementError):
        noise.total_uv(*parts)
