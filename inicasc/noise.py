#------------------------------------------------------------------------------
# noise.py   integrated, sampled and input-referred noise
#------------------------------------------------------------------------------

import math

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import EDGE_SLACK, axis_and_signal, not_negative, number, positive, window
from inicasc.waveform import clip

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def integrate_rms(freq, density, f_start=None, f_stop=None):
    """Rms volts of a noise density in V/sqrt(Hz) over a band of the data."""
    freq, density = axis_and_signal(freq, density, "freq", "density")
    if freq[0] < 0:
        raise MeasurementError(f"freq starts at {freq[0]:g} Hz, below zero")
    if np.any(density < 0):
        raise MeasurementError("density holds a negative value")
    f_start = freq[0] if f_start is None else number(f_start, "f_start")
    f_stop = freq[-1] if f_stop is None else number(f_stop, "f_stop")

    # The edge slack of window() is a part of the span, which on a log axis is
    # wider than the lowest decades, so the band is held to the end points here.
    if f_start < freq[0] * (1 - EDGE_SLACK) or f_stop > freq[-1] * (1 + EDGE_SLACK):
        raise MeasurementError(f"band [{f_start:g}, {f_stop:g}] Hz lies outside the data "
                               f"(freq from {freq[0]:g} to {freq[-1]:g})")
    f_start, f_stop = window(freq, max(f_start, freq[0]), min(f_stop, freq[-1]), "freq")

    # The power density is integrated, so it is also the quantity interpolated
    # at the band edges.
    points, power = clip(freq, density ** 2, f_start, f_stop)
    area = np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2)
    return float(math.sqrt(area))


def ktc_uv(c_per_side, temp_c):
    """Differential kT/C noise of a sample on c_per_side, in uV rms."""
    c_per_side = positive(c_per_side, "c_per_side")
    temp_c = number(temp_c, "temp_c")
    kelvin = temp_c + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasurementError(f"temperature {temp_c:g} C is at or below absolute zero")
    return math.sqrt(2 * BOLTZMANN * kelvin / c_per_side) * 1e6


def refer_uv(vout_rms, gain):
    """Output rms noise referred through a gain to the input, in uV."""
    vout_rms = not_negative(vout_rms, "vout_rms")
    gain = number(gain, "gain")
    if gain == 0:
        raise MeasurementError("gain is zero")
    return vout_rms / abs(gain) * 1e6


def total_uv(*parts_uv):
    """Root sum of squares of uncorrelated noise parts, in uV."""
    if not parts_uv:
        raise MeasurementError("no noise part given")
    parts = [not_negative(part, f"noise part {index + 1}") for index, part in enumerate(parts_uv)]
    return math.sqrt(sum(part * part for part in parts))
