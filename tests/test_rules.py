#------------------------------------------------------------------------------
# test_rules.py   tests of the layout rule script
#------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_layouts.py"

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

# Violations by case. Every rule not named has none.
EXPECTED = {
    "clean":            {},
    "lu_pass":          {},
    "lu_fail":          {"LU.b": 1},
    "lu_corner_pass":   {},
    "lu_corner_fail":   {"LU.b": 1},
    "lu_no_tie":        {"LU.b": 2},
    "lu_many":          {"LU.b": 7},
    "lu_nwell_tie":     {"LU.b": 1},
    "lu_pwell_block":   {"LU.b": 1},
    "lu_nwell_nplus":   {},
    "lu_ring_pass":     {},
    "lu_ring_fail":     {"LU.b": 1},
    "m1e_fail":         {"M1.e": 1},
    "m1e_space":        {},
    "m1e_width":        {},
    "m1e_run":          {},
    "m1e_both":         {"M1.e": 1},
    "m1e_vertical":     {"M1.e": 1},
    "m1e_between":      {"M1.e": 2},
    "m1e_notch":        {"M1.e": 1},
    "m1e_offset_fail":  {"M1.e": 1},
    "m1e_offset_pass":  {},
    "m1f_fail":         {"M1.f": 1},
    "m1f_space":        {},
    "m1f_width":        {},
    "m1f_run":          {},
    "m2e_fail":         {"M2.e": 1},
    "m2e_space":        {},
    "m2e_width":        {},
    "m2e_run":          {},
    "m2e_both":         {"M2.e": 1},
    "m2f_fail":         {"M2.f": 1},
    "m2f_space":        {},
    "m2f_width":        {},
    "m2f_run":          {},
    "m3e_fail":         {"M3.e": 1},
    "m4e_fail":         {"M4.e": 1},
    "m5e_fail":         {"M5.e": 1},
    "m5e_space":        {},
    "m5e_width":        {},
    "m5e_run":          {},
    "m5f_fail":         {"M5.f": 1},
    "m5f_space":        {},
    "m5f_width":        {},
    "m5f_run":          {},
    "tm2_fail":         {"TM2.bR": 1},
    "tm2_space":        {},
    "tm2_width":        {},
    "tm2_run":          {},
    "tm2_inductor":     {},
    "mixed":            {"LU.b": 1, "M1.e": 1, "M2.f": 1, "M4.e": 1, "TM2.bR": 1},
}

UNUSABLE = ["garbled", "truncated", "zero", "missing", "empty", "foreign", "two_tops"]


@pytest.fixture(scope="module")
def rules():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def counts(rules, path, top=None):
    layout, cell, results = rules.check(path, top)
    return {rule: markers.count() for rule, markers, note in results}


def boxes(rules, path, rule):
    layout, cell, results = rules.check(path)
    markers = next(markers for name, markers, note in results if name == rule)
    return [tuple(round(value, 3) for value in
                  (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in markers.each())]


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True)


# -- known answers -------------------------------------------------------------

@pytest.mark.parametrize("case", EXPECTED)
def test_counts(rules, layouts, case):
    expected = {rule: EXPECTED[case].get(rule, 0) for rule in RULES}
    assert counts(rules, layouts / f"{case}.gds") == expected


def test_every_case_written(layouts):
    written = {path.stem for path in layouts.glob("*.gds")}
    assert written == set(EXPECTED) | (set(UNUSABLE) - {"missing"})


def test_named_top(rules, layouts):
    expected = {rule: 0 for rule in RULES} | {"M1.e": 1}
    assert counts(rules, layouts / "two_tops.gds", top="top") == expected


# -- places --------------------------------------------------------------------

def test_latchup_place(rules, layouts):
    assert boxes(rules, layouts / "lu_fail.gds", "LU.b") == [(21.0, 0.0, 21.1, 1.0)]


def test_corner_place(rules, layouts):
    (left, bottom, right, top), = boxes(rules, layouts / "lu_corner_fail.gds", "LU.b")
    assert right == top == 15.2
    assert 15.05 < left < 15.2 and 15.05 < bottom < 15.2


@pytest.mark.parametrize("case, gap", [
    ("m1e_fail", (0.31, 0.52)),
    ("m1e_both", (0.31, 0.52)),
    ("m1f_fail", (10.1, 10.69)),
])
def test_spacing_place(rules, layouts, case, gap):
    rule = "M1.f" if case.startswith("m1f") else "M1.e"
    (left, bottom, right, top), = boxes(rules, layouts / f"{case}.gds", rule)
    assert (bottom, top) == gap


# -- command line --------------------------------------------------------------

def test_clean_exit(layouts):
    result = run(layouts / "clean.gds")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[:2] for line in lines[:-1]] == [[rule, "0"] for rule in RULES]
    assert lines[-1].startswith("rules.py: 0 violations in top")


def test_violation_exit(layouts):
    result = run(layouts / "mixed.gds")
    assert result.returncode == 1
    assert "LU.b        1" in result.stdout
    assert "at (21.000, 0.000)-(21.100, 1.000)" in result.stdout
    assert "TM2.bR      1" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("rules.py: 5 violations")


def test_places_are_limited(layouts):
    result = run(layouts / "lu_many.gds")
    assert result.returncode == 1
    assert result.stdout.count("  at (") == 5
    assert "and 2 more" in result.stdout


def test_top_option(layouts):
    result = run(layouts / "two_tops.gds", "--top", "top")
    assert result.returncode == 1
    assert "M1.e        1" in result.stdout


# -- unusable input ------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("garbled",   "cannot read"),
    ("truncated", "cannot read"),
    ("zero",      "cannot read"),
    ("missing",   "does not exist"),
    ("empty",     "none of the layers"),
    ("foreign",   "none of the layers"),
    ("two_tops",  "needs --top"),
])
def test_unusable(rules, layouts, case, reason):
    path = layouts / f"{case}.gds"
    with pytest.raises(rules.RuleError, match=reason):
        rules.check(path)
    result = run(path)
    assert result.returncode == 2
    assert reason in result.stderr
    assert result.stdout == ""


def test_missing_top(rules, layouts):
    with pytest.raises(rules.RuleError, match="has no cell ota_core"):
        rules.check(layouts / "m1e_fail.gds", top="ota_core")
    result = run(layouts / "m1e_fail.gds", "--top", "ota_core")
    assert result.returncode == 2
    assert result.stdout == ""
