#------------------------------------------------------------------------------
# test_decision.py   tests of the sub-ADC decision timing
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import decision, wrdata

VDD  = 3.3
DVDD = 1.2

# Answers of decision_high_plus.txt, in ns
PHI1E_FALLS = 106.35
PHI2_RISES  = 110.15
QH_SETTLED  = 108.4
DH_SETTLED  = 109.8
UPB_SETTLED = 111.65


@pytest.fixture
def high_plus(table):
    return table("decision_high_plus.txt")


def variant(base, changes):
    """A copy of a table with some columns redrawn from (ns, fraction of supply) corners."""
    t_ns = base["time"] * 1e9
    columns = []
    for name in base.names:
        if name in changes:
            times, levels = zip(*changes[name])
            supply = DVDD if name in ("v(dh)", "v(dl)") else VDD
            columns.append(supply * np.interp(t_ns, times, levels))
        else:
            columns.append(base[name].copy())
    return wrdata.Table("variant", base.names, columns)


def without(base, missing):
    names = [name for name in base.names if name != missing]
    return wrdata.Table("variant", names, [base[name].copy() for name in names])


# -- edges ---------------------------------------------------------------------

def test_last_crossing(high_plus):
    t = high_plus["time"]
    assert decision.last_crossing(t, high_plus["v(phi1e)"], VDD / 2, rising=False) * 1e9 \
        == pytest.approx(PHI1E_FALLS, abs=1e-6)
    assert decision.last_crossing(t, high_plus["v(phi2)"], VDD / 2, rising=True) * 1e9 \
        == pytest.approx(PHI2_RISES, abs=1e-6)


def test_last_crossing_needs_an_edge(high_plus):
    with pytest.raises(MeasurementError, match="no rising crossing"):
        decision.last_crossing(high_plus["time"], high_plus["v(phi1e)"], VDD / 2, rising=True)


# -- settling to a rail --------------------------------------------------------

@pytest.mark.parametrize("high, corners, expected", [
    (True,  [(0, 0), (1, 0), (3, 1), (10, 1)], 1.8),
    (False, [(0, 1), (1, 1), (3, 0), (10, 0)], 1.8),
    (True,  [(0, 0), (1, 0), (2, 1), (10, 1)], 0.9),
    (True,  [(0, 1), (10, 1)], 0.0),
])
def test_rail_settling(high, corners, expected):
    t_ns = np.linspace(0, 10, 1001)
    times, levels = zip(*corners)
    v = VDD * np.interp(t_ns, times, levels)
    measured = decision.rail_settling_ns(t_ns * 1e-9, v, 1e-9, high, VDD)
    assert measured == pytest.approx(expected, abs=1e-6)


def test_rail_settling_glitch_counts():
    t_ns = np.linspace(0, 10, 1001)
    v = VDD * np.interp(t_ns, [0, 1, 2, 5, 5.5, 6, 10], [0, 0, 1, 1, 0.5, 1, 1])
    assert decision.rail_settling_ns(t_ns * 1e-9, v, 1e-9, True, VDD) == pytest.approx(4.9, abs=1e-6)


@pytest.mark.parametrize("high, final", [(True, 0.85), (False, 0.15), (True, 0.0)])
def test_rail_settling_unsettled(high, final):
    t_ns = np.linspace(0, 10, 101)
    v = VDD * np.interp(t_ns, [0, 2, 10], [1 - final, 1 - final, final])
    with pytest.raises(MeasurementError, match="has not settled"):
        decision.rail_settling_ns(t_ns * 1e-9, v, 1e-9, high, VDD)


@pytest.mark.parametrize("start", [-1e-9, 10e-9, math.nan])
def test_rail_settling_start_outside(start):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        decision.rail_settling_ns(t, np.full_like(t, VDD), start, True, VDD)


# -- cases ---------------------------------------------------------------------

def test_case_known_answer(high_plus):
    decide, code, select = decision.case_times(high_plus, "high_plus", VDD, DVDD)
    assert decide == pytest.approx(QH_SETTLED - PHI1E_FALLS, abs=1e-6)
    assert code == pytest.approx(DH_SETTLED - PHI1E_FALLS, abs=1e-6)
    assert select == pytest.approx(UPB_SETTLED - PHI2_RISES, abs=1e-6)


# ql leaves the band after qh has settled, or before it
@pytest.mark.parametrize("ql, expected", [
    ([(100, 1), (108.8, 1), (109.0, 0.5), (109.5, 1), (125, 1)], 109.4 - PHI1E_FALLS),
    ([(100, 1), (106.8, 1), (107.0, 0.5), (107.5, 1), (125, 1)], QH_SETTLED - PHI1E_FALLS),
])
def test_case_later_decision(high_plus, ql, expected):
    decide, code, _ = decision.case_times(variant(high_plus, {"v(xsubadc.ql)": ql}), "high_plus",
                                          VDD, DVDD)
    assert decide == pytest.approx(expected, abs=1e-6)
    assert code == pytest.approx(DH_SETTLED - PHI1E_FALLS, abs=1e-6)


# dl leaves the band of dvdd after dh has settled, or before it
@pytest.mark.parametrize("dl, expected", [
    ([(100, 1), (110.8, 1), (111.0, 0.5), (111.5, 1), (125, 1)], 111.4 - PHI1E_FALLS),
    ([(100, 1), (108.8, 1), (109.0, 0.5), (109.5, 1), (125, 1)], DH_SETTLED - PHI1E_FALLS),
])
def test_case_later_code_pin(high_plus, dl, expected):
    decide, code, _ = decision.case_times(variant(high_plus, {"v(dl)": dl}), "high_plus", VDD, DVDD)
    assert code == pytest.approx(expected, abs=1e-6)
    assert decide == pytest.approx(QH_SETTLED - PHI1E_FALLS, abs=1e-6)


# A code pin at full dvdd is settled, and one that reaches only 80 % of it
# is not, so the pins are read against dvdd and not against vdd.
def test_case_code_pins_on_dvdd(high_plus):
    _, code, _ = decision.case_times(high_plus, "high_plus", VDD, DVDD)
    assert code > 0
    with pytest.raises(MeasurementError, match="dl is at 1.200 V as phi1e falls"):
        decision.case_times(high_plus, "high_plus", VDD, DVDD / 0.8)


# up settles after upb, or before it
@pytest.mark.parametrize("up, expected", [
    ([(100, 0), (111.0, 0), (112.0, 1), (125, 1)], 111.9 - PHI2_RISES),
    ([(100, 0), (110.5, 0), (111.0, 1), (125, 1)], UPB_SETTLED - PHI2_RISES),
])
def test_case_later_select(high_plus, up, expected):
    _, _, select = decision.case_times(variant(high_plus, {"v(up)": up}), "high_plus", VDD, DVDD)
    assert select == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("changes, message", [
    ({"v(xsubadc.qh)": [(100, 0), (107.5, 0), (108.5, 0.8), (125, 0.8)]}, "qh ends at 2.640 V"),
    ({"v(xsubadc.qh)": [(100, 0), (125, 0)]}, "qh ends at 0.000 V"),
    ({"v(xsubadc.qh)": [(100, 1), (125, 1)]}, "qh is at 3.300 V as phi1e falls"),
    ({"v(dh)": [(100, 0), (108.0, 0), (110.0, 0.8), (125, 0.8)]}, "dh ends at 0.960 V"),
    ({"v(dh)": [(100, 1), (125, 1)]}, "dh is at 1.200 V as phi1e falls"),
    ({"v(upb)": [(100, 1), (125, 1)]}, "upb ends at 3.300 V"),
    ({"v(mid)": [(100, 0), (110.5, 0), (111.5, 1), (125, 1)]}, "mid ends at 3.300 V"),
])
def test_case_wrong_or_unsettled(high_plus, changes, message):
    with pytest.raises(MeasurementError, match=message):
        decision.case_times(variant(high_plus, changes), "high_plus", VDD, DVDD)


@pytest.mark.parametrize("name, message", [
    ("high_minus", "qh is at 0.000 V as phi1e falls"),
    ("low_plus",   "ql is at 3.300 V as phi1e falls"),
    ("low_minus",  "qh ends at 3.300 V"),
])
def test_case_read_as_another(high_plus, name, message):
    with pytest.raises(MeasurementError, match=message):
        decision.case_times(high_plus, name, VDD, DVDD)


@pytest.mark.parametrize("changes, message", [
    ({"v(phi1e)": [(100, 1), (125, 1)]}, "no falling crossing"),
    ({"v(phi2)": [(100, 0), (105.0, 0), (105.3, 1), (125, 1)]}, "not after phi1e falls"),
])
def test_case_clock_edges(high_plus, changes, message):
    with pytest.raises(MeasurementError, match=message):
        decision.case_times(variant(high_plus, changes), "high_plus", VDD, DVDD)


@pytest.mark.parametrize("missing", ["v(xsubadc.ql)", "v(dl)", "v(downb)", "v(phi2)"])
def test_case_missing_vector(high_plus, missing):
    with pytest.raises(MeasurementError, match="no vector"):
        decision.case_times(without(high_plus, missing), "high_plus", VDD, DVDD)


def test_case_rejects_nan(high_plus):
    broken = high_plus["v(dh)"].copy()
    broken[40] = math.nan
    table = wrdata.Table("variant", high_plus.names,
                         [broken if name == "v(dh)" else high_plus[name].copy()
                          for name in high_plus.names])
    with pytest.raises(MeasurementError, match="nan"):
        decision.case_times(table, "high_plus", VDD, DVDD)


@pytest.mark.parametrize("name, vdd, dvdd, message", [
    ("high", VDD, DVDD, "unknown case"),
    ("high_plus", 0.0, DVDD, "vdd must be positive"),
    ("high_plus", "3.3", DVDD, "vdd must be a number"),
    ("high_plus", VDD, -1.2, "dvdd must be positive"),
])
def test_case_rejects_arguments(high_plus, name, vdd, dvdd, message):
    with pytest.raises(MeasurementError, match=message):
        decision.case_times(high_plus, name, vdd, dvdd)


# -- worst case ----------------------------------------------------------------

@pytest.mark.parametrize("times", [[1.25, 2.5, 0.0], [2.5, 1.25, 0.0], [0.0, 1.25, 2.5]])
def test_worst(times):
    assert decision.worst_ns(times) == 2.5


@pytest.mark.parametrize("times, message", [
    ([], "no time"),
    (None, "sequence"),
    ([1.0, -0.5], "must not be negative"),
    ([1.0, math.nan], "not finite"),
])
def test_worst_rejects(times, message):
    with pytest.raises(MeasurementError, match=message):
        decision.worst_ns(times)
