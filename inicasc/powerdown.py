#------------------------------------------------------------------------------
# powerdown.py   power-down current and wake-up time
#------------------------------------------------------------------------------

import numpy as np

from inicasc import MeasurementError, residue
from inicasc.checks import axis_and_signal, number, positive, values
from inicasc.waveform import mean_between


# -- edges ---------------------------------------------------------------------

def edge(t, v, level, rising):
    """Time of the only crossing of level in the given direction.

    The signal must start on the far side of the level, so a pin that was
    never in the state the bench starts from fails instead of reading an edge.
    """
    t, v = axis_and_signal(t, v)
    level = number(level, "level")
    above = v > level
    if above[0] == rising:
        state = "above" if rising else "below"
        raise MeasurementError(f"the signal starts {state} {level:g} V, so it has no "
                               f"{'rising' if rising else 'falling'} edge to find")
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if len(crossings) == 0:
        raise MeasurementError(f"the signal never crosses {level:g} V")
    if len(crossings) > 1:
        raise MeasurementError(f"the signal crosses {level:g} V {len(crossings)} times, once expected")
    k = crossings[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


# -- power-down current --------------------------------------------------------

def mean_current_ua(t, i, start, stop):
    """Mean of a supply current over [start, stop] in uA, i flowing out of the supply."""
    current = mean_between(t, i, start, stop) * 1e6
    if current <= 0:
        raise MeasurementError(f"mean supply current is {current:g} uA, so the current "
                               f"must be given as flowing out of the supply")
    return current


# -- conversions ---------------------------------------------------------------

def read_code(dh, dl, vdd):
    """Sub-ADC code of the pins, None where a pin sits between the logic levels."""
    levels = [residue.pin_level(volts, vdd) for volts in (dh, dl)]
    if None in levels:
        return None
    return residue.pin_code(*levels)


def conversion_error_lsb(vin, vres, code):
    """Residue and code error of one conversion, input-referred, in LSB."""
    return residue.residue_error_lsb([vin], [vres], [code])


# -- wake-up -------------------------------------------------------------------

def first_of_good_run(good):
    """Index of the first entry from which every entry is true."""
    good = list(good)
    if not good:
        raise MeasurementError("no conversion follows the wake-up edge")
    if not all(isinstance(flag, (bool, np.bool_)) for flag in good):
        raise MeasurementError("conversion checks must be true or false")
    if not good[-1]:
        raise MeasurementError("the last conversion of the run is still off, so the stage "
                               "did not wake within the run")
    index = len(good)
    while index > 0 and good[index - 1]:
        index -= 1
    return index


def wake_up_s(fall, reads, stops, errors_lsb, currents, reference, reference_start,
              max_error_lsb=1.0, tolerance=0.05):
    """Time from pd falling to the read instant of the first conversion from
    which on every residue error and period current is as in operation, and
    whether the stage woke within the run.

    The reference current is the mean from reference_start to the end of the
    run, so the steady conversions must begin before that. A stage still off
    in the last conversion gives the time to the end of that conversion's
    period, a lower bound of its wake-up.
    """
    fall = number(fall, "fall")
    reads = values(reads, "reads")
    stops = values(stops, "stops")
    errors_lsb = values(errors_lsb, "errors_lsb")
    currents = values(currents, "currents")
    reference = positive(reference, "reference")
    reference_start = number(reference_start, "reference_start")
    max_error_lsb = positive(max_error_lsb, "max_error_lsb")
    tolerance = positive(tolerance, "tolerance")
    if not len(reads) == len(stops) == len(errors_lsb) == len(currents):
        raise MeasurementError(f"reads, stops, errors and currents have {len(reads)}, {len(stops)}, "
                               f"{len(errors_lsb)} and {len(currents)} entries")
    if np.any(np.diff(reads) <= 0):
        raise MeasurementError("conversion read instants are not in order")
    if np.any(stops <= reads):
        raise MeasurementError("a conversion period ends before its read instant")

    after = reads > fall
    good = (errors_lsb[after] <= max_error_lsb) & (np.abs(currents[after] / reference - 1) <= tolerance)
    if len(good) and not good[-1]:
        return float(stops[after][-1] - fall), False
    index = first_of_good_run(good)
    read = reads[after][index]
    if stops[after][index] > reference_start:
        raise MeasurementError(f"the stage is first steady in the conversion read at {read * 1e9:.1f} ns, "
                               f"inside the reference stretch from {reference_start * 1e9:.1f} ns, "
                               f"so the run ends too early to judge it")
    return float(read - fall), True
