#------------------------------------------------------------------------------
# loop.py   loop gain, unity-gain frequency and phase margin
#------------------------------------------------------------------------------

import math

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import axis_and_signal, number, values

# Phase range of a loop gain with the right sign at the lowest frequency, in
# degrees. A dominant pole below the sweep can take it to -90, while a sign
# error puts it near 180.
LOW_PHASE_RANGE = (-120.0, 45.0)


# -- probe ---------------------------------------------------------------------

def tian(v_vrun, i_vrun, v_irun, i_irun):
    """Loop gain from the two AC runs of a Tian probe.

    The probe is `vprobe x y dc 0 ac 1` with x on the amplifier input side and
    `iprobe 0 x dc 0 ac 1`, v is v(x) and i is i(vprobe). Any other
    orientation of the two sources gives a wrong T without any warning.
    """
    names = ("v_vrun", "i_vrun", "v_irun", "i_irun")
    runs = [values(run, name, complex_ok=True) for run, name in zip((v_vrun, i_vrun, v_irun, i_irun), names)]
    lengths = [len(run) for run in runs]
    if len(set(lengths)) != 1:
        raise MeasurementError("the probe vectors differ in length: "
                               + ", ".join(f"{name} {length}" for name, length in zip(names, lengths)))
    v_v, i_v, v_i, i_i = runs

    with np.errstate(divide="ignore", invalid="ignore"):
        inner = 2 * (i_v * v_i - v_v * i_i) + v_v + i_i
        gain = -1 / (1 - 1 / inner)
    if not np.all(np.isfinite(gain)):
        first = int(np.flatnonzero(~np.isfinite(gain))[0])
        raise MeasurementError(f"the probe data give no finite loop gain at point {first}")
    return gain


# -- figures -------------------------------------------------------------------

def _frequency_response(freq, response, name):
    freq, response = axis_and_signal(freq, response, "freq", name, complex_ok=True)
    if freq[0] <= 0:
        raise MeasurementError(f"freq starts at {freq[0]:g} Hz, it must be positive")
    return freq, response


def dc_gain_db(freq, h):
    """Gain at the lowest frequency, in dB."""
    freq, h = _frequency_response(freq, h, "h")
    if h[0] == 0:
        raise MeasurementError(f"h is zero at {freq[0]:g} Hz")
    return 20 * math.log10(abs(h[0]))


def _unity_crossing(freq, t):
    """Index below the first downward unity crossing and its log-log fraction."""
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise MeasurementError(f"|T| is zero at {freq[np.argmax(magnitude == 0)]:g} Hz")
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at {freq[0]:g} Hz, "
                               f"so it starts at or below unity")
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasurementError(f"|T| never falls below unity up to {freq[-1]:g} Hz")
    index = int(below[0]) - 1
    log_magnitude = np.log(magnitude[index:index + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    return index, fraction


def unity_gain_hz(freq, t):
    """First frequency where |T| falls through unity, interpolated log-log."""
    freq, t = _frequency_response(freq, t, "t")
    index, fraction = _unity_crossing(freq, t)
    log_freq = np.log(freq[index:index + 2])
    return float(np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0])))


def phase_margin_deg(freq, t):
    """180 degrees plus the phase of T at the unity crossing."""
    freq, t = _frequency_response(freq, t, "t")
    phase = np.degrees(np.unwrap(np.angle(t)))
    low, high = LOW_PHASE_RANGE
    if not low <= phase[0] <= high:
        raise MeasurementError(f"T has a phase of {phase[0]:.1f} deg at {freq[0]:g} Hz, so it "
                               f"is not a loop gain of a negative feedback loop")
    index, fraction = _unity_crossing(freq, t)
    crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + crossing)


def worse_pm(*margins):
    """The smaller of the phase margins given, in degrees."""
    if not margins:
        raise MeasurementError("no phase margin given")
    return min(number(margin, f"phase margin {index + 1}") for index, margin in enumerate(margins))
