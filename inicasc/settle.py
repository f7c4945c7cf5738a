#------------------------------------------------------------------------------
# settle.py   settling time of a step into a tolerance band
#------------------------------------------------------------------------------

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import axis_and_signal, not_negative, positive, window
from inicasc.waveform import clip, mean_between

# Below this final value the waveform holds no step to settle
MIN_STEP = 1e-3

# Samples needed over the whole window and over the final window
MIN_SAMPLES       = 10
MIN_FINAL_SAMPLES = 3


def settling_time_ns(t, v, start, stop, tol=5e-4, final_window=10e-9):
    """Time after start at which v last enters the band around its final value, in ns."""
    t, v = axis_and_signal(t, v)
    start, stop = window(t, start, stop)
    tol = positive(tol, "tol")
    final_window = positive(final_window, "final_window")
    if final_window >= stop - start:
        raise MeasurementError(f"final window {final_window:g} s is not shorter than the "
                               f"window [{start:g}, {stop:g}]")

    # sample counts
    settle_from = stop - final_window
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < MIN_SAMPLES:
        raise MeasurementError(f"window [{start:g}, {stop:g}] holds {inside} samples, "
                               f"at least {MIN_SAMPLES} needed")
    in_final = np.count_nonzero((t >= settle_from) & (t <= stop))
    if in_final < MIN_FINAL_SAMPLES:
        raise MeasurementError(f"final window [{settle_from:g}, {stop:g}] holds {in_final} "
                               f"samples, at least {MIN_FINAL_SAMPLES} needed")

    # final value and band
    final = mean_between(t, v, settle_from, stop)
    if abs(final) < MIN_STEP:
        raise MeasurementError(f"final value is {final * 1e3:.3f} mV, so the window holds no step")
    band = tol * abs(final)

    # last entry into the band
    times, levels = clip(t, v, start, stop)
    deviation = levels - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasurementError(f"the signal is outside the band of {band * 1e3:.3g} mV "
                               f"at the end of the window, so it has not settled")
    edge = np.sign(deviation[last]) * band
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    if crossing > settle_from:
        raise MeasurementError(f"the signal last enters the band at {crossing * 1e9:.3f} ns, "
                               f"inside the final window, so it has not settled")
    return float((crossing - start) * 1e9)


def worse_ns(*times):
    """The longer of the settling times given, in ns."""
    if not times:
        raise MeasurementError("no settling time given")
    return max(not_negative(time, f"settling time {index + 1}") for index, time in enumerate(times))
