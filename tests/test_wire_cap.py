#------------------------------------------------------------------------------
# test_wire_cap.py   tests of the route capacitance reader
#------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "wire_cap.py"
CASE   = ROOT / "tests" / "cases" / "wire_route.spice"

spec = importlib.util.spec_from_file_location("wire_cap", SCRIPT)
wire_cap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_cap)


def test_route_known_answer():
    # shields and substrate, 16.4231 fF and 1.09306 fF; avss to sub is not the route's
    assert wire_cap.route_farads(CASE) == pytest.approx(17.51616e-15, rel=1e-9)


def test_route_ignores_other_nets(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text("C0 avss routed 5f\nC1 route sub 2f\n")
    assert wire_cap.route_farads(path) == pytest.approx(2e-15, rel=1e-9)


def test_route_missing(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("C0 avss sub 8f\n")
    with pytest.raises(SystemExit, match="no capacitor on the route"):
        wire_cap.route_farads(path)


def test_route_garbled(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("C0 avss route 16.4x\n")
    with pytest.raises(SystemExit, match="unread capacitor line"):
        wire_cap.route_farads(path)


def test_route_no_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_cap.route_farads(tmp_path / "none.spice")
