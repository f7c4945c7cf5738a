#------------------------------------------------------------------------------
# test_tables.py   tests of the characteristics table generator
#------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

# doc/ is no package, so the generator is loaded from its file.
_SPEC = importlib.util.spec_from_file_location(
    "doc_tables", Path(__file__).resolve().parent.parent / "doc" / "tables.py")
tables = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(tables)

CORNERS = [
    {"name": "typical",   "process": "tt"},
    {"name": "slow_hot",  "process": "ss"},
    {"name": "slow_cold", "process": "ss"},
    {"name": "fast_cold", "process": "ff"},
]

SPECS = [
    {"name": "settling", "figure": "settle.t_settle_ns", "max": 40, "unit": "ns",
     "about": "Settling to 0.05 %"},
    {"name": "phase_margin", "figure": "loop_dm.pm_deg", "min": 60, "unit": "deg"},
    {"name": "threshold", "figure": "threshold.error_mv", "max": 100, "unit": "mV",
     "samples": 3, "corners": ["typical", "fast_cold"]},
    {"name": "pipeline_sndr", "figure": "pipeline.sndr_db", "min": 57, "unit": "dB",
     "stretch": True, "corners": ["typical"]},
]

CSV = """row,where,value,unit,netlist
settling,typical,17.818,ns,schematic
settling,slow_hot,24.53,ns,schematic
settling,slow_cold,18.5507,ns,schematic
settling,fast_cold,13.6469,ns,schematic
phase_margin,typical,92.0273,deg,schematic
phase_margin,fast_cold,89.3702,deg,schematic
threshold,typical sample 1,11.475,mV,schematic
threshold,typical sample 2,34.912,mV,schematic
threshold,typical sample 3,10.498,mV,schematic
threshold,fast_cold sample 1,12.451,mV,schematic
threshold,fast_cold sample 2,35.889,mV,schematic
threshold,fast_cold sample 3,0.732,mV,schematic
"""


def table(text):
    values = tables.read_values(text, "values.csv")
    return {cells[0]: cells for cells in tables.characteristics([("inicasc", CORNERS, SPECS, values)])}


def test_known_cells():
    rows = table(CSV)
    assert rows["settling"] == ["settling", "Settling to 0.05 %", "at most 40",
                                "17.82", "24.53", "18.55", "13.65", "24.53 at slow_hot", "ns",
                                "extracted"]
    assert rows["phase_margin"][3:8] == ["92.03", "not run", "not run", "89.37",
                                         "89.37 at fast_cold"]
    assert rows["threshold"][3:] == ["34.91 (3 samples)", "n/a", "n/a", "35.89 (3 samples)",
                                     "35.89 at fast_cold sample 2", "mV", "extracted"]
    assert rows["pipeline_sndr"][2:] == ["at least 57 (stretch)", "not run", "n/a", "n/a", "n/a",
                                         "not run", "dB", "model"]


def test_worst_in_either_order():
    header, *lines = CSV.splitlines()
    forward = table("\n".join([header, *lines]))
    backward = table("\n".join([header, *reversed(lines)]))
    assert forward == backward
    assert forward["phase_margin"][7] == "89.37 at fast_cold"


@pytest.mark.parametrize("line", [
    "settling,typical,17.8,ns",
    "settling,typical,fast,ns,schematic",
    "settling,typical,nan,ns,schematic",
    "settling,nowhere,17.8,ns,schematic",
    "settling,typical,17.8,us,schematic",
])
def test_garbled_line_fails(line):
    with pytest.raises(tables.TableError):
        table(CSV + line + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.read_values_file(tmp_path / "values.csv")


# A block configuration labels its rows with its name and its one extracted
# block, while inicasc.toml takes the netlist from the bench.
def test_block_configuration_rows():
    settling = "\n".join(line for line in CSV.splitlines() if not line.startswith(("phase", "thr")))
    values = tables.read_values(settling, "values.csv")
    rows = tables.characteristics([("mdac", CORNERS, SPECS[:1], values),
                                   ("inicasc", CORNERS, SPECS[:1], values)])
    assert rows[0][0] == "settling (mdac)" and rows[0][-1] == "mdac extracted"
    assert rows[1][0] == "settling" and rows[1][-1] == "extracted"
