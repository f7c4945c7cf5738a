#------------------------------------------------------------------------------
# waveform.py   point value and window mean of a transient
#------------------------------------------------------------------------------

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import axis_and_signal, number, slack, window


def value_at(t, v, when):
    """v at time when, interpolated linearly."""
    t, v = axis_and_signal(t, v)
    when = number(when, "when")
    if when < t[0] - slack(t) or when > t[-1] + slack(t):
        raise MeasurementError(f"time {when:g} lies outside the data ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(when, t, v))


def clip(t, v, start, stop):
    """Samples of v on exactly [start, stop], edges interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    levels = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, levels


def mean_between(t, v, start, stop):
    """Time-weighted mean of v over [start, stop] by the trapezoid rule."""
    t, v = axis_and_signal(t, v)
    start, stop = window(t, start, stop)
    times, levels = clip(t, v, start, stop)
    area = np.sum(np.diff(times) * (levels[1:] + levels[:-1]) / 2)
    return float(area / (stop - start))
