#------------------------------------------------------------------------------
# conftest.py   case-file fixtures for the measurement tests
#------------------------------------------------------------------------------

from pathlib import Path

import pytest

from inicasc import wrdata

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def case(tmp_path):
    """Path to a copy of a case file without its generator notice.

    ngspice writes no comment lines, so wrdata.read takes none and the notice
    is removed before a case is read.
    """
    def strip(name):
        lines = (CASES / name).read_text().splitlines(keepends=True)
        assert "make_cases.py" in lines[0], f"{name} does not name its generator"
        path = tmp_path / name
        path.write_text("".join(lines[1:]))
        return path
    return strip


@pytest.fixture
def table(case):
    return lambda name: wrdata.read(case(name))
