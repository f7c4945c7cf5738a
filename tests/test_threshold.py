#------------------------------------------------------------------------------
# test_threshold.py   tests of the comparator threshold figures
#------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from inicasc import MeasurementError
from inicasc import threshold

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "thresholds.txt"
    path.write_text(text)
    return path


# -- reading -------------------------------------------------------------------

def test_read_case():
    found = threshold.read(CASES / "threshold.txt")
    assert found == {"high": (0.2512, 0.25), "low": (-0.2485, -0.25)}
    assert list(found) == ["high", "low"]


def test_read_skips_blank_lines_and_comments(tmp_path):
    text = "\n# thresholds\nhigh 0.2512 0.25   # rising sweep\n\n"
    assert threshold.read(write(tmp_path, text)) == {"high": (0.2512, 0.25)}


@pytest.mark.parametrize("text, message", [
    ("", "no threshold"),
    ("# header only\n\n", "no threshold"),
    ("high 0.2512\n", "line 1: 2 fields"),
    ("high 0.2512 0.25 0.1\n", "line 1: 4 fields"),
    ("high 0.2512 0.25\nlow -0.2485 -0.25x\n", "line 2: a level is not a number"),
    ("high 0.2512 0.25\nhigh 0.2509 0.25\n", "line 2: threshold 'high' appears twice"),
    ("high nan 0.25\n", "line 1: found is not finite"),
    ("0.25 0.2512 0.25\n", "threshold name"),
])
def test_read_rejects(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        threshold.read(write(tmp_path, text))


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        threshold.read(tmp_path / "absent.txt")


# -- errors --------------------------------------------------------------------

def test_error_of_case():
    found, nominal = zip(*threshold.read(CASES / "threshold.txt").values())
    assert threshold.error_mv(found, nominal) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("found, nominal", [
    ([0.2512, -0.2485], [0.25, -0.25]),
    ([-0.2485, 0.2512], [-0.25, 0.25]),
    ([0.2488, -0.2515], [0.25, -0.25]),
    ([-0.2515, 0.2488], [-0.25, 0.25]),
])
def test_error_worst_of_either(found, nominal):
    assert threshold.error_mv(found, nominal) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("found, nominal, message", [
    ([0.2512], [0.25, -0.25], "1 thresholds but nominal has 2"),
    ([], [], "0 values"),
    ([0.2512, math.nan], [0.25, -0.25], "nan"),
    (None, [0.25], "sequence"),
])
def test_error_rejects(found, nominal, message):
    with pytest.raises(MeasurementError, match=message):
        threshold.error_mv(found, nominal)
