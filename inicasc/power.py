#------------------------------------------------------------------------------
# power.py   mean supply power over whole clock periods
#------------------------------------------------------------------------------

import math

from inicasc import MeasurementError
from inicasc.checks import axis_and_signal, number, positive, slack
from inicasc.waveform import mean_between


def mean_power_mw(t, v, i, start, period):
    """Mean of v x i over the most whole periods from start, in mW."""
    t, v = axis_and_signal(t, v, "t", "v")
    _, i = axis_and_signal(t, i, "t", "i")
    start = number(start, "start")
    period = positive(period, "period")
    if start < t[0] - slack(t) or start >= t[-1]:
        raise MeasurementError(f"start {start:g} lies outside the data ({t[0]:g} to {t[-1]:g})")

    # Allow a part per million of a period so that data ending on a period edge
    # after rounding still counts that period.
    periods = math.floor((t[-1] - start) / period + 1e-6)
    if periods < 1:
        raise MeasurementError(f"the data after {start:g} s holds no whole period of {period:g} s")
    start = max(start, t[0])
    stop = min(start + periods * period, t[-1])

    power = mean_between(t, v * i, start, stop) * 1e3
    if power <= 0:
        raise MeasurementError(f"mean power is {power:g} mW, so the supply current "
                               f"must be given as flowing out of the supply")
    return power
