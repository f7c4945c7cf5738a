#------------------------------------------------------------------------------
# test_wrdata.py   tests of the wrdata table reader
#------------------------------------------------------------------------------

import numpy as np
import pytest

from inicasc import MeasurementError
from inicasc import wrdata

HEADER = " time            v(out)         \n"
ROWS = [" 0.00000000e+00  1.00000000e+00 \n",
        " 1.00000000e-09  1.50000000e+00 \n",
        " 2.00000000e-09  1.75000000e+00 \n"]


def write(tmp_path, text, name="bad.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# -- good tables ---------------------------------------------------------------

def test_complex_pairs(case):
    path = case("loop_vrun.txt")
    table = wrdata.read(path)
    raw = np.loadtxt(path, skiprows=1)

    assert table.names == ["frequency", "v(x)", "i(vprobe)"]
    assert len(table) == 91
    assert np.array_equal(table.scale, raw[:, 0])
    assert np.array_equal(table["frequency"], raw[:, 0])
    assert np.array_equal(table["v(x)"], raw[:, 1] + 1j * raw[:, 2])
    assert np.array_equal(table["i(vprobe)"], raw[:, 3] + 1j * raw[:, 4])
    assert table.path == path


def test_real_columns(table):
    steps = table("settle_step.txt")
    assert steps.names == ["time", "v(rise)", "v(fall)"]
    assert steps["v(rise)"].dtype == float
    assert steps["v(rise)"][-1] == pytest.approx(1.0, abs=1e-9)
    assert steps["v(fall)"][-1] == pytest.approx(-0.4, abs=1e-9)
    assert steps["time"][1] == pytest.approx(0.5e-9)
    assert "v(rise)" in steps and "v(out)" not in steps


def test_columns_are_read_only(table):
    steps = table("settle_step.txt")
    with pytest.raises(ValueError):
        steps["v(rise)"][0] = 1.0


def test_unknown_vector(table):
    with pytest.raises(MeasurementError, match="no vector 'v\\(out\\)'.*v\\(rise\\)"):
        table("settle_step.txt")["v(out)"]


def test_blank_lines_are_skipped(tmp_path):
    table = wrdata.read(write(tmp_path, "\n" + HEADER + ROWS[0] + "\n" + "".join(ROWS[1:]) + "\n"))
    assert list(table["v(out)"]) == [1.0, 1.5, 1.75]


def test_unswept_scale_takes_one_row(tmp_path):
    table = wrdata.read(write(tmp_path, " vin  vres\n 0.5  1.0\n"))
    assert table["vres"][0] == 1.0


# -- bad tables ----------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


def test_directory(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        wrdata.read(tmp_path)


def test_not_text(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(MeasurementError, match="cannot be read"):
        wrdata.read(path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("".join(ROWS), "not a header"),
    (HEADER, "0 data rows"),
    (HEADER + ROWS[0], "1 data rows, at least 2"),
    (HEADER + ROWS[0] + " 1.00000000e-09  1.5  7.0\n", "line 3: 3 fields"),
    (HEADER + ROWS[0] + " 1.00000000e-09\n", "line 3: 1 fields"),
    (HEADER + ROWS[0] + " 1.00000000e-09  1.5x\n", "line 3: a field is not a number"),
    (HEADER + ROWS[0] + " 1.00000000e-09  nan\n", "line 3: a field is nan"),
    (HEADER + ROWS[0] + " 1.00000000e-09  -inf\n", "line 3: a field is nan or infinite"),
    (HEADER + ROWS[1] + ROWS[0], "not strictly increasing"),
    (HEADER + ROWS[0] + ROWS[0], "not strictly increasing"),
    (" time v(a) v(a) v(a)\n 0 1 2 3\n 1 1 2 3\n", "more than two adjacent"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n 1 1 2 3\n", "appears twice"),
    (" time v(a) time v(b)\n 0 1 0 3\n 1 1 1 3\n", "'time' appears twice"),
    (" frequency frequency v(a)\n 1 0 2\n 2 0 2\n", "scale 'frequency' is written as a complex pair"),
])
def test_bad_tables(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(write(tmp_path, text))
