#------------------------------------------------------------------------------
# test_stress.py   tests of the device stress measurement
#------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from inicasc import MeasurementError, post, stress

CASES = Path(__file__).resolve().parent / "cases"

# Node voltages of the case netlist at three instants
WAVES = {
    "time":     [0.0, 1e-9, 2e-9],
    "avdd":     [0.0, 3.6, 3.5],
    "in":       [0.0, 3.4, 0.5],
    "xdut.mid": [0.0, 0.5, 3.1],
    "out":      [0.0, 3.5, 0.3],
}

# Peak |Vgs|, |Vgd| and |Vds| worked out by hand from WAVES
EXPECTED = {
    "xdut.x1.xn": (3.4, 2.9, 3.1),
    "xdut.x1.xp": (3.0, 2.9, 3.1),
    "xdut.x2.xn": (3.1, 3.0, 3.5),
    "xdut.x2.xp": (3.1, 3.0, 3.2),
}


def raw_bytes(columns, flags="real", points=None):
    """An ngspice binary raw file, laid out as the write command lays it out."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names]).astype("<f8")
    header = ["Title: * stress case", "Date: none", "Plotname: Transient Analysis",
              f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name if name == 'time' else f'v({name})'}\t{kind}")
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + rows.tobytes()


def write_waves(path, columns=WAVES, **options):
    path.write_bytes(raw_bytes(columns, **options))
    return path


@pytest.fixture
def folder(tmp_path):
    shutil.copy(CASES / "stress_run.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "stress_cells.spice", tmp_path / "stress_cells.spice")
    write_waves(tmp_path / "stress.raw")
    return tmp_path


def measured(folder):
    found = stress.devices(folder / "run.sp", under="xdut")
    return {peak.device.name: peak for peak in stress.peaks(found, stress.Raw(folder / "stress.raw"))}


# -- netlist -------------------------------------------------------------------

def test_devices_and_nets(folder):
    found = {device.name: device for device in stress.devices(folder / "run.sp")}
    assert sorted(found) == ["xdut.x1.xn", "xdut.x1.xp", "xdut.x2.xn", "xdut.x2.xp",
                             "xload.xn", "xload.xp"]
    inner = found["xdut.x1.xn"]
    assert (inner.drain, inner.gate, inner.source, inner.bulk) == ("xdut.mid", "in", "0", "0")
    assert inner.length == pytest.approx(0.45e-6)
    assert found["xdut.x2.xp"].cell == "sg13_hv_pmos"
    assert (found["xdut.x2.xp"].drain, found["xdut.x2.xp"].source) == ("out", "avdd")


def test_devices_under_the_ip(folder):
    names = [device.name for device in stress.devices(folder / "run.sp", under="xdut")]
    assert sorted(names) == sorted(EXPECTED)


THIN_CELL = """
.subckt thin_inverter a y vdd vss
xp       y      a      vdd    vdd    sg13_lv_pmos w=1.12u l=0.13u ng=1
xn       y      a      vss    vss    sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends thin_inverter
"""


def with_thin_cell(folder, line):
    """The case netlist with a thin-oxide inverter in place of one instance."""
    with open(folder / "stress_cells.spice", "a") as cells:
        cells.write(THIN_CELL)
    run = folder / "run.sp"
    text = run.read_text()
    assert line in text
    run.write_text(text.replace(line, line.rsplit(" ", 1)[0] + " thin_inverter"))
    return run


# A thin-oxide standard cell loads a pin outside the IP, and is passed over
# there, while one inside the IP fails, since the hv rating does not hold.
def test_thin_cell_outside_the_ip(folder):
    run = with_thin_cell(folder, "xload    out    nl     avdd   0      inverter")
    names = [device.name for device in stress.devices(run, under="xdut")]
    assert sorted(names) == sorted(EXPECTED)


def test_thin_cell_inside_the_ip(folder):
    run = with_thin_cell(folder, "xdut     in     out    avdd   0      buffer")
    with pytest.raises(MeasurementError, match="thin-oxide device inside the IP"):
        stress.devices(run, under="xdut")


@pytest.mark.parametrize("text, unit", [("0.45u", 0.45e-6), ("1meg", 1e6), ("2", 2.0),
                                        ("4e-7", 4e-7), ("5mil", 127e-6)])
def test_spice_number(text, unit):
    assert stress.spice_number(text, "case") == pytest.approx(unit)


# -- peaks ---------------------------------------------------------------------

def test_known_peaks(folder):
    peaks = measured(folder)
    for name, (vgs, vgd, vds) in EXPECTED.items():
        assert (peaks[name].vgs, peaks[name].vgd, peaks[name].vds) == \
            pytest.approx((vgs, vgd, vds), abs=1e-9), name


def test_swapped_drain_and_source(folder):
    cells = folder / "stress_cells.spice"
    text = cells.read_text()
    cells.write_text(text.replace("xn       y      a      vss", "xn       vss    a      y"))
    peaks = measured(folder)
    vgs, vgd, vds = EXPECTED["xdut.x1.xn"]
    assert peaks["xdut.x1.xn"].vds == pytest.approx(vds)
    assert peaks["xdut.x1.xn"].vgs == pytest.approx(vgd)
    assert peaks["xdut.x1.xn"].vgd == pytest.approx(vgs)
    assert peaks["xdut.x1.xn"].vgs != pytest.approx(vgs)


def test_devices_over_the_rating(folder):
    peaks = list(measured(folder).values())
    figures = stress.figures(peaks)
    assert figures["devices"] == 4
    assert figures["over_count"] == 2
    assert figures["gate_short_l_count"] == 1
    assert figures["peak_v"] == pytest.approx(3.5)
    over = sorted(peak.device.name for peak in peaks if peak.over())
    assert over == ["xdut.x1.xn", "xdut.x2.xn"]


def test_worst_of_either_order(folder):
    peaks = measured(folder)
    assert peaks["xdut.x1.xn"].worst == pytest.approx(3.4)
    assert peaks["xdut.x2.xn"].worst == pytest.approx(3.5)
    lines = stress.report(list(peaks.values()))
    order = [line.split()[0] for line in lines[1:]]
    assert order[:2] == ["xdut.x2.xn", "xdut.x1.xn"]


def test_bench_prints_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["stress"]) == 0
    out = capsys.readouterr().out
    found = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(found["over_count"]) == 2
    assert float(found["peak_v"]) == pytest.approx(3.5)
    assert "xload" not in out


# -- missing or garbled input --------------------------------------------------

def test_missing_netlist(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        stress.devices(tmp_path / "run.sp")


def test_missing_waveform(folder, monkeypatch):
    (folder / "stress.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["stress"]) == 1


def test_missing_net_in_waveform(folder):
    columns = {name: values for name, values in WAVES.items() if name != "xdut.mid"}
    write_waves(folder / "stress.raw", columns)
    with pytest.raises(MeasurementError, match="xdut.mid"):
        measured(folder)


def test_load_nets_not_saved(folder):
    found = stress.devices(folder / "run.sp")
    with pytest.raises(MeasurementError, match="nl"):
        stress.peaks(found, stress.Raw(folder / "stress.raw"))


def test_raw_names_and_values(folder):
    raw = stress.Raw(folder / "stress.raw")
    assert len(raw) == 3
    assert raw.names == list(WAVES)
    volts = raw.voltages(["xdut.mid", "0"])
    assert volts["xdut.mid"] == pytest.approx(WAVES["xdut.mid"])
    assert volts["0"] == pytest.approx([0, 0, 0])


def test_truncated_waveform(folder):
    path = folder / "stress.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasurementError, match="bytes of data"):
        measured(folder)


@pytest.mark.parametrize("options, message", [
    ({"flags": "complex"}, "a real plot"),
    ({"points": 4}, "bytes of data"),
])
def test_garbled_waveform_header(folder, options, message):
    write_waves(folder / "stress.raw", **options)
    with pytest.raises(MeasurementError, match=message):
        measured(folder)


def test_waveform_without_binary_section(folder):
    (folder / "stress.raw").write_text("time avdd\n0 0\n1e-9 3.6\n")
    with pytest.raises(MeasurementError, match="no binary section"):
        measured(folder)


def test_waveform_with_nan(folder):
    columns = dict(WAVES, out=[0.0, float("nan"), 0.3])
    write_waves(folder / "stress.raw", columns)
    with pytest.raises(MeasurementError, match="nan"):
        measured(folder)


@pytest.mark.parametrize("old, new, message", [
    ("sg13_hv_nmos w=1u", "sg13_hv_nmoz w=1u", "sg13_hv_nmoz"),
    ("xn       y      a      vss    vss", "xn       y      a      vss", "3 nets"),
    ("+ l=0.45u ng=1", "+ ng=1", "gives no l"),
    ("+ l=0.45u ng=1", "+ l=short ng=1", "not a number"),
    ("x2       mid    out    vdd    vss", "x2       mid    out    vdd", "3 nets where"),
    (".ends buffer", "", "has no .ends"),
    (".ends inverter", ".ends buffer", "closes"),
])
def test_garbled_netlist(folder, old, new, message):
    cells = folder / "stress_cells.spice"
    text = cells.read_text()
    assert old in text
    cells.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        stress.devices(folder / "run.sp")


def test_missing_include(folder):
    (folder / "stress_cells.spice").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        stress.devices(folder / "run.sp")


def test_conflicting_definitions(folder):
    run = folder / "run.sp"
    run.write_text(run.read_text().replace(".param vdd=3.6",
                                           ".param vdd=3.6\n.subckt buffer in out vdd vss\n.ends"))
    with pytest.raises(MeasurementError, match="defined twice"):
        stress.devices(run)
