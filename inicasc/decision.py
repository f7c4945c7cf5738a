#------------------------------------------------------------------------------
# decision.py   sub-ADC decision and select timing from edges
#------------------------------------------------------------------------------

import numpy as np

from inicasc import MeasurementError
from inicasc.checks import axis_and_signal, not_negative, number, positive
from inicasc.residue import pin_code

# Band around a rail, as a fraction of the pin's supply, that counts as settled
RAIL_BAND = 0.1

# Latch outputs inside the sub-ADC, on avdd, which the selects use, and the
# code pins, on dvdd
DECISION_PINS = ("xsubadc.qh", "xsubadc.ql")
CODE_PINS     = ("dh", "dl")
SELECTS       = ("up", "upb", "mid", "midb", "down", "downb")

# Levels of (qh, ql) and of (dh, dl) before and after the decision at 1 mV,
# by threshold and side of it
CASES = {
    "high_plus":  ((0, 1), (1, 1)),
    "high_minus": ((1, 1), (0, 1)),
    "low_plus":   ((0, 0), (0, 1)),
    "low_minus":  ((0, 1), (0, 0)),
}

# Select asserted in phi2 for each code
SELECTED = {+1: "up", 0: "mid", -1: "down"}


def last_crossing(t, v, level, rising):
    """Time of the last crossing of level in the direction given, interpolated."""
    t, v = axis_and_signal(t, v)
    level = number(level, "level")
    if rising:
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        found = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    if len(found) == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:.3f} V in the data")
    index = found[-1]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def rail_settling_ns(t, v, start, high, vdd, name="pin"):
    """Time after start at which v last enters the band of its rail, in ns.

    A pin that stays inside the band from start on reads 0.
    """
    t, v = axis_and_signal(t, v)
    start = number(start, "start")
    vdd = positive(vdd, "vdd")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start:g} lies outside the data ({t[0]:g} to {t[-1]:g})")

    rail = vdd if high else 0.0
    band = RAIL_BAND * vdd
    if abs(v[-1] - rail) > band:
        raise MeasurementError(f"{name} ends at {v[-1]:.3f} V, not within {band:.3f} V of "
                               f"{rail:.1f} V, so it has not settled")

    # last sample outside the band after start
    after = t >= start
    outside = np.flatnonzero(after & (np.abs(v - rail) > band))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    edge = rail - band if high else rail + band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(crossing - start, 0.0) * 1e9)


def held_at(table, pins, case, when, levels, supply):
    """Fail where a pin is off the rail of its level at the time given."""
    band = RAIL_BAND * supply
    for pin, level in zip(pins, levels):
        held = float(np.interp(when, table["time"], table[f"v({pin})"]))
        if abs(held - level * supply) > band:
            raise MeasurementError(f"{case}: {pin} is at {held:.3f} V as phi1e falls, not at "
                                   f"the rail of the previous decision")


def settled_ns(table, pins, case, start, levels, supply):
    """Time after start at which the last of the pins settles at its level, in ns."""
    return max(rail_settling_ns(table["time"], table[f"v({pin})"], start, level, supply,
                                f"{case}: {pin}")
               for pin, level in zip(pins, levels))


def case_times(table, case, vdd, dvdd):
    """Decision and code-pin times from phi1e falling and select time from phi2 rising, in ns."""
    if case not in CASES:
        raise MeasurementError(f"unknown case {case!r}, expected one of {', '.join(CASES)}")
    vdd = positive(vdd, "vdd")
    dvdd = positive(dvdd, "dvdd")
    t = table["time"]
    before, after = CASES[case]

    # clock edges
    phi1e_falls = last_crossing(t, table["v(phi1e)"], vdd / 2, rising=False)
    phi2_rises = last_crossing(t, table["v(phi2)"], vdd / 2, rising=True)
    if not phi1e_falls < phi2_rises:
        raise MeasurementError(f"{case}: phi2 rises at {phi2_rises * 1e9:.3f} ns, not after "
                               f"phi1e falls at {phi1e_falls * 1e9:.3f} ns")

    # previous decision held at phi1e
    held_at(table, DECISION_PINS, case, phi1e_falls, before, vdd)
    held_at(table, CODE_PINS, case, phi1e_falls, before, dvdd)

    # latch outputs and code pins
    decide = settled_ns(table, DECISION_PINS, case, phi1e_falls, after, vdd)
    code = settled_ns(table, CODE_PINS, case, phi1e_falls, after, dvdd)

    # selects
    selected = SELECTED[pin_code(*after)]
    select = 0.0
    for name in SELECTS:
        complement = name.endswith("b")
        asserted = (name.removesuffix("b") == selected) != complement
        select = max(select, rail_settling_ns(t, table[f"v({name})"], phi2_rises, asserted, vdd,
                                              f"{case}: {name}"))
    return decide, code, select


def worst_ns(times):
    """The longest of the times given, in ns."""
    if isinstance(times, (str, bytes)) or times is None:
        raise MeasurementError("times must be a sequence of numbers")
    times = list(times)
    if not times:
        raise MeasurementError("no time given")
    return max(not_negative(time, f"time {index + 1}") for index, time in enumerate(times))
